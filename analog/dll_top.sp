.subckt dll_top ck_p ck_n bias_en band0 band1 band2 icp0 icp1 icp2 boost cp_en
+ dac0 dac1 dac2 dac3 dac4 dac5 dac_en preset pi0 pi1 pi2 pi3 pi4 pi5 pi6
+ comp guard0 guard1 guard2 clk_ctrl dqs_clk vdd vss

* RECEIVER AND LINE
Xrx ck_p ck_n bias_en vtail line_p line_n ref ref_n vdd vss dll_rx
Xline line_p line_n ifast islow vtail band0 band1 band2
+ ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n vdd vss dll_line

* BIAS
Xbias bias_en vctl ifast islow vmid vtail vcp vlo vhi vdd vss dll_bias

* PHASE DETECTOR, GUARD AND PUMP
Xpfd ref_n ph4_p ph4_n cp_en vtail up dn vdd vss dll_pfd
Xguard ref ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n vtail guard0 guard1 guard2 vdd vss dll_guard
* The pump amplifier runs with the bias, so the dummy branch already sits at vctl
* when the PFD is released. No charge moves while the PFD is held in reset.
Xcp up dn bias_en icp0 icp1 icp2 boost vcp vctl vdd vss dll_cp

* PRESET AND READ-BACK
Xdac dac0 dac1 dac2 dac3 dac4 dac5 dac_en preset vlo vhi dac vctl vdd vss dll_dac
Xcomp clk_ctrl dac_en dac vctl comp vdd vss dll_comp

* CONTROL CLOCK
Xdiv ref bias_en clk_ctrl vdd vss dll_div4

* STROBE INTERPOLATOR
Xpi ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n pi0 pi1 pi2 pi3 pi4 pi5 pi6
+ bias_en vtail dqs_clk vdd vss dll_pi

* WIRE LOADS
* Estimated for a block about 150 um across, until the parent is drawn.
XCw_vctl vctl vss cap_cmim w=4u l=4u $ 24 fF, vctl across the block
XCw_ref ref vss cap_cmim w=3u l=3u $ 14 fF, ref to guard and divider
* The receiver's reference converters sit beside the PFD, because every femtofarad on
* ref_n that the PFD's own ph4 node does not carry moves the lock point by about 4 ps.
XCw_ref_n ref_n vss cap_cmim w=1.2u l=1.2u $ 2 fF, short ref_n route into the PFD
XCw_line_p line_p vss cap_cmim w=2u l=2u $ 6 fF, receiver to first stage
XCw_line_n line_n vss cap_cmim w=2u l=2u $ 6 fF, receiver to first stage
XCw_up up vss cap_cmim w=2u l=2u $ 6 fF, PFD to pump
XCw_dn dn vss cap_cmim w=2u l=2u $ 6 fF, PFD to pump
XCw_clk clk_ctrl vss cap_cmim w=4u l=4u $ 24 fF, divider to the logic's clock tree
.ends
