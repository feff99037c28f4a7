// Charge pump and loop capacitor: vctl steps by the pump gain times the net UP width.
`timescale 1ps/1fs
module dll_model_cp (
  input  logic       en,                       // bias awake
  input  logic       pulse,
  input  real        net_up_ps,
  input  logic [2:0] icp,
  input  logic       boost,
  input  logic       drive,                    // follower holds vctl
  input  real        drive_v,
  input  real        drive_tau_ps,
  input  logic       standby,                  // bias_en low
  output real        vctl_v
);
  import dll_model_pkg::*;

  localparam real STEP_PS = 50.0;
  real gain_v_per_ps [0:7];                    // vctl step a ps of net UP, per icp code
  real boost_ratio;
  real vctl_min, vctl_max;
  real standby_v;

  initial begin
    for (int c = 0; c < 8; c++)
      gain_v_per_ps[c] = 1e-3 * param_at("cp_gain_mv_per_ps", c);
    boost_ratio = param("cp_boost_ratio");
    vctl_min = param("cp_vctl_min");
    vctl_max = param("cp_vctl_max");
    standby_v = param("standby_vctl_v");
    vctl_v = standby_v;
  end

  // PUMP
  always @(pulse) begin
    if (en && !drive && !standby) begin
      vctl_v = vctl_v + gain_v_per_ps[icp] * (boost ? boost_ratio : 1.0) * net_up_ps;
      if (vctl_v < vctl_min) vctl_v = vctl_min;
      if (vctl_v > vctl_max) vctl_v = vctl_max;
    end
  end

  // FOLLOWER AND STANDBY LEAK
  always begin
    #(STEP_PS);
    if (standby) vctl_v = standby_v;
    else if (drive) vctl_v = vctl_v + (drive_v - vctl_v) * (1.0 - $exp(-STEP_PS / drive_tau_ps));
  end
endmodule
