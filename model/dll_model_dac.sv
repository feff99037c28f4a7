// DAC ladder taps and the preset follower.
`timescale 1ps/1fs
module dll_model_dac (
  input  logic [5:0] code,
  input  logic       en,
  input  logic       preset,
  output real        dac_v,
  output logic       drive,
  output real        drive_v,
  output real        drive_tau_ps
);
  import dll_model_pkg::*;

  real  tap0_v, lsb_v, follower_offset_v;
  real  start_ps;
  logic started;

  initial begin
    tap0_v = param("dac_tap0_v");
    lsb_v = 1e-3 * param("dac_lsb_mv");
    follower_offset_v = 1e-3 * param("dac_follower_offset_mv");
    drive_tau_ps = 1e3 * param("dac_tau_ns");
    start_ps = 1e3 * param("dac_start_ns");
    started = 1'b0;
  end

  // WAKE
  // The follower starts once its own bias and the window ends have come up
  always @(en) begin
    if (!en) started = 1'b0;
    else begin
      #(start_ps);
      if (en) started = 1'b1;
    end
  end

  always_comb begin
    dac_v = tap0_v + code * lsb_v;
    drive_v = dac_v + follower_offset_v;
    drive = started && preset;
  end
endmodule
