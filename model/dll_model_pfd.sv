// Phase detector: net UP width of each cycle against the ph4 error, released on ref_n.
`timescale 1ps/1fs
module dll_model_pfd (
  input  logic ref_clk,
  input  logic en,
  input  logic ph4_present,
  input  real  delay_ps,
  input  real  period_ps,
  input  real  phase_offset_ps,
  input  real  duty_error_ps,                  // ref_n late by this much
  output real  phase_error_ps,                 // ph4 against half a period
  output real  net_up_ps,                      // UP width minus DN width of the last cycle
  output logic pulse                           // toggles once a compared cycle
);
  import dll_model_pkg::*;

  real  offset_ps;                             // error at which no net charge moves
  real  reset_ps;
  logic released;
  real  error;
  real  limit;

  initial begin
    offset_ps = param("pfd_offset_ps");
    reset_ps  = param("pfd_reset_ps");
    released = 1'b0;
    pulse = 1'b0;
    net_up_ps = 0.0;
    phase_error_ps = 0.0;
  end

  // RELEASE FLOP ON REF_N FALLING
  always @(posedge ref_clk or negedge en)
    if (!en) released <= 1'b0;
    else released <= 1'b1;

  // COMPARE ON REF_N RISING
  always @(negedge ref_clk) begin
    phase_error_ps = delay_ps - period_ps / 2.0;
    if (released) begin
      if (ph4_present) begin
        // A pairing beyond half a period slips to the neighbouring edge
        error = phase_error_ps - duty_error_ps + phase_offset_ps - offset_ps;
        error = error - period_ps * $floor(error / period_ps + 0.5);
        limit = period_ps / 2.0 - reset_ps;
        net_up_ps = -error;
        if (net_up_ps > limit) net_up_ps = limit;
        if (net_up_ps < -limit) net_up_ps = -limit;
      end else begin
        // DN is set by ref_n and never reset
        net_up_ps = -(period_ps - reset_ps);
      end
      pulse = ~pulse;
    end
  end
endmodule
