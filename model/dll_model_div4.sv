// Divide-by-four control clock with its restart delay after en.
`timescale 1ps/1fs
module dll_model_div4 (
  input  logic ref_clk,
  input  logic en,
  output logic clk_ctrl
);
  import dll_model_pkg::*;

  real        start_ps;
  real        en_time;
  logic [1:0] count;

  initial begin
    start_ps = 1e3 * param("div_start_ns");
    en_time = 0.0;
    count = 2'b01;
  end

  always @(posedge en) en_time = $realtime;

  // Johnson counter, held while en is low in the state whose next edge raises clk_ctrl
  always @(posedge ref_clk or negedge en) begin
    if (!en) begin
      count <= 2'b01;
    end else if ($realtime - en_time >= start_ps) begin
      count <= {count[0], ~count[1]};
    end
  end

  assign clk_ctrl = count[1];
endmodule
