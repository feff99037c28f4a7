// Register block: trim, status, preload, duty codes, pump table and search threshold.
module dll_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  input  logic [2:0] band,
  input  logic [5:0] code,
  input  logic       locked,
  input  logic       cal_fail,
  input  logic       searching,
  input  logic       preload_taken,
  output logic [6:0] pi_code,
  output logic [3:0][5:0] duty_code,   // two's complement, entry 0 is stage 1
  output logic       duty_moving,
  output logic [2:0] icp,
  output logic [5:0] threshold,
  output logic       boost_disable,
  output logic       preload_armed,
  output logic [2:0] preload_band,
  output logic [5:0] preload_code
);

  // RESET VALUES FROM THE MEASURED LINE GAIN
  // Pump code falls as the band rises because the line gain grows with the band.
  // Band 7 first, band 0 last
  localparam logic [23:0] ICP_RESET = {3'd0, 3'd0, 3'd0, 3'd1, 3'd1, 3'd1, 3'd1, 3'd2};
  localparam logic [5:0] THRESHOLD_RESET = 6'd44;   // x about 0.7

  // ADDRESSES
  localparam logic [1:0] A_TRIM   = 2'd0;
  localparam logic [1:0] A_STATUS = 2'd1;
  localparam logic [1:0] A_INDEX  = 2'd2;
  localparam logic [1:0] A_DATA   = 2'd3;

  // WINDOW ITEMS
  // Items 8 to 11 are the duty codes of stages 1 to 4. Items 32 to 63 are the pump table,
  // 32 + 8 region + band, of which only region 0 is built. Every other item is reserved.
  localparam logic [5:0] I_CODE         = 6'd0;
  localparam logic [5:0] I_PRELOAD_CODE = 6'd1;
  localparam logic [5:0] I_PRELOAD_BAND = 6'd2;
  localparam logic [5:0] I_THRESHOLD    = 6'd3;
  localparam logic [5:0] I_CONTROL      = 6'd4;
  localparam logic [3:0] I_DUTY         = 4'b0010;   // upper bits of items 8 to 11

  logic [5:0] index;
  logic [7:0][2:0] icp_table;
  logic [3:0][5:0] duty_target;

  logic [6:0] pi_target;
  logic       write_data;
  logic       table_item;
  logic [2:0] table_band;
  logic       duty_item;
  logic [1:0] duty_stage;
  logic [5:0] duty_read;

  assign write_data = we && addr == A_DATA;
  assign table_item = index[5] && index[4:3] == 2'b00;
  assign table_band = index[2:0];
  assign duty_item  = index[5:2] == I_DUTY;
  assign duty_stage = index[1:0];
  assign duty_read  = duty_target[duty_stage];

  // DUTY CODE STEPPING
  // Only the first stage whose code differs from its target moves, one LSB a cycle, so
  // that ph4 and every later phase move by at most one code's shift a cycle whatever the
  // order and spacing of the writes.
  logic [1:0] duty_next;
  logic       duty_up;

  always_comb begin
    duty_moving = 1'b0;
    duty_next   = 2'd0;
    for (int s = 3; s >= 0; s--)
      if (duty_code[s] != duty_target[s]) begin
        duty_moving = 1'b1;
        duty_next   = 2'(s);
      end
    duty_up = $signed(duty_code[duty_next]) < $signed(duty_target[duty_next]);
  end

  // CLOCK GATES
  // Every group holds still while locked: the settings change only on a write or a taken
  // preload, pi_code and the duty codes only until they reach their targets.
  logic settings_clk;
  logic trim_clk;
  logic duty_clk;

  dll_clock_gate settings_gate (
    .clk       (clk),
    .enable    (we || preload_taken),
    .gated_clk (settings_clk)
  );

  dll_clock_gate trim_gate (
    .clk       (clk),
    .enable    (pi_code != pi_target),
    .gated_clk (trim_clk)
  );

  dll_clock_gate duty_gate (
    .clk       (clk),
    .enable    (duty_moving),
    .gated_clk (duty_clk)
  );

  // TRIM
  // A write sets the target only. pi_code then counts toward it by one code a cycle and
  // never wraps, so the interpolator changes its phase pair only where the leaving phase
  // has no weight, and dqs_clk never jumps.
  always_ff @(posedge trim_clk or negedge rst_n)
    if (!rst_n)                   pi_code <= 7'd0;
    else if (pi_code < pi_target) pi_code <= pi_code + 7'd1;
    else if (pi_code > pi_target) pi_code <= pi_code - 7'd1;

  // DUTY CODES
  // Held through standby with band and DAC code, because the clock stops and nothing
  // but reset clears them.
  always_ff @(posedge duty_clk or negedge rst_n)
    if (!rst_n)       duty_code <= '0;
    else if (duty_up) duty_code[duty_next] <= duty_code[duty_next] + 6'd1;
    else              duty_code[duty_next] <= duty_code[duty_next] - 6'd1;

  // SETTINGS
  always_ff @(posedge settings_clk or negedge rst_n) begin
    if (!rst_n) begin
      pi_target     <= 7'd0;
      index         <= 6'd0;
      preload_code  <= 6'd0;
      preload_band  <= 3'd0;
      preload_armed <= 1'b0;
      threshold     <= THRESHOLD_RESET;
      boost_disable <= 1'b0;
      icp_table     <= ICP_RESET;
      duty_target   <= '0;
    end else begin
      if (we && addr == A_TRIM)
        pi_target <= wdata[6:0];
      if (we && addr == A_INDEX)
        index <= wdata[5:0];

      if (write_data && index == I_PRELOAD_CODE)
        preload_code <= wdata[5:0];
      if (write_data && index == I_THRESHOLD)
        threshold <= wdata[5:0];
      if (write_data && index == I_CONTROL)
        boost_disable <= wdata[0];
      if (write_data && table_item)
        icp_table[table_band] <= wdata[2:0];
      if (write_data && duty_item)
        duty_target[duty_stage] <= wdata[5:0];

      // A write that arms the preload wins over the wake that takes the old one
      if (write_data && index == I_PRELOAD_BAND) begin
        preload_band  <= wdata[2:0];
        preload_armed <= wdata[7];
      end else if (preload_taken) begin
        preload_armed <= 1'b0;
      end
    end
  end

  assign icp = icp_table[band];

  // READ
  // A duty item reads its target, sign-extended to the byte
  always_comb begin
    rdata = 8'h00;
    case (addr)
      A_TRIM:   rdata = {1'b0, pi_target};
      A_STATUS: rdata = {locked, cal_fail, searching, 2'b00, band};
      A_INDEX:  rdata = {2'b00, index};
      A_DATA: begin
        if (table_item)
          rdata = {5'h00, icp_table[table_band]};
        else if (duty_item)
          rdata = {{2{duty_read[5]}}, duty_read};
        else
          case (index)
            I_CODE:         rdata = {2'b00, code};
            I_PRELOAD_CODE: rdata = {2'b00, preload_code};
            I_PRELOAD_BAND: rdata = {preload_armed, 4'h0, preload_band};
            I_THRESHOLD:    rdata = {2'b00, threshold};
            I_CONTROL:      rdata = {7'h00, boost_disable};
            default:        rdata = 8'h00;
          endcase
      end
      default: rdata = 8'h00;
    endcase
  end

endmodule
