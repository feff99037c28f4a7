.subckt dll_line in_p in_n ifast islow vtail band0 band1 band2 ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n vdd vss

* STAGES
xstage1 in_p in_n ifast islow vtail band0 band1 band2 ph1_p ph1_n vdd vss dll_stage
xstage2 ph1_p ph1_n ifast islow vtail band0 band1 band2 ph2_p ph2_n vdd vss dll_stage
xstage3 ph2_p ph2_n ifast islow vtail band0 band1 band2 ph3_p ph3_n vdd vss dll_stage
xstage4 ph3_p ph3_n ifast islow vtail band0 band1 band2 ph4_p ph4_n vdd vss dll_stage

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
