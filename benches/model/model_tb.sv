// Model bench around the control logic: cold start, wake, duty step, failing calibration and phase step.
`timescale 1ps/1fs
module model_tb;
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
  localparam logic [1:0] A_INDEX = 2'd2;
  localparam logic [1:0] A_DATA  = 2'd3;
  localparam logic [7:0] I_PRELOAD_CODE = 8'd1;
  localparam logic [7:0] I_PRELOAD_BAND = 8'd2;
  localparam logic [7:0] I_CONTROL      = 8'd4;
  localparam logic [7:0] I_DUTY1        = 8'd8;

  // LIMITS IN REFERENCE CYCLES
  localparam int LOCK_TIMEOUT = 40000;
  localparam int HOLD_CYCLES  = 4000;
  localparam int WAKE_CYCLES  = 3000;
  localparam int SLEEP_CYCLES = 2000;
  localparam int FAIL_TIMEOUT = 40000;
  localparam int DUTY_CYCLES  = 1200;     // a 63-code ramp is 252 cycles
  localparam real DUTY_MOVE_TOLERANCE = 0.1;

  integer trace;
  integer failures = 0;
  integer checks = 0;
  string  mode, trace_path, segment, first_wake;
  real    period_ps, segment_start, shift_ps, held_ps, null_ps, step_mhz;
  integer cycles, preload_band, preload_code, lead_cycles;

  // CHECKS
  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) $display("check %s PASS %s", name, detail);
    else begin
      failures++;
      $display("check %s FAIL %s", name, detail);
    end
  endtask

  // TRACE
  // One line a compare: segment, reference cycles since the segment began, phase error.
  // Sampled 1 ps after the compare so that the detector has updated.
  always @(negedge dut.ref_clk) begin
    #1;
    if (segment != "")
      $fdisplay(trace, "sample %s %0d %.3f %0d", segment,
                $rtoi(($realtime - segment_start) / period_ps + 0.5), phase_error_ps,
                dut.pfd.released);
  end

  task automatic begin_segment(input string name);
    segment = name;
    segment_start = $realtime;
    $fdisplay(trace, "segment %s", name);
  endtask

  task automatic wait_ref(input int count);
    #(count * period_ps);
  endtask

  // REGISTER ACCESS ON CLK_CTRL
  task automatic write_register(input logic [1:0] where, input logic [7:0] value);
    @(negedge clk_ctrl);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(negedge clk_ctrl);
    we = 1'b0;
  endtask

  task automatic write_item(input logic [7:0] index, input logic [7:0] value);
    write_register(A_INDEX, index);
    write_register(A_DATA, value);
  endtask

  task automatic reset_dut();
    rst_n = 1'b1;
    #1000;
    rst_n = 1'b0;
    #10000;
    rst_n = 1'b1;
  endtask

  task automatic wait_lock(input int timeout, output int waited);
    waited = 0;
    while (!locked && waited < timeout) begin
      wait_ref(1);
      waited++;
    end
  endtask

  // COLD START
  task automatic cold_start(output bit ok);
    int waited, drops, band_found;
    begin_segment("cold");
    reset_dut();
    wait_lock(LOCK_TIMEOUT, waited);
    ok = locked;
    check($sformatf("cold_lock_%0.0f", fref_mhz), locked, $sformatf("after %0d cycles", waited));
    check($sformatf("cold_no_fail_%0.0f", fref_mhz), !cal_fail, "");
    $display("result cold_start_cycles %0d", waited);
    band_found = band;
    drops = 0;
    for (int k = 0; k < HOLD_CYCLES; k++) begin
      wait_ref(1);
      if (!locked || band != band_found) drops++;
    end
    segment = "";
    check($sformatf("cold_hold_%0.0f", fref_mhz), drops == 0, $sformatf("%0d cycles out of lock", drops));
    check($sformatf("cold_settled_%0.0f", fref_mhz),
          phase_error_ps - null_ps < 5.0 && null_ps - phase_error_ps < 5.0,
          $sformatf("%.1f ps against %.1f ps", phase_error_ps, null_ps));
    check($sformatf("cold_guard_%0.0f", fref_mhz), dut.guard == 3'b000, "");
    $display("result band %0d", band);
    $display("result dac_code %0d", dac_code);
    $display("result icp %0d", icp);
    $display("result vctl_v %.5f", vctl_v);
    $display("result delay_ps %.3f", dut.delay_ps);
    $display("result x %.5f", dut.x);
  endtask

  // WAKE
  // The line moves by shift_ps during standby, the worst start that the wake must absorb.
  task automatic wake(input string name, input real sign);
    int waited, band_before;
    real sum, scale;
    sum = 0.0;
    for (int k = 0; k < 16; k++) begin
      wait_ref(1);
      sum += phase_error_ps;
    end
    held_ps = sum / 16.0;
    band_before = band;
    $fdisplay(trace, "held %s %.3f", name, held_ps);
    scale = delay_scale * (1.0 + sign * shift_ps / dut.delay_ps);
    standby = 1'b1;
    wait_ref(SLEEP_CYCLES / 2);
    delay_scale = scale;
    wait_ref(SLEEP_CYCLES / 2);
    begin_segment(name);
    standby = 1'b0;
    wait_lock(WAKE_CYCLES, waited);
    check($sformatf("%s_relock_%0.0f", name, fref_mhz), locked, $sformatf("after %0d cycles", waited));
    check($sformatf("%s_band_%0.0f", name, fref_mhz), band == band_before, "");
    check($sformatf("%s_no_fail_%0.0f", name, fref_mhz), !cal_fail, "");
    wait_ref(WAKE_CYCLES - waited);
    segment = "";
  endtask

  // DUTY STEP
  // Stage 1's code written to -32 and then to +31 while locked. The logic steps it one code
  // a clk_ctrl cycle, and lock, band and cal_fail must hold. The line must lengthen by the
  // 63 codes' shift of ph4's compared edge, which shows that the codes reach it.
  task automatic duty_step();
    int drops, band_before;
    real before_ps, moved_ps, expected_ps;
    band_before = band;
    drops = 0;
    write_item(I_DUTY1, 8'he0);
    for (int k = 0; k < DUTY_CYCLES; k++) begin
      wait_ref(1);
      if (!locked || band != band_before || cal_fail) drops++;
    end
    before_ps = dut.base_ps;
    write_register(A_DATA, 8'h1f);
    for (int k = 0; k < DUTY_CYCLES; k++) begin
      wait_ref(1);
      if (!locked || band != band_before || cal_fail) drops++;
    end
    moved_ps = dut.base_ps - before_ps;
    expected_ps = 63.0 * param("line_duty_ps");
    check($sformatf("duty_lock_%0.0f", fref_mhz), drops == 0,
          $sformatf("%0d cycles unlocked, in another band or failed", drops));
    check($sformatf("duty_moved_%0.0f", fref_mhz),
          moved_ps - expected_ps <= DUTY_MOVE_TOLERANCE * expected_ps &&
          expected_ps - moved_ps <= DUTY_MOVE_TOLERANCE * expected_ps,
          $sformatf("line lengthened by %.1f ps for 63 codes, %.1f ps expected", moved_ps, expected_ps));
    write_register(A_DATA, 8'h00);
    wait_ref(DUTY_CYCLES);
  endtask

  // CALIBRATION THAT CANNOT SUCCEED
  // A line that cannot reach half a period must end in cal_fail and never lock.
  task automatic cannot_calibrate();
    int waited, lock_seen;
    begin_segment("calfail");
    reset_dut();
    waited = 0;
    lock_seen = 0;
    while (!cal_fail && waited < FAIL_TIMEOUT) begin
      wait_ref(1);
      waited++;
      if (locked) lock_seen++;
    end
    check($sformatf("calfail_flag_%0.0f", fref_mhz), cal_fail, $sformatf("after %0d cycles", waited));
    check($sformatf("calfail_band_%0.0f", fref_mhz), band == 3'd7, $sformatf("band %0d", band));
    for (int k = 0; k < HOLD_CYCLES; k++) begin
      wait_ref(1);
      if (locked) lock_seen++;
    end
    check($sformatf("calfail_no_lock_%0.0f", fref_mhz), lock_seen == 0, "");
    check($sformatf("calfail_held_%0.0f", fref_mhz), cal_fail, "");
  endtask

  // PHASE STEP
  // Band and code are preloaded in standby with boost disabled, then standby is released.
  // With a rate step, the clock moves to step_mhz lead_cycles cycles after the release.
  task automatic phase_step();
    reset_dut();
    wait_ref(64);
    write_item(I_CONTROL, 8'h01);
    write_item(I_PRELOAD_CODE, 8'(preload_code));
    write_item(I_PRELOAD_BAND, 8'h80 | 8'(preload_band));
    standby = 1'b1;
    wait_ref(SLEEP_CYCLES);
    standby = 1'b0;
    @(posedge dut.pfd.released);
    if (lead_cycles > 0) begin
      wait_ref(lead_cycles);
      fref_mhz = step_mhz;
      period_ps = 1e6 / step_mhz;
    end
    begin_segment("step");
    wait_ref(cycles);
    check("step_band", band == preload_band, $sformatf("band %0d", band));
    check("step_no_boost", !boost, "");
    segment = "";
  endtask

  // MAIN
  initial begin
    bit ok;
    segment = "";
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode");
    if (!$value$plusargs("fref=%f", fref_mhz)) $fatal(1, "model_tb: no +fref");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "model_tb: no +trace");
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "model_tb: cannot write %s", trace_path);
    period_ps = 1e6 / fref_mhz;
    null_ps = param("pfd_offset_ps");
    phase_offset_ps = 0.0;
    delay_scale = 1.0;
    comp_offset_mv = 0.0;
    ph4_lost = 1'b0;
    standby = 1'b0;
    addr = 2'd0;
    wdata = 8'd0;
    we = 1'b0;

    if (mode == "cold") begin
      if (!$value$plusargs("shift=%f", shift_ps)) $fatal(1, "model_tb: no +shift");
      if (!$value$plusargs("first=%s", first_wake)) $fatal(1, "model_tb: no +first");
      if (first_wake != "late" && first_wake != "early") $fatal(1, "model_tb: +first=%s", first_wake);
      cold_start(ok);
      // Each wake moves the line by the shift, so the first one leaves the corner's line and
      // the second brings it back. At the slow corner the early wake goes first, because a
      // line slower than the slow corner's does not exist.
      if (ok && first_wake == "late") begin
        wake("wake_late", 1.0);
        wake("wake_early", -1.0);
      end else if (ok) begin
        wake("wake_early", -1.0);
        wake("wake_late", 1.0);
      end
      if (ok) duty_step();
    end else if (mode == "calfail") begin
      if (!$value$plusargs("scale=%f", delay_scale)) $fatal(1, "model_tb: no +scale");
      cannot_calibrate();
    end else if (mode == "step") begin
      if (!$value$plusargs("band=%d", preload_band)) $fatal(1, "model_tb: no +band");
      if (!$value$plusargs("code=%d", preload_code)) $fatal(1, "model_tb: no +code");
      if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_tb: no +cycles");
      if (!$value$plusargs("lead_cycles=%d", lead_cycles)) lead_cycles = 0;
      if (lead_cycles > 0 && !$value$plusargs("step_mhz=%f", step_mhz)) $fatal(1, "model_tb: +lead_cycles without +step_mhz");
      phase_step();
    end else begin
      $fatal(1, "model_tb: unknown mode %s", mode);
    end

    $fclose(trace);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
