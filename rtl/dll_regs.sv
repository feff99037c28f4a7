// Register block: trim, status, preload, pump table and search threshold.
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
  localparam logic [3:0] I_CODE         = 4'd0;
  localparam logic [3:0] I_PRELOAD_CODE = 4'd1;
  localparam logic [3:0] I_PRELOAD_BAND = 4'd2;
  localparam logic [3:0] I_THRESHOLD    = 4'd3;
  localparam logic [3:0] I_CONTROL      = 4'd4;

  logic [3:0] index;
  logic [7:0][2:0] icp_table;

  logic [6:0] pi_target;
  logic       write_data;
  logic       table_item;
  logic [2:0] table_band;

  assign write_data = we && addr == A_DATA;
  assign table_item = index[3];
  assign table_band = index[2:0];

  // CLOCK GATES
  // Both groups hold still while locked: the settings change only on a write or a taken
  // preload, and pi_code only until it reaches its target.
  logic settings_clk;
  logic trim_clk;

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

  // TRIM
  // A write sets the target only. pi_code then counts toward it by one code a cycle and
  // never wraps, so the interpolator changes its phase pair only where the leaving phase
  // has no weight, and dqs_clk never jumps.
  always_ff @(posedge trim_clk or negedge rst_n)
    if (!rst_n)                   pi_code <= 7'd0;
    else if (pi_code < pi_target) pi_code <= pi_code + 7'd1;
    else if (pi_code > pi_target) pi_code <= pi_code - 7'd1;

  // SETTINGS
  always_ff @(posedge settings_clk or negedge rst_n) begin
    if (!rst_n) begin
      pi_target     <= 7'd0;
      index         <= 4'd0;
      preload_code  <= 6'd0;
      preload_band  <= 3'd0;
      preload_armed <= 1'b0;
      threshold     <= THRESHOLD_RESET;
      boost_disable <= 1'b0;
      icp_table     <= ICP_RESET;
    end else begin
      if (we && addr == A_TRIM)
        pi_target <= wdata[6:0];
      if (we && addr == A_INDEX)
        index <= wdata[3:0];

      if (write_data && index == I_PRELOAD_CODE)
        preload_code <= wdata[5:0];
      if (write_data && index == I_THRESHOLD)
        threshold <= wdata[5:0];
      if (write_data && index == I_CONTROL)
        boost_disable <= wdata[0];
      if (write_data && table_item)
        icp_table[table_band] <= wdata[2:0];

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
  always_comb begin
    rdata = 8'h00;
    case (addr)
      A_TRIM:   rdata = {1'b0, pi_target};
      A_STATUS: rdata = {locked, cal_fail, searching, 2'b00, band};
      A_INDEX:  rdata = {4'h0, index};
      A_DATA: begin
        if (table_item)
          rdata = {5'h00, icp_table[table_band]};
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
