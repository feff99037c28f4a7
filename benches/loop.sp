Closed DLL loop on transistors at 533 MHz from held codes with a phase error
.include analog/dll_line.sp
.include analog/dll_top.sp

.param fref=533.333e6 period={1/fref} edge=60p
.param release=4n
.param band=2 icp=0 dac_code=28

* SUPPLIES
* The IP's supply runs through Vsupply so that its current is measured apart from the bench's drivers.
Vdd vdd_bench 0 {vdd}
Vsupply vdd_bench vdd 0
Vss vss 0 0

* CLOCK
* Differential command clock, 0.4 V single-ended swing about 0.6 V, through 50 ohm. Each
* waveform starts at its mean, so the receiver's coupling capacitors start charged as
* they would be under a running clock.
.param h={edge/2}
Vck_p ck_p_src 0 pwl(0 0.6 {h} 0.8 {period/2-h} 0.8 {period/2+h} 0.4 {period-h} 0.4 {period} 0.6) r=0
Vck_n ck_n_src 0 pwl(0 0.6 {h} 0.4 {period/2-h} 0.4 {period/2+h} 0.8 {period-h} 0.8 {period} 0.6) r=0
Rck_p ck_p_src ck_p 50
Rck_n ck_n_src ck_n 50
Cck_p ck_p 0 100f
Cck_n ck_n 0 100f

* HELD CODES
* The logic is not there yet, so the bench holds band, pump and DAC codes as CMOS levels through 1 kohm.
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)}
.param i0={icp-2*floor(icp/2)} i1={floor(icp/2)-2*floor(icp/4)} i2={floor(icp/4)}
.param c0={dac_code-2*floor(dac_code/2)} c1={floor(dac_code/2)-2*floor(dac_code/4)}
.param c2={floor(dac_code/4)-2*floor(dac_code/8)} c3={floor(dac_code/8)-2*floor(dac_code/16)}
.param c4={floor(dac_code/16)-2*floor(dac_code/32)} c5={floor(dac_code/32)}
Vband0 band0_src 0 {b0*vdd}
Vband1 band1_src 0 {b1*vdd}
Vband2 band2_src 0 {b2*vdd}
Vicp0 icp0_src 0 {i0*vdd}
Vicp1 icp1_src 0 {i1*vdd}
Vicp2 icp2_src 0 {i2*vdd}
Vdac0 dac0_src 0 {c0*vdd}
Vdac1 dac1_src 0 {c1*vdd}
Vdac2 dac2_src 0 {c2*vdd}
Vdac3 dac3_src 0 {c3*vdd}
Vdac4 dac4_src 0 {c4*vdd}
Vdac5 dac5_src 0 {c5*vdd}
Rband0 band0_src band0 1k
Rband1 band1_src band1 1k
Rband2 band2_src band2 1k
Ricp0 icp0_src icp0 1k
Ricp1 icp1_src icp1 1k
Ricp2 icp2_src icp2 1k
Rdac0 dac0_src dac0 1k
Rdac1 dac1_src dac1 1k
Rdac2 dac2_src dac2 1k
Rdac3 dac3_src dac3 1k
Rdac4 dac4_src dac4 1k
Rdac5 dac5_src dac5 1k
Vpi pi_src 0 0
Rpi0 pi_src pi0 1k
Rpi1 pi_src pi1 1k
Rpi2 pi_src pi2 1k
Rpi3 pi_src pi3 1k
Rpi4 pi_src pi4 1k
Rpi5 pi_src pi5 1k
Rpi6 pi_src pi6 1k
Vboost boost_src 0 0
Rboost boost_src boost 1k

* SEQUENCE
* The run starts in the operating point with the bias on and the follower presetting vctl, as after
* a settled wake. Then preset falls and the pump is enabled.
Ven en_src 0 {vdd}
Ren en_src bias_en 1k
Rdac_en en_src dac_en 1k
Vpreset preset_src 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
Rpreset preset_src preset 1k
Vcp_en cp_en_src 0 pwl(0 0 {release+500p} 0 {release+600p} {vdd})
Rcp_en cp_en_src cp_en 1k

* DLL
Xdll ck_p ck_n bias_en band0 band1 band2 icp0 icp1 icp2 boost cp_en
+ dac0 dac1 dac2 dac3 dac4 dac5 dac_en preset pi0 pi1 pi2 pi3 pi4 pi5 pi6
+ comp guard0 guard1 guard2 clk_ctrl dqs_clk vdd vss dll_top

* OUTPUT LOADS
Xcomp_load comp comp_q vdd vss sg13g2_inv_1
Xg0_load guard0 g0_q vdd vss sg13g2_inv_1
Xg1_load guard1 g1_q vdd vss sg13g2_inv_1
Xg2_load guard2 g2_q vdd vss sg13g2_inv_1
Xclk_load clk_ctrl clk_q vdd vss sg13g2_buf_4
Cclk_load clk_ctrl 0 20f
Xdqs_load dqs_clk dqs_q vdd vss sg13g2_buf_4
Cdqs_load dqs_clk 0 30f

.control
set num_threads=1
tran 10p 180n
rusage time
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
let vctl = v(xdll.vctl)
wrdata loop.txt line_in ph4 ref guard0 guard1 guard2 supply isupply
wrdata loop_vctl.txt vctl
.endc
.end
