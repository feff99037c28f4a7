// Clocked comparator: high when vctl is above the DAC tap by more than its offset.
`timescale 1ps/1fs
module dll_model_comp (
  input  logic clk,
  input  logic en,
  input  real  dac_v,
  input  real  vctl_v,
  input  real  extra_offset_mv,
  output logic comp
);
  import dll_model_pkg::*;

  real offset_mv;

  initial begin
    offset_mv = param("comp_offset_mv");
    comp = 1'b0;
  end

  always @(posedge clk or negedge en)
    if (!en) comp <= 1'b0;
    else comp <= (1e3 * (vctl_v - dac_v) > offset_mv + extra_offset_mv);
endmodule
