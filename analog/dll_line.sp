.subckt dll_line in_p in_n ifast islow vtail band0 band1 band2 ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n
+ duty1_0 duty1_1 duty1_2 duty1_3 duty1_4 duty1_5 duty2_0 duty2_1 duty2_2 duty2_3 duty2_4 duty2_5
+ duty3_0 duty3_1 duty3_2 duty3_3 duty3_4 duty3_5 duty4_0 duty4_1 duty4_2 duty4_3 duty4_4 duty4_5
+ det_s1 det_s2 det_s3 det_s4 det_x1 det_x2 det_x3 det_x4 det_p det_n vdd vss

* STAGES
xstage1 in_p in_n ifast islow vtail band0 band1 band2 ph1_p ph1_n vdd vss dll_stage
xstage2 ph1_p ph1_n ifast islow vtail band0 band1 band2 ph2_p ph2_n vdd vss dll_stage
xstage3 ph2_p ph2_n ifast islow vtail band0 band1 band2 ph3_p ph3_n vdd vss dll_stage
xstage4 ph3_p ph3_n ifast islow vtail band0 band1 band2 ph4_p ph4_n vdd vss dll_stage

* DUTY CODES
xduty1 duty1_0 duty1_1 duty1_2 duty1_3 duty1_4 duty1_5 vtail ph1_p ph1_n vdd vss dll_duty_dac
xduty2 duty2_0 duty2_1 duty2_2 duty2_3 duty2_4 duty2_5 vtail ph2_p ph2_n vdd vss dll_duty_dac
xduty3 duty3_0 duty3_1 duty3_2 duty3_3 duty3_4 duty3_5 vtail ph3_p ph3_n vdd vss dll_duty_dac
xduty4 duty4_0 duty4_1 duty4_2 duty4_3 duty4_4 duty4_5 vtail ph4_p ph4_n vdd vss dll_duty_dac

* DETECTOR SWITCHES
* Gates low connect a stage to the detector wires, det_sK straight and det_xK crossed. The
* smallest useful PMOS keeps the junction on each stage output near 0.5 fF; the detector
* averages over many periods, so a few kOhm in series with the wires costs it nothing.
XSS1P ph1_p det_s1 det_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ straight
XSS1N ph1_n det_s1 det_n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ straight
XSX1P ph1_p det_x1 det_n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ crossed
XSX1N ph1_n det_x1 det_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ crossed
XSS2P ph2_p det_s2 det_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ straight
XSS2N ph2_n det_s2 det_n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ straight
XSX2P ph2_p det_x2 det_n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ crossed
XSX2N ph2_n det_x2 det_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ crossed
XSS3P ph3_p det_s3 det_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ straight
XSS3N ph3_n det_s3 det_n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ straight
XSX3P ph3_p det_x3 det_n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ crossed
XSX3N ph3_n det_x3 det_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ crossed
XSS4P ph4_p det_s4 det_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ straight
XSS4N ph4_n det_s4 det_n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ straight
XSX4P ph4_p det_x4 det_n vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ crossed
XSX4N ph4_n det_x4 det_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ crossed

* LINE INPUT DUMMIES
* The reference stage has no duty code and no detector switch, but the PFD compares its output
* with ph4. in_p and in_n therefore carry a DAC at zero correction, which also drops their common
* mode as it drops every phase's, and two switch junctions held off.
xduty0 vss vss vss vss vss vss vtail in_p in_n vdd vss dll_duty_dac
XSD0P in_p vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XSS1P, off
XSD0N in_n vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XSS1N, off
XSE0P in_p vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XSX1P, off
XSE0N in_n vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XSX1N, off

* PH4 DUMMY STAGE INPUT
* ph1 to ph3 each drive a following stage and ph4 does not. A scaled copy of the
* fast gate input (same pair, a quarter of the current on four times the load)
* gives ph4 the same gate and Miller load at a quarter of the power.
XMDP dum_n ph4_p dum_tail vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ same as the stage input pair
XMDN dum_p ph4_n dum_tail vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ same as the stage input pair
XMDT dum_tail vtail vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ 2 unit mirror fingers, 50 uA
XRDP vdd dum_p vss rppd w=1u l=29.5u b=0 $ 8 kOhm, same 0.4 V swing and Miller gain as the stage input
XRDN vdd dum_n vss rppd w=1u l=29.5u b=0 $ 8 kOhm, same 0.4 V swing and Miller gain as the stage input

* WIRE LOAD
* 0.18 fF/um of Metal2 and Metal3 on the U-folded floor plan in doc/blocks.rst. Every phase
* carries 125 um: a 30 um hop to its next stage (ph4 to the PFD's converter), 80 um to the
* interpolator and a 15 um branch to the guard's row (ph4 ends at the dummy input there).
XCW1P ph1_p vss cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um
XCW1N ph1_n vss cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um
XCW2P ph2_p vss cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um
XCW2N ph2_n vss cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um
XCW3P ph3_p vss cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um
XCW3N ph3_n vss cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um
XCW4P ph4_p vss cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um
XCW4N ph4_n vss cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um

.ends dll_line
