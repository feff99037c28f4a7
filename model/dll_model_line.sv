// Delay line: four stages of d1 + d3 + x d2, with d2 growing slowly with x.
`timescale 1ps/1fs
module dll_model_line (
  input  logic [2:0] band,
  input  real        x,
  input  real        delay_scale,
  output real        delay_ps                  // line input to ph4
);
  import dll_model_pkg::*;

  real d13_ps [0:7];
  real d2_ps  [0:7];                           // slope at x = 0
  real d2c_ps [0:7];                           // curvature, the x squared term

  initial begin
    for (int b = 0; b < 8; b++) begin
      d13_ps[b] = param_at("line_d13_ps", b);
      d2_ps[b]  = param_at("line_d2_ps", b);
      d2c_ps[b] = param_at("line_d2c_ps", b);
    end
  end

  always @(band or x or delay_scale)
    delay_ps = delay_scale * 4.0 * (d13_ps[band] + x * (d2_ps[band] + x * d2c_ps[band]));
endmodule
