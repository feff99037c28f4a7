// Reset test: every output bit of dll_logic must be known after rst_n.
`timescale 1ps/1ps
module reset_tb;
  logic       clk;
  logic       rst_n;
  logic       standby;
  logic [1:0] addr;
  logic [7:0] wdata;
  logic       we;
  logic [7:0] rdata;
  logic       comp;
  logic [2:0] guard;
  logic [2:0] band;
  logic [2:0] icp;
  logic       boost;
  logic [5:0] dac_code;
  logic       dac_en;
  logic       preset;
  logic       cp_en;
  logic       bias_en;
  logic [6:0] pi_code;
  logic       locked;
  logic       cal_fail;
  logic [5:0] duty_code1, duty_code2, duty_code3, duty_code4;
  logic [3:0] det_straight_n, det_cross_n;

  dll_logic dut (
    .clk, .rst_n, .standby, .addr, .wdata, .we, .rdata, .comp, .guard,
    .band, .icp, .boost, .dac_code, .dac_en, .preset, .cp_en, .bias_en,
    .pi_code, .locked, .cal_fail, .duty_code1, .duty_code2, .duty_code3, .duty_code4,
    .det_straight_n, .det_cross_n
  );

  localparam int OUTPUT_BITS = 66;
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown;
  bit   clock_on;

  assign outputs = {rdata, band, icp, boost, dac_code, dac_en, preset, cp_en, bias_en,
                    pi_code, locked, cal_fail, duty_code1, duty_code2, duty_code3, duty_code4,
                    det_straight_n, det_cross_n};

  always #3750 if (clock_on) clk = ~clk;

  // Marks every output bit that is X or Z now
  task automatic sample(input string when);
    int count;
    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        unknown[i] = 1'b1;
        count++;
      end
    $display("sample %s unknown %0d", when, count);
  endtask

  initial begin
    unknown = '0;
    clock_on = 1'b0;
    clk = 1'b0;
    rst_n = 1'b1;
    addr = 2'd0;
    wdata = 8'd0;
    we = 1'b0;
    standby = 1'bx;
    comp = 1'bx;
    guard = 3'bxxx;

    // Reset with no clock, as in standby
    #1000;
    rst_n = 1'b0;
    #1000;
    sample("reset_without_clock");

    // Reset with the clock running and the asynchronous inputs unknown
    clock_on = 1'b1;
    repeat (6) @(posedge clk);
    #100;
    sample("reset_with_clock");

    // Release, inputs known, then every address read
    standby = 1'b0;
    comp = 1'b0;
    guard = 3'b000;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #100;
    sample("after_release");
    for (int a = 0; a < 4; a++) begin
      addr = 2'(a);
      #100;
      sample($sformatf("read_address_%0d", a));
    end

    $display("reset_checked_bits = %0d", OUTPUT_BITS);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule
