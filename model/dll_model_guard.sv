// Guard samplers: ph1 to ph3 sampled on the rising reference edge.
`timescale 1ps/1fs
module dll_model_guard (
  input  logic       ref_clk,
  input  real        delay_ps,
  input  real        period_ps,
  input  logic       active,                   // line running and its edges arriving
  output logic [2:0] guard
);
  real level_time;

  initial guard = 3'b000;

  // A phase is high when the sample falls in the first half period after its own edge
  always @(posedge ref_clk) begin
    for (int k = 1; k <= 3; k++) begin
      level_time = -k * delay_ps / 4.0;
      level_time = level_time - period_ps * $floor(level_time / period_ps);
      guard[k-1] <= active && (level_time < period_ps / 2.0);
    end
  end
endmodule
