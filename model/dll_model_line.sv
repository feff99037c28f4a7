// Delay line: four stages of d1 + d3 + x d2, with d2 growing slowly with x, the settled
// delay's change with the clock's half period, and each stage's duty code.
`timescale 1ps/1fs
module dll_model_line (
  input  logic [2:0] band,
  input  real        x,
  input  real        period_ps,
  input  real        delay_scale,
  input  logic [5:0] duty_code1,               // two's complement, stage 1
  input  logic [5:0] duty_code2,
  input  logic [5:0] duty_code3,
  input  logic [5:0] duty_code4,
  output real        base_ps,                  // line input to ph4 with every duty code at 0
  output real        lead1_ps,                 // rising crossing of ph1 early by the duty codes
  output real        lead2_ps,
  output real        lead3_ps,
  output real        delay_ps                  // line input to ph4's rising crossing
);
  import dll_model_pkg::*;

  localparam real HALF_400_PS = 1250.0;
  localparam real HALF_533_PS = 937.5;
  localparam real HALF_600_PS = 833.35;

  real d13_ps [0:7];
  real d2_ps  [0:7];                           // slope at x = 0
  real d2c_ps [0:7];                           // curvature, the x squared term
  real rate_x0 [0:7];                          // x of the low rate point
  real rate_x1 [0:7];                          // x of the middle rate point
  real s0_533_ps [0:7], s0_600_ps [0:7];       // change from 400 MHz at the low point
  real s1_533_ps [0:7], s1_600_ps [0:7];       // change from 400 MHz at the middle point
  int  source [0:7];                           // band whose fit stands for each band
  real duty_ps;                                // rising crossing earlier by this a code

  // DUTY CODES
  // A positive code lengthens its stage's high time: the rising crossing comes earlier and
  // the falling one later by the same amount. The stages do not invert, so each shift
  // carries on to every later phase.
  initial duty_ps = param("line_duty_ps");

  // BANDS
  // The loop bench fits only the band that it preloads. Every other band takes the nearest
  // fitted band's curve, so that the logic's reset search can run, and the step run checks
  // that the preloaded band holds.
  initial begin
    int fitted [$];
    for (int b = 0; b < 8; b++)
      if (param_present($sformatf("line_d13_ps_%0d", b))) fitted.push_back(b);
    if (fitted.size() == 0)
      $fatal(1, "dll_model_line: no band fitted");
    for (int b = 0; b < 8; b++) begin
      source[b] = fitted[0];
      foreach (fitted[i])
        if ((fitted[i] > b ? fitted[i] - b : b - fitted[i]) < (source[b] > b ? source[b] - b : b - source[b]))
          source[b] = fitted[i];
    end
    for (int b = 0; b < 8; b++) begin
      if (source[b] != b) continue;
      d13_ps[b] = param_at("line_d13_ps", b);
      d2_ps[b]  = param_at("line_d2_ps", b);
      d2c_ps[b] = param_at("line_d2c_ps", b);
      rate_x0[b] = param_at("line_rate_x0", b);
      rate_x1[b] = param_at("line_rate_x1", b);
      s0_533_ps[b] = param_at("line_rate_s0_533_ps", b);
      s0_600_ps[b] = param_at("line_rate_s0_600_ps", b);
      s1_533_ps[b] = param_at("line_rate_s1_533_ps", b);
      s1_600_ps[b] = param_at("line_rate_s1_600_ps", b);
    end
    for (int b = 0; b < 8; b++) begin
      d13_ps[b] = d13_ps[source[b]];
      d2_ps[b] = d2_ps[source[b]];
      d2c_ps[b] = d2c_ps[source[b]];
      rate_x0[b] = rate_x0[source[b]];
      rate_x1[b] = rate_x1[source[b]];
      s0_533_ps[b] = s0_533_ps[source[b]];
      s0_600_ps[b] = s0_600_ps[source[b]];
      s1_533_ps[b] = s1_533_ps[source[b]];
      s1_600_ps[b] = s1_600_ps[source[b]];
    end
  end

  // Change from 400 MHz at one rate point, linear in the half period between the measured
  // rates and held outside them
  function automatic real rate_shift(input real half_ps, input real at_533, input real at_600);
    if (half_ps >= HALF_400_PS) return 0.0;
    if (half_ps >= HALF_533_PS) return at_533 * (HALF_400_PS - half_ps) / (HALF_400_PS - HALF_533_PS);
    if (half_ps >= HALF_600_PS)
      return at_533 + (at_600 - at_533) * (HALF_533_PS - half_ps) / (HALF_533_PS - HALF_600_PS);
    return at_600;
  endfunction

  real low_ps, mid_ps, shift_ps;

  always @(band or x or period_ps or delay_scale or duty_code1 or duty_code2 or duty_code3 or
           duty_code4) begin
    low_ps = rate_shift(period_ps / 2.0, s0_533_ps[band], s0_600_ps[band]);
    mid_ps = rate_shift(period_ps / 2.0, s1_533_ps[band], s1_600_ps[band]);
    shift_ps = low_ps + (mid_ps - low_ps) * (x - rate_x0[band]) / (rate_x1[band] - rate_x0[band]);
    base_ps = delay_scale * (4.0 * (d13_ps[band] + x * (d2_ps[band] + x * d2c_ps[band])) + shift_ps);
    lead1_ps = duty_ps * $signed(duty_code1);
    lead2_ps = lead1_ps + duty_ps * $signed(duty_code2);
    lead3_ps = lead2_ps + duty_ps * $signed(duty_code3);
    delay_ps = base_ps - lead3_ps - duty_ps * $signed(duty_code4);
  end
endmodule
