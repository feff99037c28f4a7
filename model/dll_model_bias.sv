// Replica bias and steering pair: x against vctl from the measured table.
`timescale 1ps/1fs
module dll_model_bias (
  input  logic en,
  input  real  vctl_v,
  output real  x,
  output logic ready
);
  import dll_model_pkg::*;

  localparam int MAX_POINTS = 64;
  real    table_vctl [0:MAX_POINTS-1];
  real    table_x    [0:MAX_POINTS-1];
  integer points;
  real    wake_ps;

  initial begin
    points = $rtoi(param("bias_points"));
    if (points < 2 || points > MAX_POINTS)
      $fatal(1, "dll_model_bias: bias_points %0d out of range", points);
    for (int i = 0; i < points; i++) begin
      table_vctl[i] = param_at("bias_vctl", i);
      table_x[i]    = param_at("bias_x", i);
      if (i > 0 && table_vctl[i] <= table_vctl[i-1])
        $fatal(1, "dll_model_bias: bias_vctl must rise");
    end
    wake_ps = 1e3 * param("bias_wake_ns");
    ready = 1'b0;
  end

  // WAKE
  always @(en) begin
    if (!en) ready = 1'b0;
    else begin
      #(wake_ps);
      if (en) ready = 1'b1;
    end
  end

  // X AGAINST VCTL, linear between measured points, held beyond the ends
  always @(vctl_v or ready) begin
    if (!ready) x = 0.0;
    else if (vctl_v <= table_vctl[0]) x = table_x[0];
    else if (vctl_v >= table_vctl[points-1]) x = table_x[points-1];
    else begin
      for (int i = 1; i < points; i++)
        if (vctl_v < table_vctl[i] && vctl_v >= table_vctl[i-1])
          x = table_x[i-1] + (table_x[i] - table_x[i-1]) *
              (vctl_v - table_vctl[i-1]) / (table_vctl[i] - table_vctl[i-1]);
    end
  end
endmodule
