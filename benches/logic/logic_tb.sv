// Self-checking logic testbench around the loop model, one case a run.
`timescale 1ps/1fs
module logic_tb;
  import dll_model_pkg::*;

  // MODEL PINS
  real        fref_mhz;
  real        phase_offset_ps;
  real        delay_scale;
  real        comp_offset_mv;
  logic       ph4_lost;
  logic       rst_n;
  logic       standby;
  logic [1:0] addr;
  logic [7:0] wdata;
  logic       we;
  logic [7:0] rdata;
  logic       clk_ctrl;
  logic [2:0] band;
  logic [5:0] dac_code;
  logic [2:0] icp;
  logic       boost;
  logic       locked;
  logic       cal_fail;
  real        phase_error_ps;
  real        vctl_v;

  dll_model dut (
    .fref_mhz, .phase_offset_ps, .delay_scale, .comp_offset_mv, .ph4_lost,
    .rst_n, .standby, .addr, .wdata, .we, .rdata,
    .clk_ctrl, .band, .dac_code, .icp, .boost, .locked, .cal_fail,
    .phase_error_ps, .vctl_v
  );

  // REGISTER MAP
  localparam logic [1:0] A_TRIM   = 2'd0;
  localparam logic [1:0] A_STATUS = 2'd1;
  localparam logic [1:0] A_INDEX  = 2'd2;
  localparam logic [1:0] A_DATA   = 2'd3;
  localparam logic [7:0] I_CODE         = 8'd0;
  localparam logic [7:0] I_PRELOAD_CODE = 8'd1;
  localparam logic [7:0] I_PRELOAD_BAND = 8'd2;
  localparam logic [7:0] I_THRESHOLD    = 8'd3;
  localparam logic [7:0] I_CONTROL      = 8'd4;
  localparam logic [7:0] I_DUTY1        = 8'd8;
  localparam logic [7:0] I_ICP0         = 8'd32;
  localparam logic [7:0] I_ICP0_REGION1 = 8'd40;
  localparam logic [23:0] ICP_TABLE = {3'd0, 3'd0, 3'd0, 3'd1, 3'd1, 3'd1, 3'd1, 3'd2};   // pump code reset values, band 7 first

  // LIMITS
  localparam int  LOCK_TIMEOUT  = 6000;    // clk_ctrl cycles from reset to locked
  localparam int  HOLD_CYCLES   = 1500;    // clk_ctrl cycles that locked must hold
  localparam real SETTLED_PS    = 5.0;     // static error against the model's null point
  localparam real DRIFT_PS      = 20.0;    // error allowed during the drift ramp
  localparam real RELOCK_PS     = 20.0;
  localparam int  RELOCK_CYCLES = 64;      // reference cycles, from the specification
  localparam int  RELOCK_HOLD   = 32;      // reference cycles the error must stay within
  localparam int  LOCK_WHOLE_CYCLES = 64;  // four 16-cycle windows after the last reference code
  localparam int  MAX_RELEASES  = 5;       // first release and four restarts before cal_fail
  localparam int  TRIM_TOGGLES  = 40;      // clk_ctrl cycles of alternating trim writes
  localparam int  RELOCKS       = 6;       // losses of lock, more than the restarts before cal_fail
  localparam int  GUARD_WATCH   = 200;     // clk_ctrl cycles watched after a bad guard sample
  localparam real DUTY_MOVE_TOLERANCE = 0.1;   // line's shift against the codes' own

  integer failures = 0;
  integer checks = 0;
  real    period_ps;
  real    null_ps;                         // phase error where the model's PFD moves no charge
  string  case_name;

  // LOCK REFERENCE
  // The bench keeps its own reference code by the lock rule: a code more than 1 LSB from it,
  // or a held pump, starts a new reference. Lock must come four whole windows after that.
  int         cycle_count = 0;
  int         reference_cycle = 0;
  int         lock_distance = -1;          // cycles from the last new reference to the rise of locked
  logic [5:0] bench_reference = '0;
  logic       locked_before = 1'b0;

  always @(posedge clk_ctrl) begin
    #1;
    cycle_count++;
    if (!dut.cp_en || dac_code > bench_reference + 6'd1 || bench_reference > dac_code + 6'd1) begin
      bench_reference = dac_code;
      reference_cycle = cycle_count;
    end
    if (locked && !locked_before && lock_distance < 0)
      lock_distance = cycle_count - reference_cycle;
    locked_before = locked;
  end

  // TRIM STEPS
  // pi_code may move by one code a cycle at most, and never wraps from 0x7F to 0x00.
  int         trim_jumps = 0;
  int         trim_largest = 0;
  logic [6:0] trim_last = '0;

  always @(posedge clk_ctrl) begin
    #1;
    if (dut.pi_code !== trim_last) begin
      int move;
      move = (dut.pi_code > trim_last) ? dut.pi_code - trim_last : trim_last - dut.pi_code;
      if (move > 1) trim_jumps++;
      if (move > trim_largest) trim_largest = move;
    end
    trim_last = dut.pi_code;
  end

  // DUTY CODE STEPS
  // Each code may move by one LSB a cycle at most, and one code at a time.
  int         duty_jumps = 0;
  int         duty_together = 0;
  logic [3:0][5:0] duty_last = '0;

  function automatic logic [5:0] duty_code(input int stage);
    case (stage)
      1: return dut.duty_code1;
      2: return dut.duty_code2;
      3: return dut.duty_code3;
      default: return dut.duty_code4;
    endcase
  endfunction

  function automatic int signed_code(input logic [5:0] code);
    return $signed(code);
  endfunction

  always @(posedge clk_ctrl) begin
    int moving;
    #1;
    moving = 0;
    for (int s = 1; s <= 4; s++) begin
      int move;
      move = signed_code(duty_code(s)) - signed_code(duty_last[s-1]);
      if (move != 0) moving++;
      if (move > 1 || move < -1) duty_jumps++;
      duty_last[s-1] = duty_code(s);
    end
    if (moving > 1) duty_together++;
  end

  // CHECKS
  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) $display("check %s PASS %s", name, detail);
    else begin
      failures++;
      $display("check %s FAIL %s", name, detail);
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // REGISTER ACCESS ON CLK_CTRL
  task automatic write_register(input logic [1:0] where, input logic [7:0] value);
    @(negedge clk_ctrl);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(negedge clk_ctrl);
    we = 1'b0;
  endtask

  task automatic read_register(input logic [1:0] where, output logic [7:0] value);
    @(negedge clk_ctrl);
    addr = where;
    #1;
    value = rdata;
  endtask

  task automatic write_item(input logic [7:0] index, input logic [7:0] value);
    write_register(A_INDEX, index);
    write_register(A_DATA, value);
  endtask

  task automatic read_item(input logic [7:0] index, output logic [7:0] value);
    write_register(A_INDEX, index);
    read_register(A_DATA, value);
  endtask

  // SEQUENCES
  // rst_n goes high before it falls so that the model sees a real edge at the start.
  task automatic reset_dut();
    rst_n = 1'b1;
    standby = 1'b1;
    #1000;
    rst_n = 1'b0;
    #1000;
    standby = 1'b0;
    #10000;
    rst_n = 1'b1;
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk_ctrl);
  endtask

  task automatic wait_lock(input int timeout, output int cycles);
    cycles = 0;
    while (!locked && cycles < timeout) begin
      @(posedge clk_ctrl);
      cycles++;
    end
  endtask

  // Counts falls of locked and band changes over a stretch of clk_ctrl cycles
  task automatic watch_hold(input int cycles, output int lock_drops, output int band_steps,
                            output real worst_ps);
    logic [2:0] start_band;
    start_band = band;
    lock_drops = 0;
    band_steps = 0;
    worst_ps = 0.0;
    repeat (cycles) begin
      @(posedge clk_ctrl);
      if (!locked) lock_drops++;
      if (band != start_band) band_steps++;
      if (magnitude(phase_error_ps - null_ps) > worst_ps)
        worst_ps = magnitude(phase_error_ps - null_ps);
    end
  endtask

  task automatic lock_from_reset(input string name, output bit ok);
    int cycles;
    reset_dut();
    wait_lock(LOCK_TIMEOUT, cycles);
    ok = locked;
    check({name, "_locks"}, ok, $sformatf("locked after %0d clk_ctrl cycles, band %0d code %0d",
                                          cycles, band, dac_code));
    check({name, "_whole_windows"}, lock_distance >= LOCK_WHOLE_CYCLES,
          $sformatf("locked %0d clk_ctrl cycles after the last new reference code", lock_distance));
  endtask

  // CASES
  task automatic case_offset(input real offset_ps);
    bit ok;
    int drops, steps;
    real worst;
    phase_offset_ps = offset_ps;
    null_ps = param("pfd_offset_ps") - offset_ps;
    lock_from_reset("offset", ok);
    watch_hold(HOLD_CYCLES, drops, steps, worst);
    check("offset_holds", drops == 0 && steps == 0,
          $sformatf("%0d cycles unlocked, %0d with another band", drops, steps));
    check("offset_settles", worst <= SETTLED_PS,
          $sformatf("worst error %.2f ps from the null point %.1f ps", worst, null_ps));
    check("offset_no_cal_fail", !cal_fail, "");
  endtask

  task automatic case_harmonic();
    int cycles, guard_010, locked_in_harmonic;
    int harmonic_band, harmonic_code;
    bit restarted, released;
    harmonic_band = $rtoi(param("bench_harmonic_band"));
    harmonic_code = $rtoi(param("bench_harmonic_code"));
    delay_scale = param("bench_harmonic_scale");
    reset_dut();
    wait_cycles(20);

    // Preload a band and code near 3T/2, then wake into it
    write_item(I_PRELOAD_CODE, 8'(harmonic_code));
    write_item(I_PRELOAD_BAND, 8'h80 | 8'(harmonic_band));
    standby = 1'b1;
    #500000;
    standby = 1'b0;

    // The pump is released into 3T/2, and the guard must send the search back to vlo
    guard_010 = 0;
    locked_in_harmonic = 0;
    released = 0;
    restarted = 0;
    cycles = 0;
    while (!(restarted && locked) && cycles < 2 * LOCK_TIMEOUT) begin
      @(posedge clk_ctrl);
      #1;
      cycles++;
      if (dut.guard == 3'b010) guard_010++;
      if (locked && magnitude(phase_error_ps - period_ps) < period_ps / 4.0)
        locked_in_harmonic++;
      if (dut.cp_en) released = 1;
      if (released && dut.preset && !restarted) begin
        restarted = (band == 3'd0);
        cycles = 0;
      end
    end
    check("harmonic_guard_010", guard_010 > 0,
          $sformatf("guard read 010 on %0d clk_ctrl edges after the wake", guard_010));
    check("harmonic_restarts", restarted, "search restarted from band 0");
    check("harmonic_relocks", locked, $sformatf("locked %0d clk_ctrl cycles after the restart, band %0d",
                                                cycles, band));
    check("harmonic_never_locked_there", locked_in_harmonic == 0,
          $sformatf("%0d clk_ctrl edges locked at 3T/2", locked_in_harmonic));
    wait_cycles(200);
    check("harmonic_correct_lock", magnitude(phase_error_ps - null_ps) <= SETTLED_PS,
          $sformatf("error %.2f ps", phase_error_ps));
  endtask

  task automatic case_drift();
    bit ok;
    int drops, steps, total_drops, total_steps;
    real worst, total_worst, low, high, target;
    low = param("bench_drift_low");
    high = param("bench_drift_high");
    lock_from_reset("drift", ok);
    wait_cycles(100);
    total_drops = 0;
    total_steps = 0;
    total_worst = 0.0;

    // Up to the high end, down to the low end, back to nominal, 200 cycles a step
    for (int leg = 0; leg < 3; leg++) begin
      target = (leg == 0) ? high : (leg == 1) ? low : 1.0;
      for (int step = 0; step < 40; step++) begin
        delay_scale = delay_scale + (target - delay_scale) / (40 - step);
        watch_hold(200, drops, steps, worst);
        total_drops += drops;
        total_steps += steps;
        if (worst > total_worst) total_worst = worst;
      end
    end
    check("drift_holds_lock", total_drops == 0,
          $sformatf("%0d clk_ctrl cycles unlocked over %.2f to %.2f", total_drops, low, high));
    check("drift_holds_band", total_steps == 0,
          $sformatf("%0d clk_ctrl cycles in another band", total_steps));
    check("drift_error", total_worst <= DRIFT_PS,
          $sformatf("worst error %.2f ps", total_worst));
  endtask

  task automatic case_short_line();
    int cycles, lock_seen;
    delay_scale = param("bench_short_scale");
    reset_dut();
    cycles = 0;
    lock_seen = 0;
    while (!cal_fail && cycles < 4 * LOCK_TIMEOUT) begin
      @(posedge clk_ctrl);
      cycles++;
      if (locked) lock_seen++;
    end
    check("short_cal_fail", cal_fail, $sformatf("cal_fail after %0d clk_ctrl cycles, band %0d code %0d",
                                                cycles, band, dac_code));
    check("short_band_7", band == 3'd7, $sformatf("band %0d", band));
    repeat (1000) begin
      @(posedge clk_ctrl);
      if (locked) lock_seen++;
    end
    check("short_never_locked", lock_seen == 0, $sformatf("%0d cycles locked", lock_seen));
    check("short_code_at_top", dac_code == 6'd63 && cal_fail,
          $sformatf("code %0d, cal_fail %0b", dac_code, cal_fail));

    // cal_fail holds through standby
    standby = 1'b1;
    #500000;
    standby = 1'b0;
    repeat (1000) begin
      @(posedge clk_ctrl);
      if (locked) lock_seen++;
    end
    check("short_cal_fail_after_wake", cal_fail && lock_seen == 0,
          $sformatf("cal_fail %0b, %0d cycles locked", cal_fail, lock_seen));
  endtask

  task automatic case_ph4_lost();
    int lock_seen, restarts, top_code;
    ph4_lost = 1'b1;
    reset_dut();
    lock_seen = 0;
    restarts = 0;
    top_code = 0;
    fork
      begin : count_restarts
        forever begin
          @(posedge dut.cp_en);
          restarts++;
        end
      end
      begin
        repeat (3000) begin
          @(posedge clk_ctrl);
          if (locked) lock_seen++;
          if (dac_code > top_code) top_code = dac_code;
        end
        disable count_restarts;
      end
    join
    check("ph4_lost_never_locked", lock_seen == 0, $sformatf("%0d cycles locked", lock_seen));
    check("ph4_lost_code_at_0", top_code <= 1, $sformatf("highest code %0d", top_code));
    check("ph4_lost_restarts", restarts >= 2, $sformatf("%0d releases of the pump", restarts));
    check("ph4_lost_cal_fail", cal_fail && restarts <= MAX_RELEASES,
          $sformatf("cal_fail %0b after %0d releases of the pump", cal_fail, restarts));
  endtask

  // A comparator stuck low holds the code at 0, as lost ph4 edges do. An offset of 2 V keeps
  // it low over the whole vctl range.
  task automatic case_comp_stuck_low();
    int lock_seen, releases;
    comp_offset_mv = 2000.0;
    reset_dut();
    lock_seen = 0;
    releases = 0;
    fork
      begin : count_releases
        forever begin
          @(posedge dut.cp_en);
          releases++;
        end
      end
      begin
        repeat (3000) begin
          @(posedge clk_ctrl);
          if (locked) lock_seen++;
        end
        disable count_releases;
      end
    join
    check("comp_stuck_never_locked", lock_seen == 0, $sformatf("%0d cycles locked", lock_seen));
    check("comp_stuck_cal_fail", cal_fail && releases <= MAX_RELEASES,
          $sformatf("cal_fail %0b after %0d releases of the pump", cal_fail, releases));
  endtask

  task automatic case_ph4_lost_locked();
    bit ok;
    int cycles;
    lock_from_reset("ph4_lost_locked", ok);
    wait_cycles(100);
    ph4_lost = 1'b1;
    cycles = 0;
    while (locked && cycles < 1000) begin
      @(posedge clk_ctrl);
      cycles++;
    end
    check("ph4_lost_locked_drops", !locked, $sformatf("locked fell %0d clk_ctrl cycles after ph4 stopped",
                                                      cycles));
  endtask

  task automatic case_comp_offset(input real offset_mv);
    bit ok;
    int drops, steps;
    real worst;
    comp_offset_mv = offset_mv;
    lock_from_reset("comp_offset", ok);
    watch_hold(HOLD_CYCLES, drops, steps, worst);
    check("comp_offset_holds", drops == 0 && steps == 0,
          $sformatf("%0d cycles unlocked, %0d with another band", drops, steps));
    check("comp_offset_settles", worst <= SETTLED_PS, $sformatf("worst error %.2f ps", worst));
  endtask

  task automatic case_standby(input bit boost_off);
    bit ok;
    int edges, preset_edge, cp_edge, boost_edges, cycles, settled_edges, relock;
    logic [2:0] saved_band;
    logic [5:0] saved_code;
    logic [2:0] released_band;
    logic [5:0] released_code;
    realtime wake_time, last_outside;
    int clock_edges_asleep;

    if (boost_off) begin
      reset_dut();
      wait_cycles(20);
      write_item(I_CONTROL, 8'h01);
      wait_lock(LOCK_TIMEOUT, cycles);
      ok = locked;
      check("standby_locks", ok, $sformatf("locked after %0d clk_ctrl cycles", cycles));
    end else begin
      lock_from_reset("standby", ok);
    end
    wait_cycles(100);
    saved_band = band;
    saved_code = dac_code;

    // Entry
    standby = 1'b1;
    #200000;
    check("standby_bias_off", !dut.bias_en && !dut.dac_en && !dut.cp_en && dut.preset && !locked,
          $sformatf("bias_en %0b dac_en %0b cp_en %0b preset %0b locked %0b",
                    dut.bias_en, dut.dac_en, dut.cp_en, dut.preset, locked));
    clock_edges_asleep = 0;
    fork
      begin : count_asleep
        forever begin
          @(posedge clk_ctrl);
          clock_edges_asleep++;
        end
      end
      #1000000 disable count_asleep;
    join
    check("standby_clock_stopped", clock_edges_asleep == 0,
          $sformatf("%0d clk_ctrl edges in 1 us of standby", clock_edges_asleep));
    check("standby_codes_held", band == saved_band && dac_code == saved_code,
          $sformatf("band %0d code %0d, saved %0d and %0d", band, dac_code, saved_band, saved_code));

    // Wake: bias_en follows the pin without a clock
    standby = 1'b0;
    wake_time = $realtime;
    #1;
    check("wake_bias_async", dut.bias_en && dut.dac_en, $sformatf("bias_en %0b", dut.bias_en));

    edges = 0;
    preset_edge = 0;
    cp_edge = 0;
    boost_edges = 0;
    settled_edges = 0;
    relock = -1;
    last_outside = wake_time;
    fork
      begin : sequence_watch
        forever begin
          @(posedge clk_ctrl);
          #1;
          edges++;
          if (!dut.preset && preset_edge == 0) preset_edge = edges;
          if (dut.cp_en && cp_edge == 0) begin
            cp_edge = edges;
            released_band = band;
            released_code = dac_code;
          end
          if (boost) boost_edges++;
        end
      end
      begin : relock_watch
        forever begin
          @(negedge dut.ref_clk);
          #1;
          if (magnitude(phase_error_ps - null_ps) > RELOCK_PS || !dut.cp_en) begin
            settled_edges = 0;
            last_outside = $realtime;
          end else begin
            settled_edges++;
          end
          if (settled_edges >= RELOCK_HOLD && relock < 0)
            relock = $rtoi((last_outside - wake_time) / period_ps + 0.999);
        end
      end
      begin
        wait_lock(LOCK_TIMEOUT, cycles);
        wait_cycles(20);
        disable sequence_watch;
        disable relock_watch;
      end
    join
    check("wake_codes_restored", cp_edge > 0 && released_band == saved_band && released_code == saved_code,
          $sformatf("band %0d code %0d at the pump's release, saved %0d and %0d",
                    released_band, released_code, saved_band, saved_code));
    check("wake_preset_edge", preset_edge == 5, $sformatf("preset fell on clk_ctrl edge %0d", preset_edge));
    check("wake_cp_en_edge", cp_edge == 6, $sformatf("cp_en rose on clk_ctrl edge %0d", cp_edge));
    if (boost_off)
      check("wake_boost_disabled", boost_edges == 0, $sformatf("boost high on %0d edges", boost_edges));
    else
      check("wake_boost_cycles", boost_edges == 12, $sformatf("boost high on %0d edges", boost_edges));
    check("wake_relocks", locked, $sformatf("locked %0d clk_ctrl cycles after the wake", cycles));
    if (boost_off)
      check("wake_relock_no_boost", relock >= 0 && relock <= RELOCK_CYCLES,
            $sformatf("within %.0f ps after %0d reference cycles", RELOCK_PS, relock));
    else
      check("wake_relock_cycles", relock >= 0 && relock <= RELOCK_CYCLES,
            $sformatf("within %.0f ps after %0d reference cycles", RELOCK_PS, relock));
  endtask

  task automatic case_registers();
    bit ok;
    logic [7:0] value;
    logic [2:0] start_band;
    logic [7:0] trims [4];
    logic [2:0] table_value;
    logic [7:0] reserved [5];
    int unlocked;

    reserved[0] = 8'd5;
    reserved[1] = 8'd12;
    reserved[2] = 8'd31;
    reserved[4] = 8'd63;

    trims[0] = 8'h55;
    trims[1] = 8'h7f;
    trims[2] = 8'h00;
    trims[3] = 8'h2a;
    lock_from_reset("registers", ok);
    wait_cycles(50);
    start_band = band;
    unlocked = 0;

    // Trim writes while locked
    fork
      begin : hold_watch
        forever begin
          @(posedge clk_ctrl);
          if (!locked || band != start_band) unlocked++;
        end
      end
      begin
        foreach (trims[i]) begin
          int start, arrival;
          start = dut.pi_code;
          write_register(A_TRIM, trims[i]);
          read_register(A_TRIM, value);
          arrival = 0;
          while (dut.pi_code != trims[i][6:0] && arrival < 200) begin
            @(posedge clk_ctrl);
            #1;
            arrival++;
          end
          check("registers_trim", value == trims[i] && dut.pi_code == trims[i][6:0] &&
                arrival <= magnitude(real'(trims[i][6:0]) - real'(start)) + 1,
                $sformatf("wrote %02h, read %02h, pi_code %02h from %02h after %0d cycles",
                          trims[i], value, dut.pi_code, start, arrival));
          wait_cycles(10);
        end
        disable hold_watch;
      end
    join
    check("registers_lock_held", unlocked == 0,
          $sformatf("%0d clk_ctrl cycles unlocked or in another band", unlocked));

    // Read-back of status and tracked code
    read_register(A_STATUS, value);
    check("registers_status", value == {locked, cal_fail, 1'b0, 2'b00, band},
          $sformatf("status %02h", value));
    write_register(A_INDEX, I_CODE);
    read_register(A_DATA, value);
    check("registers_code", value[5:0] == dac_code && value[7:6] == 2'b00,
          $sformatf("read %0d, dac_code %0d", value, dac_code));

    // Reset values and writes of the window items
    read_item(I_THRESHOLD, value);
    check("registers_threshold_reset", value == 8'd44, $sformatf("read %0d", value));
    for (int b = 0; b < 8; b++) begin
      read_item(I_ICP0 + 8'(b), value);
      check("registers_icp_reset", value == 8'(ICP_TABLE[3*b +: 3]), $sformatf("band %0d reads %0d", b, value));
    end
    // The written value is the complement of the reset value, so it always differs from it
    table_value = ~ICP_TABLE[3*start_band +: 3];
    write_item(I_ICP0 + 8'(start_band), 8'(table_value));
    #1;
    read_item(I_ICP0 + 8'(start_band), value);
    check("registers_icp_write", icp == table_value && value == 8'(table_value),
          $sformatf("icp %0d, read %0d after writing %0d", icp, value, table_value));
    write_item(I_ICP0 + 8'(start_band), 8'(ICP_TABLE[3*start_band +: 3]));
    write_item(I_THRESHOLD, 8'd50);
    read_item(I_THRESHOLD, value);
    check("registers_threshold_write", value == 8'd50, $sformatf("read %0d", value));
    read_item(I_CONTROL, value);
    check("registers_control_reset", value == 8'd0, $sformatf("read %0d", value));
    read_item(I_PRELOAD_BAND, value);
    check("registers_preload_reset", value == 8'd0, $sformatf("read %02h", value));

    // Duty items read back their targets sign-extended, and reserved items hold nothing
    for (int s = 0; s < 4; s++) begin
      read_item(I_DUTY1 + 8'(s), value);
      check("registers_duty_reset", value == 8'd0, $sformatf("stage %0d reads %02h", s + 1, value));
    end
    write_item(I_DUTY1 + 8'd2, 8'h3b);
    read_register(A_DATA, value);
    check("registers_duty_sign", value == 8'hfb, $sformatf("read %02h after writing 3b", value));
    write_item(I_DUTY1 + 8'd2, 8'h00);
    reserved[3] = I_ICP0_REGION1 + 8'(start_band);
    foreach (reserved[i]) begin
      write_item(reserved[i], 8'hff);
      read_register(A_DATA, value);
      check("registers_reserved", value == 8'd0 && icp == ICP_TABLE[3*start_band +: 3],
            $sformatf("item %0d reads %02h after writing ff, icp %0d", reserved[i], value, icp));
    end
    write_register(A_INDEX, 8'hff);
    read_register(A_INDEX, value);
    check("registers_index_width", value == 8'h3f, $sformatf("index reads %02h after writing ff", value));
    check("registers_trim_steps", trim_jumps == 0,
          $sformatf("%0d moves of pi_code over one code, largest %0d", trim_jumps, trim_largest));
  endtask

  // Writes of 0x00 and 0x7F on alternate cycles must not drag pi_code across the period
  task automatic case_trim_toggle();
    bit ok;
    lock_from_reset("trim_toggle", ok);
    wait_cycles(10);
    @(negedge clk_ctrl);
    addr = A_TRIM;
    we = 1'b1;
    for (int i = 0; i < TRIM_TOGGLES; i++) begin
      wdata = (i % 2 == 0) ? 8'h7f : 8'h00;
      @(negedge clk_ctrl);
    end
    we = 1'b0;
    wait_cycles(140);
    check("trim_toggle_steps", trim_jumps == 0,
          $sformatf("%0d moves of pi_code over one code, largest %0d", trim_jumps, trim_largest));
    check("trim_toggle_target", dut.pi_code == 7'h00, $sformatf("pi_code %02h after the last write of 00",
                                                             dut.pi_code));
  endtask

  // Each stage in turn: a write of -32, then one of +31 while locked. The second must step
  // the code up by one LSB on each of 63 successive cycles, keep lock and band, and move the
  // line by 63 codes' shift once the loop has settled.
  task automatic case_duty_ramp();
    bit ok;
    int drops, steps, held_drops, ups, wrong, cycles;
    real worst, held_worst, shift_ps, before_ps, moved_ps;
    logic [7:0] value;
    logic [2:0] start_band;
    shift_ps = param("line_duty_ps");
    lock_from_reset("duty_ramp", ok);
    wait_cycles(100);
    start_band = band;
    for (int s = 1; s <= 4; s++) begin
      write_item(I_DUTY1 + 8'(s - 1), 8'he0);
      watch_hold(200, drops, steps, worst);
      check("duty_ramp_low", signed_code(duty_code(s)) == -32 && drops == 0 && steps == 0,
            $sformatf("stage %0d code %0d, %0d cycles unlocked, %0d in another band", s,
                      signed_code(duty_code(s)), drops, steps));
      read_register(A_DATA, value);
      check("duty_ramp_read_low", value == 8'he0, $sformatf("stage %0d reads %02h", s, value));
      before_ps = dut.base_ps;

      // Lowest to highest
      write_register(A_DATA, 8'h1f);
      ups = 0;
      wrong = 0;
      cycles = 0;
      drops = 0;
      worst = 0.0;
      while (signed_code(duty_code(s)) != 31 && cycles < 100) begin
        int was;
        was = signed_code(duty_code(s));
        @(posedge clk_ctrl);
        #1;
        cycles++;
        if (!locked || band != start_band) drops++;
        if (signed_code(duty_code(s)) == was + 1) ups++;
        else wrong++;
        if (magnitude(phase_error_ps - null_ps) > worst) worst = magnitude(phase_error_ps - null_ps);
      end
      check("duty_ramp_steps", ups == 63 && wrong == 0 && cycles == 63,
            $sformatf("stage %0d: %0d steps of +1 and %0d other cycles in %0d cycles", s, ups,
                      wrong, cycles));
      watch_hold(400, held_drops, steps, held_worst);
      drops += held_drops + steps;
      if (held_worst > worst) worst = held_worst;
      moved_ps = dut.base_ps - before_ps;
      check("duty_ramp_lock_held", drops == 0,
            $sformatf("stage %0d: %0d cycles unlocked or in another band", s, drops));
      check("duty_ramp_error", worst <= DRIFT_PS,
            $sformatf("stage %0d: worst error %.2f ps", s, worst));
      check("duty_ramp_settles", magnitude(phase_error_ps - null_ps) <= SETTLED_PS,
            $sformatf("stage %0d: error %.2f ps at the end", s, phase_error_ps - null_ps));
      check("duty_ramp_line_moved",
            magnitude(moved_ps - 63.0 * shift_ps) <= DUTY_MOVE_TOLERANCE * 63.0 * shift_ps,
            $sformatf("stage %0d: line lengthened by %.1f ps for 63 codes of %.2f ps", s, moved_ps,
                      shift_ps));

      // Back to no correction before the next stage
      write_register(A_DATA, 8'h00);
      watch_hold(300, drops, steps, worst);
      check("duty_ramp_back", duty_code(s) == 6'd0 && drops == 0,
            $sformatf("stage %0d code %0d, %0d cycles unlocked", s, signed_code(duty_code(s)), drops));
    end
    check("duty_ramp_one_lsb", duty_jumps == 0 && duty_together == 0,
          $sformatf("%0d moves over one LSB, %0d cycles with two codes moving", duty_jumps,
                    duty_together));
  endtask

  // Four codes unlike the reset value, written while locked, must drive the line at the
  // pump's release after a wake and still be there once it has relocked.
  task automatic case_wake_duty();
    bit ok;
    int cycles;
    logic [7:0] value;
    logic [7:0] written [4];
    logic [5:0] released [4];
    bit released_seen;
    written[0] = 8'hf5;   // -11
    written[1] = 8'h07;
    written[2] = 8'he3;   // -29
    written[3] = 8'h13;
    lock_from_reset("wake_duty", ok);
    wait_cycles(50);
    foreach (written[i]) write_item(I_DUTY1 + 8'(i), written[i]);
    wait_cycles(200);
    for (int s = 1; s <= 4; s++)
      check("wake_duty_written", duty_code(s) == written[s-1][5:0],
            $sformatf("stage %0d code %0d, written %0d", s, signed_code(duty_code(s)),
                      $signed(written[s-1])));

    standby = 1'b1;
    #1000000;
    for (int s = 1; s <= 4; s++)
      check("wake_duty_asleep", duty_code(s) == written[s-1][5:0] && !dut.bias_en,
            $sformatf("stage %0d code %0d in standby", s, signed_code(duty_code(s))));
    standby = 1'b0;

    released_seen = 0;
    cycles = 0;
    while (!released_seen && cycles < 100) begin
      @(posedge clk_ctrl);
      #1;
      cycles++;
      if (dut.cp_en) begin
        released_seen = 1;
        for (int s = 1; s <= 4; s++) released[s-1] = duty_code(s);
      end
    end
    for (int s = 1; s <= 4; s++)
      check("wake_duty_restored", released_seen && released[s-1] == written[s-1][5:0],
            $sformatf("stage %0d code %0d at the pump's release, written %0d", s,
                      signed_code(released[s-1]), $signed(written[s-1])));
    wait_lock(LOCK_TIMEOUT, cycles);
    check("wake_duty_relocks", locked, $sformatf("locked %0d clk_ctrl cycles after the release", cycles));
    for (int s = 1; s <= 4; s++) begin
      read_item(I_DUTY1 + 8'(s - 1), value);
      check("wake_duty_kept", duty_code(s) == written[s-1][5:0] && value == written[s-1],
            $sformatf("stage %0d code %0d, reads %02h", s, signed_code(duty_code(s)), value));
    end
  endtask

  // ph4 lost while locked holds the code at 0 and restarts the search. ph4 returns at the
  // restart, and the search locks again. Each lock clears the restart count, so six of these
  // never end in cal_fail.
  task automatic case_relock_count();
    bit ok;
    int cycles, restarts, relocks, fail_seen;
    lock_from_reset("relock_count", ok);
    restarts = 0;
    relocks = 0;
    fail_seen = 0;
    for (int event_count = 0; event_count < RELOCKS && locked; event_count++) begin
      wait_cycles(50);
      ph4_lost = 1'b1;
      cycles = 0;
      while (!dut.preset && cycles < 2000) begin
        @(posedge clk_ctrl);
        cycles++;
        if (cal_fail) fail_seen++;
      end
      if (dut.preset && !cal_fail) restarts++;
      ph4_lost = 1'b0;
      cycles = 0;
      while (!locked && cycles < LOCK_TIMEOUT) begin
        @(posedge clk_ctrl);
        cycles++;
        if (cal_fail) fail_seen++;
      end
      if (locked) relocks++;
    end
    check("relock_count_restarts", restarts == RELOCKS,
          $sformatf("%0d restarts of %0d losses of ph4", restarts, RELOCKS));
    check("relock_count_relocks", relocks == RELOCKS,
          $sformatf("locked again %0d times", relocks));
    check("relock_count_no_cal_fail", fail_seen == 0 && !cal_fail,
          $sformatf("cal_fail high on %0d clk_ctrl edges", fail_seen));
  endtask

  // The guard reads 010 at exactly one clk_ctrl edge while locked: nothing happens. The same
  // pattern at two successive edges must restart the search, which shows that the forced
  // pattern reaches the logic.
  task automatic guard_pattern(input int samples);
    @(negedge clk_ctrl);
    force dut.logic_core.guard = 3'b010;
    repeat (samples) @(negedge clk_ctrl);
    release dut.logic_core.guard;
  endtask

  task automatic case_guard_glitch();
    bit ok;
    int presets, drops;
    logic [2:0] start_band;
    lock_from_reset("guard_glitch", ok);
    wait_cycles(50);
    start_band = band;
    presets = 0;
    drops = 0;
    guard_pattern(1);
    repeat (GUARD_WATCH) begin
      @(posedge clk_ctrl);
      #1;
      if (dut.preset || !dut.cp_en) presets++;
      if (!locked || band != start_band) drops++;
    end
    check("guard_glitch_no_restart", presets == 0 && drops == 0,
          $sformatf("%0d cycles in preset or held, %0d unlocked or in another band", presets, drops));

    guard_pattern(2);
    presets = 0;
    repeat (GUARD_WATCH) begin
      @(posedge clk_ctrl);
      #1;
      if (dut.preset && band == 3'd0) presets++;
    end
    check("guard_glitch_two_restart", presets > 0,
          $sformatf("%0d cycles in preset at band 0 after two bad samples", presets));
  endtask

  // WATCHDOG
  // A case that waits on a clock that never comes ends here as a failed check.
  localparam realtime CASE_LIMIT_PS = 1.0e9;

  initial begin
    #(CASE_LIMIT_PS);
    check("watchdog", 1'b0, "case still running after 1 ms of simulated time");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // RUN ONE CASE
  initial begin
    fref_mhz = param("bench_fref_mhz");
    period_ps = 1e6 / fref_mhz;
    phase_offset_ps = 0.0;
    delay_scale = 1.0;
    comp_offset_mv = 0.0;
    ph4_lost = 1'b0;
    rst_n = 1'b1;
    standby = 1'b1;
    addr = 2'd0;
    wdata = 8'd0;
    we = 1'b0;
    null_ps = param("pfd_offset_ps");

    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "logic_tb: no +case=NAME given");

    // Icarus compares strings in a case statement wrongly, hence the chain
    if (case_name == "offset_m30")            case_offset(-30.0);
    else if (case_name == "offset_0")         case_offset(0.0);
    else if (case_name == "offset_p30")       case_offset(30.0);
    else if (case_name == "harmonic")         case_harmonic();
    else if (case_name == "drift")            case_drift();
    else if (case_name == "short_line")       case_short_line();
    else if (case_name == "ph4_lost")         case_ph4_lost();
    else if (case_name == "ph4_lost_locked")  case_ph4_lost_locked();
    else if (case_name == "comp_p10")         case_comp_offset(10.0);
    else if (case_name == "comp_m10")         case_comp_offset(-10.0);
    else if (case_name == "standby")          case_standby(1'b0);
    else if (case_name == "standby_no_boost") case_standby(1'b1);
    else if (case_name == "registers")        case_registers();
    else if (case_name == "trim_toggle")      case_trim_toggle();
    else if (case_name == "comp_stuck_low")   case_comp_stuck_low();
    else if (case_name == "duty_ramp")        case_duty_ramp();
    else if (case_name == "wake_duty")        case_wake_duty();
    else if (case_name == "relock_count")     case_relock_count();
    else if (case_name == "guard_glitch")     case_guard_glitch();
    else $fatal(1, "logic_tb: unknown case %s", case_name);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
