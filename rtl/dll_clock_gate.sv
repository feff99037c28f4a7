// Clock gate: the kit's latch-based integrated gate behind a fixed port list.
module dll_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  sg13g2_lgcp_1 gate (
    .GCLK (gated_clk),
    .CLK  (clk),
    .GATE (enable)
  );

endmodule
