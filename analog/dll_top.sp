.subckt dll_top ck_p ck_n bias_en band0 band1 band2 icp0 icp1 icp2 boost cp_en
+ dac0 dac1 dac2 dac3 dac4 dac5 dac_en preset pi0 pi1 pi2 pi3 pi4 pi5 pi6
+ duty1_0 duty1_1 duty1_2 duty1_3 duty1_4 duty1_5 duty2_0 duty2_1 duty2_2 duty2_3 duty2_4 duty2_5
+ duty3_0 duty3_1 duty3_2 duty3_3 duty3_4 duty3_5 duty4_0 duty4_1 duty4_2 duty4_3 duty4_4 duty4_5
+ det_s1 det_s2 det_s3 det_s4 det_x1 det_x2 det_x3 det_x4
+ comp guard0 guard1 guard2 clk_ctrl dqs_clk vdd vss

* RECEIVER AND LINE
* The receiver's duty loop senses line_p and line_n, so it corrects the reference stage too
* and that stage has no duty loop of its own.
Xrx ck_p ck_n bias_en vtail line_p line_n rx_p rx_n ref vdd vss dll_rx

* REFERENCE STAGE
* A stage like the line's own sits between the receiver and the line, so that the PFD's
* reference converter sees a stage's edge, as the ph4 converter does. The twin converters
* fed from the receiver's fast edges (about 6 V/ns against 1.4 V/ns at ph4) put the lock
* point about 60 ps early at typical, because a converter's delay grows as its input slows.
Xstage0 rx_p rx_n ifast islow vtail band0 band1 band2 line_p line_n vdd vss dll_stage
* line_p and line_n carry no interpolator, where every phase carries two of its input gates.
* They carry the guard's converter instead, so the dummy is one converter input short.
XMLP vss line_p vss vss sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.19p as=2.38p pd=7.76u ps=15.52u $ two interpolator input gates less one converter input
XMLN vss line_n vss vss sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.19p as=2.38p pd=7.76u ps=15.52u $ twin of XMLP
Xline line_p line_n ifast islow vtail band0 band1 band2
+ ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n
+ duty1_0 duty1_1 duty1_2 duty1_3 duty1_4 duty1_5 duty2_0 duty2_1 duty2_2 duty2_3 duty2_4 duty2_5
+ duty3_0 duty3_1 duty3_2 duty3_3 duty3_4 duty3_5 duty4_0 duty4_1 duty4_2 duty4_3 duty4_4 duty4_5
+ det_s1 det_s2 det_s3 det_s4 det_x1 det_x2 det_x3 det_x4 det_p det_n vdd vss dll_line

* BIAS
Xbias bias_en vctl ifast islow vmid vtail vcp vlo vhi vdd vss dll_bias

* PHASE DETECTOR, GUARD AND PUMP
* The PFD takes its reference from the line's own input pair.
Xpfd line_p line_n ph4_p ph4_n cp_en vtail up dn vdd vss dll_pfd
* The guard samples on the line input's own rising edge, because the reference stage
* delays the line by an eighth of a period against the receiver's ref.
Xrefline line_p line_n vtail ref_line vdd vss dll_c2c
Xguard ref_line ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n vtail guard0 guard1 guard2 vdd vss dll_guard
* The pump amplifier runs with the bias, so the dummy branch already sits at vctl
* when the PFD is released. No charge moves while the PFD is held in reset.
Xcp up dn bias_en icp0 icp1 icp2 boost vcp vctl vdd vss dll_cp

* PRESET AND READ-BACK
Xdac dac0 dac1 dac2 dac3 dac4 dac5 dac_en preset vlo vhi dac vctl vdd vss dll_dac
Xcomp clk_ctrl dac_en preset dac vctl comp vdd vss dll_comp

* CONTROL CLOCK
Xdiv ref bias_en clk_ctrl vdd vss dll_div4

* STROBE INTERPOLATOR
Xpi ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n pi0 pi1 pi2 pi3 pi4 pi5 pi6
+ bias_en vtail dqs_clk vdd vss dll_pi

* WIRE LOADS
* 0.18 fF/um of Metal2 and Metal3 on the U-folded floor plan in doc/blocks.rst.
XCw_line_p line_p vss cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um: 30 um to the first stage, 30 um to the PFD's converter, 65 um to the guard's converter, as ph4
XCw_line_n line_n vss cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um, twin of line_p
XCw_rx_p rx_p vss cap_cmim w=2.14u l=2.14u $ 7.2 fF, 40 um, receiver to the reference stage
XCw_rx_n rx_n vss cap_cmim w=2.14u l=2.14u $ 7.2 fF, 40 um, receiver to the reference stage
XCw_ref ref vss cap_cmim w=2.14u l=2.14u $ 7.2 fF, 40 um, receiver to the divider
XCw_ref_line ref_line vss cap_cmim w=1.5u l=1.5u $ 3.6 fF, 20 um, within the guard's row
XCw_up up vss cap_cmim w=1.85u l=1.85u $ 5.4 fF, 30 um, PFD to pump
XCw_dn dn vss cap_cmim w=1.85u l=1.85u $ 5.4 fF, 30 um, PFD to pump
XCw_vctl vctl vss cap_cmim w=3.9u l=3.9u $ 23.4 fF, 130 um, pump to bias, DAC and comparator
XCw_clk clk_ctrl vss cap_cmim w=3.9u l=3.9u $ 23.4 fF, 130 um, divider to the logic's clock tree
XCw_dac dac vss cap_cmim w=1.5u l=1.5u $ 3.6 fF, 20 um, DAC tree to the comparator beside it
* The duty detector will sit beside the PFD, and its two wires pass every stage's switches
* around the U. Nothing else is connected to them yet.
XCw_det_p det_p vss cap_cmim w=4.32u l=4.32u $ 28.8 fF, 160 um, PFD corner past stages 4, 3, 2 and 1
XCw_det_n det_n vss cap_cmim w=4.32u l=4.32u $ 28.8 fF, 160 um, twin of det_p
.ends
