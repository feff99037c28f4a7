// Control logic in the transistor loop deck, with the register preload that wakes it at a chosen state.
`timescale 1ps/1ps

module loop_logic #(
  parameter int BAND = 2,
  parameter int CODE = 28,
  parameter int BOOST_OFF = 1
) (
  input  logic [4:0]  sense,   // clk_ctrl, comp, guard[2:0]
  // d_cosim's Icarus shim passes only the first 32 bits of a port, so the outputs are split
  output logic [25:0] drive,   // band, icp, boost, dac_code, dac_en, preset, cp_en, bias_en, pi_code, locked, cal_fail
  output logic [31:0] duty     // duty_code1 to duty_code4, det_straight_n, det_cross_n
);

  // REGISTER MAP
  localparam logic [1:0] ADDR_INDEX = 2'd2;
  localparam logic [1:0] ADDR_DATA  = 2'd3;
  localparam logic [7:0] ITEM_PRELOAD_CODE = 8'd1;
  localparam logic [7:0] ITEM_PRELOAD_BAND = 8'd2;
  localparam logic [7:0] ITEM_CONTROL      = 8'd4;
  localparam logic [7:0] PRELOAD_ARMED     = 8'h80;

  localparam int BENCH_HALF_PS = 100;   // 5 GHz bench clock: the preload has no timing to meet

  logic       clk, clk_ctrl, bench_clk;
  logic       handed = 1'b0;
  logic       rst_n, standby, we, comp;
  logic [1:0] addr;
  logic [7:0] wdata, rdata;
  logic [2:0] guard, band, icp;
  logic [5:0] dac_code;
  logic [6:0] pi_code;
  logic       boost, dac_en, preset, cp_en, bias_en, locked, cal_fail;
  logic [5:0] duty_code1, duty_code2, duty_code3, duty_code4;
  logic [3:0] det_straight_n, det_cross_n;

  assign {clk_ctrl, comp, guard} = sense;
  assign drive = {band, icp, boost, dac_code, dac_en, preset, cp_en, bias_en, pi_code, locked, cal_fail};
  assign duty = {duty_code1, duty_code2, duty_code3, duty_code4, det_straight_n, det_cross_n};

  // The divider, and so clk_ctrl, is off while bias_en is low, so the preload runs on a bench
  // clock. The clock is handed to clk_ctrl while both are low, before standby is released.
  assign clk = handed ? clk_ctrl : bench_clk;

  dll_logic logic_core (
    .clk, .rst_n, .standby, .addr, .wdata, .we, .rdata, .comp, .guard,
    .band, .icp, .boost, .dac_code, .dac_en, .preset, .cp_en, .bias_en, .pi_code,
    .locked, .cal_fail, .duty_code1, .duty_code2, .duty_code3, .duty_code4,
    .det_straight_n, .det_cross_n
  );

  // One write a bench clock cycle; the caller drops we after the last
  task automatic write_register(input logic [1:0] where, input logic [7:0] value);
    @(negedge bench_clk);
    addr = where;
    wdata = value;
    we = 1'b1;
  endtask

  // BENCH CLOCK
  initial begin
    bench_clk = 1'b0;
    while (!handed) #BENCH_HALF_PS bench_clk = ~bench_clk;
  end

  // PRELOAD AND WAKE
  // Reset raises bias_en until the logic has synchronised the standby pin, so the IP's bias
  // blinks on for a few bench clock cycles at the start. The armed preload band is written
  // last, because the sleeping logic takes band and code as soon as it is armed.
  initial begin
    rst_n = 1'b0;
    standby = 1'b1;
    we = 1'b0;
    addr = '0;
    wdata = '0;
    #(3 * BENCH_HALF_PS) rst_n = 1'b1;
    repeat (4) @(negedge bench_clk);

    write_register(ADDR_INDEX, ITEM_PRELOAD_CODE);
    write_register(ADDR_DATA, 8'(CODE));
    write_register(ADDR_INDEX, ITEM_CONTROL);
    write_register(ADDR_DATA, 8'(BOOST_OFF));
    write_register(ADDR_INDEX, ITEM_PRELOAD_BAND);
    write_register(ADDR_DATA, PRELOAD_ARMED | 8'(BAND));
    @(negedge bench_clk);
    we = 1'b0;
    repeat (2) @(negedge bench_clk);

    handed = 1'b1;
    #(BENCH_HALF_PS) standby = 1'b0;
    $display("loop_logic: standby released at %0d ps band=%0d dac_code=%0d bias_en=%0d",
             $time, band, dac_code, bias_en);
  end

  // The codes at the PFD's release are the state that the model starts from.
  always @(posedge cp_en)
    $display("loop_logic: release at %0d ps band=%0d icp=%0d dac_code=%0d boost=%0d",
             $time, band, icp, dac_code, boost);

endmodule
