// Receiver: pin clock at fref, reference edges after wake, duty error while the coupling recovers.
`timescale 1ps/1fs
module dll_model_rx (
  input  real  fref_mhz,
  input  logic en,
  output logic ref_clk,                   // rises with ck_p, follows the line input
  output real  period_ps,
  output real  duty_error_ps              // high time of ref against its settled value
);
  import dll_model_pkg::*;

  localparam int MAX_POINTS = 128;
  real    first_ps;
  real    table_time_ps [0:MAX_POINTS-1];
  real    table_error_ps [0:MAX_POINTS-1];
  integer points;
  logic   ck;
  logic   awake;
  real    en_time, since;

  initial begin
    first_ps = 1e3 * param("rx_wake_ns");
    points = $rtoi(param("rx_points"));
    if (points < 2 || points > MAX_POINTS)
      $fatal(1, "dll_model_rx: rx_points %0d out of range", points);
    for (int i = 0; i < points; i++) begin
      table_time_ps[i] = 1e3 * param_at("rx_time_ns", i);
      table_error_ps[i] = param_at("rx_duty_ps", i);
      if (i > 0 && table_time_ps[i] <= table_time_ps[i-1])
        $fatal(1, "dll_model_rx: rx_time_ns must rise");
    end
    ck = 1'b0;
    awake = 1'b0;
    en_time = 0.0;
    duty_error_ps = 0.0;
  end

  always_comb period_ps = 1e6 / fref_mhz;

  // PIN CLOCK
  // Waits for a rate to be set, so that a zero rate at time zero cannot spin
  always begin
    if (fref_mhz > 1.0 && fref_mhz < 1e4) #(period_ps / 2.0) ck = ~ck;
    else @(fref_mhz);
  end

  // WAKE
  always @(en) begin
    if (en) en_time = $realtime;
    else awake = 1'b0;
  end

  always @(ck) begin
    if (en && !awake && $realtime - en_time >= first_ps && ck == 1'b0) awake = 1'b1;
    ref_clk = awake ? ck : 1'b0;
  end

  // COUPLING RECOVERY, linear between measured edges and zero after the last
  always @(posedge ck) begin
    since = $realtime - en_time;
    if (!awake || since >= table_time_ps[points-1]) duty_error_ps = 0.0;
    else if (since <= table_time_ps[0]) duty_error_ps = table_error_ps[0];
    else
      for (int i = 1; i < points; i++)
        if (since < table_time_ps[i] && since >= table_time_ps[i-1])
          duty_error_ps = table_error_ps[i-1] + (table_error_ps[i] - table_error_ps[i-1]) *
                          (since - table_time_ps[i-1]) / (table_time_ps[i] - table_time_ps[i-1]);
  end
endmodule
