// Control logic top: input synchronisers, sequencer and register block.
module dll_logic (
  input  logic       clk,        // clk_ctrl, a quarter of the reference
  input  logic       rst_n,
  input  logic       standby,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  input  logic       comp,
  input  logic [2:0] guard,
  output logic [2:0] band,
  output logic [2:0] icp,
  output logic       boost,
  output logic [5:0] dac_code,
  output logic       dac_en,
  output logic       preset,
  output logic       cp_en,
  output logic       bias_en,
  output logic [6:0] pi_code,
  output logic       locked,
  output logic       cal_fail,
  output logic [5:0] duty_code1,       // stage 1, two's complement, 0 is no correction
  output logic [5:0] duty_code2,
  output logic [5:0] duty_code3,
  output logic [5:0] duty_code4,
  output logic [3:0] det_straight_n,   // detector switches, bit 0 is stage 1, low is on
  output logic [3:0] det_cross_n
);

  // RESET SYNCHRONISER
  logic [1:0] reset_chain;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_chain <= 2'b00;
    else        reset_chain <= {reset_chain[0], 1'b1};

  assign reset_n = reset_chain[1];

  // INPUT SYNCHRONISERS
  // comp and guard come from other clock phases and standby from a pin
  logic [4:0] sync_first;
  logic [4:0] sync_second;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sync_first  <= 5'b00000;
      sync_second <= 5'b00000;
    end else begin
      sync_first  <= {standby, comp, guard};
      sync_second <= sync_first;
    end

  logic       standby_sync;
  logic       comp_sync;
  logic [2:0] guard_sync;

  assign {standby_sync, comp_sync, guard_sync} = sync_second;

  // SEQUENCER
  logic [5:0] threshold;
  logic       boost_disable;
  logic       preload_armed;
  logic [2:0] preload_band;
  logic [5:0] preload_code;
  logic       preload_taken;
  logic       searching;
  logic       duty_moving;

  dll_ctrl ctrl (
    .clk           (clk),
    .rst_n         (reset_n),
    .standby_pin   (standby),
    .standby_sync  (standby_sync),
    .comp_sync     (comp_sync),
    .guard_sync    (guard_sync),
    .threshold     (threshold),
    .boost_disable (boost_disable),
    .preload_armed (preload_armed),
    .preload_band  (preload_band),
    .preload_code  (preload_code),
    .duty_moving   (duty_moving),
    .preload_taken (preload_taken),
    .band          (band),
    .code          (dac_code),
    .boost         (boost),
    .dac_en        (dac_en),
    .preset        (preset),
    .cp_en         (cp_en),
    .bias_en       (bias_en),
    .locked        (locked),
    .cal_fail      (cal_fail),
    .searching     (searching)
  );

  // DETECTOR SWITCHES
  // Held off until the duty detector and its calibration exist
  assign det_straight_n = 4'hf;
  assign det_cross_n    = 4'hf;

  // REGISTERS
  logic [3:0][5:0] duty_code;

  assign {duty_code4, duty_code3, duty_code2, duty_code1} = duty_code;

  dll_regs regs (
    .clk           (clk),
    .rst_n         (reset_n),
    .addr          (addr),
    .wdata         (wdata),
    .we            (we),
    .rdata         (rdata),
    .band          (band),
    .code          (dac_code),
    .locked        (locked),
    .cal_fail      (cal_fail),
    .searching     (searching),
    .preload_taken (preload_taken),
    .pi_code       (pi_code),
    .duty_code     (duty_code),
    .duty_moving   (duty_moving),
    .icp           (icp),
    .threshold     (threshold),
    .boost_disable (boost_disable),
    .preload_armed (preload_armed),
    .preload_band  (preload_band),
    .preload_code  (preload_code)
  );

endmodule
