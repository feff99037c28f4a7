// Guard samplers: ph1 to ph3 sampled on the rising reference edge.
`timescale 1ps/1fs
module dll_model_guard (
  input  logic       ref_clk,
  input  real        base_ps,                  // line delay with every duty code at 0
  input  real        lead1_ps,                 // rising crossing of ph1 early by the duty codes
  input  real        lead2_ps,
  input  real        lead3_ps,
  input  real        period_ps,
  input  logic       active,                   // line running and its edges arriving
  output logic [2:0] guard
);
  real level_time, lead;

  initial guard = 3'b000;

  // A phase is high from its rising crossing for half a period, lengthened at both ends by
  // the duty codes before it
  always @(posedge ref_clk) begin
    for (int k = 1; k <= 3; k++) begin
      lead = (k == 1) ? lead1_ps : (k == 2) ? lead2_ps : lead3_ps;
      level_time = lead - k * base_ps / 4.0;
      level_time = level_time - period_ps * $floor(level_time / period_ps);
      guard[k-1] <= active && (level_time < period_ps / 2.0 + 2.0 * lead);
    end
  end
endmodule
