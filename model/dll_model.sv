// Real-number model of the DLL around the control logic.
`timescale 1ps/1fs
module dll_model (
  input  real        fref_mhz,
  input  real        phase_offset_ps,
  input  real        delay_scale,
  input  real        comp_offset_mv,
  input  logic       ph4_lost,
  input  logic       rst_n,
  input  logic       standby,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       clk_ctrl,
  output logic [2:0] band,
  output logic [5:0] dac_code,
  output logic [2:0] icp,
  output logic       boost,
  output logic       locked,
  output logic       cal_fail,
  output real        phase_error_ps,
  output real        vctl_v
);

  logic       ref_clk;
  real        period_ps, duty_error_ps;
  logic       bias_en, dac_en, preset, cp_en;
  logic [6:0] pi_code;
  logic [5:0] duty_code1, duty_code2, duty_code3, duty_code4;
  logic [3:0] det_straight_n, det_cross_n;
  logic       comp;
  logic [2:0] guard;
  real        x, delay_ps, base_ps, lead1_ps, lead2_ps, lead3_ps, net_up_ps, dac_v, drive_v, drive_tau_ps;
  logic       bias_ready, pulse, drive;

  // LOGIC
  dll_logic logic_core (
    .clk(clk_ctrl), .rst_n(rst_n), .standby(standby),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .comp(comp), .guard(guard),
    .band(band), .icp(icp), .boost(boost), .dac_code(dac_code),
    .dac_en(dac_en), .preset(preset), .cp_en(cp_en), .bias_en(bias_en),
    .pi_code(pi_code), .locked(locked), .cal_fail(cal_fail),
    .duty_code1(duty_code1), .duty_code2(duty_code2), .duty_code3(duty_code3),
    .duty_code4(duty_code4), .det_straight_n(det_straight_n), .det_cross_n(det_cross_n)
  );

  // RECEIVER AND DIVIDER
  dll_model_rx rx (
    .fref_mhz(fref_mhz), .en(bias_en), .ref_clk(ref_clk), .period_ps(period_ps),
    .duty_error_ps(duty_error_ps)
  );
  dll_model_div4 div (.ref_clk(ref_clk), .en(bias_en), .clk_ctrl(clk_ctrl));

  // BIAS AND LINE
  dll_model_bias bias (.en(bias_en), .vctl_v(vctl_v), .x(x), .ready(bias_ready));
  // The slow gates' swing at an edge follows the half period before that edge, so the line
  // takes the period from the last low phase of the reference, not from fref.
  real fall_ps = -1.0;
  real edge_period_ps;
  always @(negedge ref_clk) fall_ps = $realtime;
  always @(posedge ref_clk) if (fall_ps >= 0.0) edge_period_ps = 2.0 * ($realtime - fall_ps);
  always @(period_ps) if (fall_ps < 0.0) edge_period_ps = period_ps;

  dll_model_line line (
    .band(band), .x(x), .period_ps(edge_period_ps), .delay_scale(delay_scale),
    .duty_code1(duty_code1), .duty_code2(duty_code2), .duty_code3(duty_code3),
    .duty_code4(duty_code4), .base_ps(base_ps), .lead1_ps(lead1_ps), .lead2_ps(lead2_ps),
    .lead3_ps(lead3_ps), .delay_ps(delay_ps)
  );

  // PHASE DETECTOR, GUARD AND PUMP
  dll_model_pfd pfd (
    .ref_clk(ref_clk), .en(cp_en && bias_ready), .ph4_present(!ph4_lost && bias_ready),
    .delay_ps(delay_ps), .period_ps(period_ps), .phase_offset_ps(phase_offset_ps),
    .duty_error_ps(duty_error_ps),
    .phase_error_ps(phase_error_ps), .net_up_ps(net_up_ps), .pulse(pulse)
  );
  dll_model_guard guard_samplers (
    .ref_clk(ref_clk), .base_ps(base_ps), .lead1_ps(lead1_ps), .lead2_ps(lead2_ps),
    .lead3_ps(lead3_ps), .period_ps(period_ps), .active(!ph4_lost && bias_ready), .guard(guard)
  );
  dll_model_cp cp (
    .en(bias_ready), .pulse(pulse), .net_up_ps(net_up_ps), .icp(icp), .boost(boost),
    .drive(drive), .drive_v(drive_v), .drive_tau_ps(drive_tau_ps), .standby(!bias_en),
    .vctl_v(vctl_v)
  );

  // PRESET AND READ-BACK
  dll_model_dac dac (
    .code(dac_code), .en(dac_en), .preset(preset),
    .dac_v(dac_v), .drive(drive), .drive_v(drive_v), .drive_tau_ps(drive_tau_ps)
  );
  dll_model_comp comparator (
    .clk(clk_ctrl), .en(dac_en && bias_ready), .dac_v(dac_v), .vctl_v(vctl_v),
    .extra_offset_mv(comp_offset_mv), .comp(comp)
  );
endmodule
