Closed DLL loop on transistors, woken at 600 MHz by the control logic from a preloaded code, then stepped to 533 MHz
.include $header
.include $netlist
.include $kit_cells
.include $root/analog/dll_line.sp
.include $root/analog/dll_top.sp

* SUPPLIES
* The IP's supply runs through Vsupply so that its current is measured apart from the bench's drivers.
Vdd vdd_bench 0 {vdd}
Vsupply vdd_bench vdd 0
Vss vss 0 0

* CLOCK
* Differential command clock, 0.4 V single-ended swing about 0.6 V, through 50 ohm with 60 ps
* edges, at 600 MHz through the wake and then at 533 MHz, the step that the model is compared
* on. Each waveform starts at its mean, so the receiver's coupling capacitors start charged as
* they would be under a running clock. The waveform is written by loop_run.py from the duty cycle.
* The sources are B-sources of time rather than PWL sources, because every PWL corner is a
* breakpoint after which ngspice restarts with a tenth of its step, four times a cycle. That
* cost 12% of the run's time points, and the edges move by under 1 ps without it.
Bck_p ck_p_src 0 V = $clock_p
Bck_n ck_n_src 0 V = $clock_n
Rck_p ck_p_src ck_p 50
Rck_n ck_n_src ck_n 50
Cck_p ck_p 0 100f
Cck_n ck_n 0 100f

* CONTROL LOGIC
* The RTL runs in Icarus inside d_cosim. Its inputs are sensed at half the supply and its
* outputs reach the IP through a 1 kohm resistor each, a stand-in for the standard-cell
* drivers of the synthesised logic. The output nodes follow the wrapper's ports in order, each
* port most significant bit first.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p
.model logic d_cosim simulation="ivlng" sim_args=["$logic"] delay=50p
Asense [clk_ctrl comp guard2 guard1 guard0] [d_clk d_comp d_g2 d_g1 d_g0] logic_in
Alogic [d_clk d_comp d_g2 d_g1 d_g0]
+ [d_band2 d_band1 d_band0 d_icp2 d_icp1 d_icp0 d_boost
+ d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_dac_en d_preset d_cp_en d_bias_en
+ d_pi6 d_pi5 d_pi4 d_pi3 d_pi2 d_pi1 d_pi0 d_locked d_cal_fail
+ d_duty1_5 d_duty1_4 d_duty1_3 d_duty1_2 d_duty1_1 d_duty1_0 d_duty2_5 d_duty2_4 d_duty2_3 d_duty2_2 d_duty2_1 d_duty2_0
+ d_duty3_5 d_duty3_4 d_duty3_3 d_duty3_2 d_duty3_1 d_duty3_0 d_duty4_5 d_duty4_4 d_duty4_3 d_duty4_2 d_duty4_1 d_duty4_0
+ d_det_s4 d_det_s3 d_det_s2 d_det_s1 d_det_x4 d_det_x3 d_det_x2 d_det_x1] logic
Adrive [d_band2 d_band1 d_band0 d_icp2 d_icp1 d_icp0 d_boost
+ d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_dac_en d_preset d_cp_en d_bias_en
+ d_pi6 d_pi5 d_pi4 d_pi3 d_pi2 d_pi1 d_pi0 d_locked d_cal_fail
+ d_duty1_5 d_duty1_4 d_duty1_3 d_duty1_2 d_duty1_1 d_duty1_0 d_duty2_5 d_duty2_4 d_duty2_3 d_duty2_2 d_duty2_1 d_duty2_0
+ d_duty3_5 d_duty3_4 d_duty3_3 d_duty3_2 d_duty3_1 d_duty3_0 d_duty4_5 d_duty4_4 d_duty4_3 d_duty4_2 d_duty4_1 d_duty4_0
+ d_det_s4 d_det_s3 d_det_s2 d_det_s1 d_det_x4 d_det_x3 d_det_x2 d_det_x1]
+ [band2_src band1_src band0_src icp2_src icp1_src icp0_src boost_src
+ dac5_src dac4_src dac3_src dac2_src dac1_src dac0_src dac_en_src preset_src cp_en_src bias_en_src
+ pi6_src pi5_src pi4_src pi3_src pi2_src pi1_src pi0_src locked cal_fail
+ duty1_5_src duty1_4_src duty1_3_src duty1_2_src duty1_1_src duty1_0_src duty2_5_src duty2_4_src
+ duty2_3_src duty2_2_src duty2_1_src duty2_0_src duty3_5_src duty3_4_src duty3_3_src duty3_2_src
+ duty3_1_src duty3_0_src duty4_5_src duty4_4_src duty4_3_src duty4_2_src duty4_1_src duty4_0_src
+ det_s4_src det_s3_src det_s2_src det_s1_src det_x4_src det_x3_src det_x2_src det_x1_src] logic_out
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k
Ricp0 icp0_src icp0 1k
Ricp1 icp1_src icp1 1k
Ricp2 icp2_src icp2 1k
Rboost boost_src boost 1k
Rdac0 dac0_src dac0 1k
Rdac1 dac1_src dac1 1k
Rdac2 dac2_src dac2 1k
Rdac3 dac3_src dac3 1k
Rdac4 dac4_src dac4 1k
Rdac5 dac5_src dac5 1k
Rdac_en dac_en_src dac_en 1k
Rpreset preset_src preset 1k
Rcp_en cp_en_src cp_en 1k
Rbias_en bias_en_src bias_en 1k
Rpi0 pi0_src pi0 1k
Rpi1 pi1_src pi1 1k
Rpi2 pi2_src pi2 1k
Rpi3 pi3_src pi3 1k
Rpi4 pi4_src pi4 1k
Rpi5 pi5_src pi5 1k
Rpi6 pi6_src pi6 1k
Rlocked locked 0 1meg
Rcal_fail cal_fail 0 1meg
Rduty1_5 duty1_5_src duty1_5 1k
Rduty1_4 duty1_4_src duty1_4 1k
Rduty1_3 duty1_3_src duty1_3 1k
Rduty1_2 duty1_2_src duty1_2 1k
Rduty1_1 duty1_1_src duty1_1 1k
Rduty1_0 duty1_0_src duty1_0 1k
Rduty2_5 duty2_5_src duty2_5 1k
Rduty2_4 duty2_4_src duty2_4 1k
Rduty2_3 duty2_3_src duty2_3 1k
Rduty2_2 duty2_2_src duty2_2 1k
Rduty2_1 duty2_1_src duty2_1 1k
Rduty2_0 duty2_0_src duty2_0 1k
Rduty3_5 duty3_5_src duty3_5 1k
Rduty3_4 duty3_4_src duty3_4 1k
Rduty3_3 duty3_3_src duty3_3 1k
Rduty3_2 duty3_2_src duty3_2 1k
Rduty3_1 duty3_1_src duty3_1 1k
Rduty3_0 duty3_0_src duty3_0 1k
Rduty4_5 duty4_5_src duty4_5 1k
Rduty4_4 duty4_4_src duty4_4 1k
Rduty4_3 duty4_3_src duty4_3 1k
Rduty4_2 duty4_2_src duty4_2 1k
Rduty4_1 duty4_1_src duty4_1 1k
Rduty4_0 duty4_0_src duty4_0 1k
Rdet_s4 det_s4_src det_s4 1k
Rdet_s3 det_s3_src det_s3 1k
Rdet_s2 det_s2_src det_s2 1k
Rdet_s1 det_s1_src det_s1 1k
Rdet_x4 det_x4_src det_x4 1k
Rdet_x3 det_x3_src det_x3 1k
Rdet_x2 det_x2_src det_x2 1k
Rdet_x1 det_x1_src det_x1 1k

* DLL
Xdll ck_p ck_n bias_en band0 band1 band2 icp0 icp1 icp2 boost cp_en
+ dac0 dac1 dac2 dac3 dac4 dac5 dac_en preset pi0 pi1 pi2 pi3 pi4 pi5 pi6
+ duty1_0 duty1_1 duty1_2 duty1_3 duty1_4 duty1_5 duty2_0 duty2_1 duty2_2 duty2_3 duty2_4 duty2_5
+ duty3_0 duty3_1 duty3_2 duty3_3 duty3_4 duty3_5 duty4_0 duty4_1 duty4_2 duty4_3 duty4_4 duty4_5
+ det_s1 det_s2 det_s3 det_s4 det_x1 det_x2 det_x3 det_x4
+ comp guard0 guard1 guard2 clk_ctrl dqs_clk vdd vss dll_top

* OUTPUT LOADS
* The logic's inputs and clock tree, and the strobe's first buffer, on the bench's supply so
* that their current stays out of the IP's power. Kit cells list their output pin first.
Xcomp_load comp_q comp vdd_bench vss sg13g2_inv_1
Xg0_load g0_q guard0 vdd_bench vss sg13g2_inv_1
Xg1_load g1_q guard1 vdd_bench vss sg13g2_inv_1
Xg2_load g2_q guard2 vdd_bench vss sg13g2_inv_1
Xclk_load clk_q clk_ctrl vdd_bench vss sg13g2_buf_4
Cclk_load clk_ctrl 0 20f
Xdqs_load dqs_q dqs_clk vdd_bench vss sg13g2_buf_4
Cdqs_load dqs_clk 0 30f

.control
set num_threads=1
* The logic's bridges make ngspice cut trtol to 1 for the whole circuit, which took most of
* the run's time in rejected steps. The usual 7 is restored, with a finer step cap to keep
* the lock point.
set xtrtol=7
save xdll.line_p xdll.line_n xdll.ph4_p xdll.ph4_n xdll.ref guard0 guard1 guard2 vdd vsupply#branch cp_en bias_en preset boost xdll.vctl
* Static currents of every device on the IP's supply, summed by block after the run, so that
* no source sits inside the IP.
$power_saves
tran $step $stop
rusage all
set wr_singlescale
set wr_vecnames
let line_in = v(xdll.line_p) - v(xdll.line_n)
let ph4 = v(xdll.ph4_p) - v(xdll.ph4_n)
let ref = v(xdll.ref)
let guard0 = v(guard0)
let guard1 = v(guard1)
let guard2 = v(guard2)
let supply = v(vdd)
let isupply = i(vsupply)
let cp_en = v(cp_en)
let bias_en = v(bias_en)
let preset = v(preset)
let boost = v(boost)
let vctl = v(xdll.vctl)
$power_lets
wrdata loop.txt line_in ph4 ref guard0 guard1 guard2 supply isupply cp_en bias_en preset boost vctl $power_columns
.endc
.end
