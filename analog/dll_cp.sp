.subckt dll_cp up dn en icp0 icp1 icp2 boost vcp vctl vdd vss

* LOOP CAPACITOR
XCL vctl vss cap_cmim w=36.5u l=36.5u $ 2 pF loop capacitor, sets the per-cycle gain with Icp

* PUMP BIAS
XRF vcp vcpf vss rppd w=0.5u l=20u b=0 $ about 10 kohm, isolates the shared vcp net from group switching kicks
XCF vcpf vss cap_cmim w=20u l=20u $ 0.6 pF, with XRF filters the reference gate voltage
XMBS nbias vcpf nbe vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit device, 10 uA reference for the amplifier tails
XMBE nbe en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide enough to drop under 10 mV, cuts the reference when en is low
XMBD nbias nbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ diode for the amplifier tails, long for mirror accuracy
XMBU nbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, holds the tails off when en is low
XMPS vbp vcpf npe vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit device, 10 uA into the source diode
XMPE npe en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide enough to drop under 10 mV, cuts the diode current when en is low
XMPD vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ one source unit as a diode, so every source unit carries about 10 uA
XCB vbp vdd cap_cmim w=18u l=18u $ 0.5 pF to vdd, holds the source gates through group switching
XVBU vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, holds the sources off when en is low

* ENABLE DECODE
XIE1 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIE2 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static logic, small
XNC0P1 c0_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNC0P2 c0_b icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNC0N1 c0_b en xc0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNC0N2 xc0 icp0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIC0P c0 c0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIC0N c0 c0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static logic, small
XNC1P1 c1_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNC1P2 c1_b icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNC1N1 c1_b en xc1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNC1N2 xc1 icp1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIC1P c1 c1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIC1N c1 c1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static logic, small
XNC2P1 c2_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNC2P2 c2_b icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNC2N1 c2_b en xc2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNC2N2 xc2 icp2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIC2P c2 c2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIC2N c2 c2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static logic, small
XNBP1 b_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNBP2 b_b boost vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNBN1 b_b en xb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNBN2 xb boost vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIBP b b_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIBN b b_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static logic, small
XNB0P1 b0_b b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNB0P2 b0_b icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNB0N1 b0_b b xb0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNB0N2 xb0 icp0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIB0P b0 b0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIB0N b0 b0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static logic, small
XNB1P1 b1_b b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNB1P2 b1_b icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNB1N1 b1_b b xb1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNB1N2 xb1 icp1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIB1P b1 b1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIB1N b1 b1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static logic, small
XNB2P1 b2_b b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNB2P2 b2_b icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNB2N1 b2_b b xb2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XNB2N2 xb2 icp2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIB2P b2 b2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIB2N b2 b2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static logic, small

* GROUP GATE SWITCHES
* Groups are switched at their gates, so no switch sits in series with a source. The sinks take
* vbn from the matching loop and the sources take vbp from the diode.
XGN0 vbn en gn0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGN0O gn0 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off
XGP0 vbp en_b gp0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGP0O gp0 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off
XGN1 vbn c0 gn1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGN1O gn1 c0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off
XGP1 vbp c0_b gp1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGP1O gp1 c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off
XGN2 vbn c1 gn2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGN2O gn2 c1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off
XGP2 vbp c1_b gp2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGP2O gp2 c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off
XGN3 vbn c2 gn3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGN3O gn3 c2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off
XGP3 vbp c2_b gp3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGP3O gp3 c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off
XGN4 vbn b gn4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGN4O gn4 b_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off
XGP4 vbp b_b gp4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGP4O gp4 b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off
XGN5 vbn b0 gn5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGN5O gn5 b0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off
XGP5 vbp b0_b gp5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGP5O gp5 b0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off
XGN6 vbn b1 gn6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGN6O gn6 b1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off
XGP6 vbp b1_b gp6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGP6O gp6 b1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off
XGN7 vbn b2 gn7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGN7O gn7 b2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off
XGP7 vbp b2_b gp7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ DC pass, carries no current
XGP7O gp7 b2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a disabled group off

* SINK GROUPS
XSN0 nd0 gn0 vss vss sg13_lv_nmos w=12u l=0.5u ng=6 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 6 units, base
XSN1 nd1 gn1 vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 units, icp0
XSN2 nd2 gn2 vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 4 units, icp1
XSN3 nd3 gn3 vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 8 units, icp2
XSN4 nd4 gn4 vss vss sg13_lv_nmos w=12u l=0.5u ng=6 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 6 units, boost copy of the base
XSN5 nd5 gn5 vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 units, boost copy of icp0
XSN6 nd6 gn6 vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 4 units, boost copy of icp1
XSN7 nd7 gn7 vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 8 units, boost copy of icp2

* SOURCE GROUPS
XSP0 pu0 gp0 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ad=8.16p as=8.16p pd=48.68u ps=48.68u $ 6 units of 4u/0.5u, about 10 uA each at vbp
XSP1 pu1 gp1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 2 units, icp0
XSP2 pu2 gp2 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 4 units, icp1
XSP3 pu3 gp3 vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ 8 units, icp2
XSP4 pu4 gp4 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ad=8.16p as=8.16p pd=48.68u ps=48.68u $ 6 units, boost copy of the base
XSP5 pu5 gp5 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 2 units, boost copy of icp0
XSP6 pu6 gp6 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ 4 units, boost copy of icp1
XSP7 pu7 gp7 vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ 8 units, boost copy of icp2

* STEERING DRIVERS
* UP and DN have identical drivers and loads so that their switching delays match.
* The vctl switch closes on the early copy of the pulse and opens on the late one, while the dum
* switch opens late and closes early, so both are on for about 100 ps at each edge and the
* source and sink never see an open drain.
XUNP1 us_b up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NAND with en, small input load on the PFD
XUNP2 us_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NAND with en, small input load on the PFD
XUNN1 us_b up ux1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stacked, twice the single pull-down
XUNN2 ux1 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stacked, twice the single pull-down
XUS1P us us_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ early copy of the pulse
XUS1N us us_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ early copy of the pulse
XUD1P ud1 us vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay chain, four small stages for about 100 ps of overlap
XUD1N ud1 us vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delay chain, four small stages for about 100 ps of overlap
XUD2P ud2 ud1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay chain, four small stages for about 100 ps of overlap
XUD2N ud2 ud1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delay chain, four small stages for about 100 ps of overlap
XUD3P ud3 ud2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay chain, four small stages for about 100 ps of overlap
XUD3N ud3 ud2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delay chain, four small stages for about 100 ps of overlap
XUD4P ud ud3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay chain, four small stages for about 100 ps of overlap
XUD4N ud ud3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delay chain, four small stages for about 100 ps of overlap
XUOP1 uvx us uo1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ NOR of the two copies, stacked PMOS twice the NMOS
XUOP2 uo1 ud vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ NOR of the two copies, stacked PMOS twice the NMOS
XUON1 uvx us vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NOR of the two copies
XUON2 uvx ud vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NOR of the two copies
XUAP1 umx us vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NAND of the two copies
XUAP2 umx ud vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NAND of the two copies
XUAN1 umx us ua1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NAND of the two copies, stacked
XUAN2 ua1 ud vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NAND of the two copies, stacked
XUV0P uv0 uvx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ small stage, its delay matches the pass gate beside it
XUV0N uv0 uvx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small stage, its delay matches the pass gate beside it
XUVTN uvx vdd uvt vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always-on pass gate, a stage delay without inversion
XUVTP uvx vss uvt vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always-on pass gate, a stage delay without inversion
XUV1P uv uvt vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ drives about 0.15 pF of vctl switch gates in 40 ps
XUV1N uv uvt vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives about 0.15 pF of vctl switch gates in 40 ps
XUV2P uv_b uv0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ complement, same load and delay
XUV2N uv_b uv0 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ complement, same load and delay
XUM0P um0 umx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ small stage, its delay matches the pass gate beside it
XUM0N um0 umx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small stage, its delay matches the pass gate beside it
XUMTN umx vdd umt vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always-on pass gate, a stage delay without inversion
XUMTP umx vss umt vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ always-on pass gate, a stage delay without inversion
XUM1P um_b umt vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ drives about 0.15 pF of dum switch gates in 40 ps
XUM1N um_b umt vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives about 0.15 pF of dum switch gates in 40 ps
XUM2P um um0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ complement, same load and delay
XUM2N um um0 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ complement, same load and delay
XDNP1 ds_b dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of the UP driver
XDNP2 ds_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of the UP driver
XDNN1 ds_b dn dx1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of the UP driver
XDNN2 dx1 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of the UP driver
XDS1P ds ds_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of the UP driver
XDS1N ds ds_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of the UP driver
XDD1P dd1 ds vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of the UP driver
XDD1N dd1 ds vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ copy of the UP driver
XDD2P dd2 dd1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of the UP driver
XDD2N dd2 dd1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ copy of the UP driver
XDD3P dd3 dd2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of the UP driver
XDD3N dd3 dd2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ copy of the UP driver
XDD4P dd dd3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of the UP driver
XDD4N dd dd3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ copy of the UP driver
XDOP1 dvx ds do1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ copy of the UP driver
XDOP2 do1 dd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ copy of the UP driver
XDON1 dvx ds vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of the UP driver
XDON2 dvx dd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of the UP driver
XDAP1 dmx ds vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of the UP driver
XDAP2 dmx dd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of the UP driver
XDAN1 dmx ds da1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of the UP driver
XDAN2 da1 dd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of the UP driver
XDV0P dv0 dvx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of the UP driver
XDV0N dv0 dvx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of the UP driver
XDVTN dvx vdd dvt vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of the UP driver
XDVTP dvx vss dvt vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of the UP driver
XDV1P dv dvt vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ copy of the UP driver
XDV1N dv dvt vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ copy of the UP driver
XDV2P dv_b dv0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ copy of the UP driver
XDV2N dv_b dv0 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ copy of the UP driver
XDM0P dm0 dmx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of the UP driver
XDM0N dm0 dmx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of the UP driver
XDMTN dmx vdd dmt vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of the UP driver
XDMTP dmx vss dmt vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of the UP driver
XDM1P dm_b dmt vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ copy of the UP driver
XDM1N dm_b dmt vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ copy of the UP driver
XDM2P dm dm0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ copy of the UP driver
XDM2N dm dm0 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ copy of the UP driver

* STEERING SWITCHES
* Transmission gates, because an NMOS alone fails near 0.75 V and a PMOS alone near 0.2 V.
* Every group has its own switches, built of the replica's two-unit switch as fingers, so that
* the drop per unit is the same at every code and the replica sees it too.
XWU0A pu0 uv vctl vss sg13_lv_nmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ 3 fingers of the two-unit switch
XWU0B pu0 uv_b vctl vdd sg13_lv_pmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ 3 fingers of the two-unit switch
XWU0C pu0 um dum vss sg13_lv_nmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ same as the vctl switch, equal drop in either state
XWU0D pu0 um_b dum vdd sg13_lv_pmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ same as the vctl switch, equal drop in either state
XWD0A nd0 dv vctl vss sg13_lv_nmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ 3 fingers of the two-unit switch
XWD0B nd0 dv_b vctl vdd sg13_lv_pmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ 3 fingers of the two-unit switch
XWD0C nd0 dm dum vss sg13_lv_nmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ same as the vctl switch, equal drop in either state
XWD0D nd0 dm_b dum vdd sg13_lv_pmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ same as the vctl switch, equal drop in either state
XWU1A pu1 uv vctl vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ one finger of the two-unit switch
XWU1B pu1 uv_b vctl vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ one finger of the two-unit switch
XWU1C pu1 um dum vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ same as the vctl switch, equal drop in either state
XWU1D pu1 um_b dum vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ same as the vctl switch, equal drop in either state
XWD1A nd1 dv vctl vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ one finger of the two-unit switch
XWD1B nd1 dv_b vctl vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ one finger of the two-unit switch
XWD1C nd1 dm dum vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ same as the vctl switch, equal drop in either state
XWD1D nd1 dm_b dum vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ same as the vctl switch, equal drop in either state
XWU2A pu2 uv vctl vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 2 fingers of the two-unit switch
XWU2B pu2 uv_b vctl vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 2 fingers of the two-unit switch
XWU2C pu2 um dum vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ same as the vctl switch, equal drop in either state
XWU2D pu2 um_b dum vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ same as the vctl switch, equal drop in either state
XWD2A nd2 dv vctl vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 2 fingers of the two-unit switch
XWD2B nd2 dv_b vctl vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 2 fingers of the two-unit switch
XWD2C nd2 dm dum vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ same as the vctl switch, equal drop in either state
XWD2D nd2 dm_b dum vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ same as the vctl switch, equal drop in either state
XWU3A pu3 uv vctl vss sg13_lv_nmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ 4 fingers of the two-unit switch
XWU3B pu3 uv_b vctl vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ 4 fingers of the two-unit switch
XWU3C pu3 um dum vss sg13_lv_nmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ same as the vctl switch, equal drop in either state
XWU3D pu3 um_b dum vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ same as the vctl switch, equal drop in either state
XWD3A nd3 dv vctl vss sg13_lv_nmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ 4 fingers of the two-unit switch
XWD3B nd3 dv_b vctl vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ 4 fingers of the two-unit switch
XWD3C nd3 dm dum vss sg13_lv_nmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ same as the vctl switch, equal drop in either state
XWD3D nd3 dm_b dum vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ same as the vctl switch, equal drop in either state
XWU4A pu4 uv vctl vss sg13_lv_nmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ 3 fingers of the two-unit switch
XWU4B pu4 uv_b vctl vdd sg13_lv_pmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ 3 fingers of the two-unit switch
XWU4C pu4 um dum vss sg13_lv_nmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ same as the vctl switch, equal drop in either state
XWU4D pu4 um_b dum vdd sg13_lv_pmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ same as the vctl switch, equal drop in either state
XWD4A nd4 dv vctl vss sg13_lv_nmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ 3 fingers of the two-unit switch
XWD4B nd4 dv_b vctl vdd sg13_lv_pmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ 3 fingers of the two-unit switch
XWD4C nd4 dm dum vss sg13_lv_nmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ same as the vctl switch, equal drop in either state
XWD4D nd4 dm_b dum vdd sg13_lv_pmos w=3.6u l=0.13u ng=3 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ same as the vctl switch, equal drop in either state
XWU5A pu5 uv vctl vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ one finger of the two-unit switch
XWU5B pu5 uv_b vctl vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ one finger of the two-unit switch
XWU5C pu5 um dum vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ same as the vctl switch, equal drop in either state
XWU5D pu5 um_b dum vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ same as the vctl switch, equal drop in either state
XWD5A nd5 dv vctl vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ one finger of the two-unit switch
XWD5B nd5 dv_b vctl vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ one finger of the two-unit switch
XWD5C nd5 dm dum vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ same as the vctl switch, equal drop in either state
XWD5D nd5 dm_b dum vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ same as the vctl switch, equal drop in either state
XWU6A pu6 uv vctl vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 2 fingers of the two-unit switch
XWU6B pu6 uv_b vctl vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 2 fingers of the two-unit switch
XWU6C pu6 um dum vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ same as the vctl switch, equal drop in either state
XWU6D pu6 um_b dum vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ same as the vctl switch, equal drop in either state
XWD6A nd6 dv vctl vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 2 fingers of the two-unit switch
XWD6B nd6 dv_b vctl vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 2 fingers of the two-unit switch
XWD6C nd6 dm dum vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ same as the vctl switch, equal drop in either state
XWD6D nd6 dm_b dum vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ same as the vctl switch, equal drop in either state
XWU7A pu7 uv vctl vss sg13_lv_nmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ 4 fingers of the two-unit switch
XWU7B pu7 uv_b vctl vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ 4 fingers of the two-unit switch
XWU7C pu7 um dum vss sg13_lv_nmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ same as the vctl switch, equal drop in either state
XWU7D pu7 um_b dum vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ same as the vctl switch, equal drop in either state
XWD7A nd7 dv vctl vss sg13_lv_nmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ 4 fingers of the two-unit switch
XWD7B nd7 dv_b vctl vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ 4 fingers of the two-unit switch
XWD7C nd7 dm dum vss sg13_lv_nmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ same as the vctl switch, equal drop in either state
XWD7D nd7 dm_b dum vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u $ same as the vctl switch, equal drop in either state

* CHARGE COMPENSATION
* Half-width devices with source and drain shorted, switched in antiphase, take back the channel
* charge that the steering switches give to vctl and dum at each edge.
XCUVN vctl uv_b vctl vss sg13_lv_nmos w=12u l=0.13u ng=10 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ half the total switch width of this side
XCUVP vctl uv vctl vdd sg13_lv_pmos w=12u l=0.13u ng=10 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ half the total switch width of this side
XCUMN dum um_b dum vss sg13_lv_nmos w=12u l=0.13u ng=10 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ half the total switch width of this side
XCUMP dum um dum vdd sg13_lv_pmos w=12u l=0.13u ng=10 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ half the total switch width of this side
XCDVN vctl dv_b vctl vss sg13_lv_nmos w=12u l=0.13u ng=10 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ copy of the UP compensation
XCDVP vctl dv vctl vdd sg13_lv_pmos w=12u l=0.13u ng=10 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ copy of the UP compensation
XCDMN dum dm_b dum vss sg13_lv_nmos w=12u l=0.13u ng=10 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ copy of the UP compensation
XCDMP dum dm dum vdd sg13_lv_pmos w=12u l=0.13u ng=10 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ copy of the UP compensation

* DUMMY BRANCH FOLLOWER
* Two stages, because the idle UP and DN currents differ by up to 1% and dum must stay within a millivolt of vctl.
* PMOS input pair so that the input range reaches 0.2 V, near 0.75 V at low supply the tail runs in triode.
XCD dum vss cap_cmim w=26u l=26u $ 1 pF, holds dum within a few millivolts through the switch edges
XA1T t1 nbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ half the reference, 5 uA tail
XA1P1 a1 dum t1 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ wide, weak inversion keeps the source low at the top of the window
XA1P2 a1o vctl t1 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ matched to the other input
XA1N1 a1 a1 vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long load for gain
XA1N2 a1o a1 vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long load for gain
XA1O dum a1o vss vss sg13_lv_nmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ eight times the load W/L at eight times its current, no systematic offset
XA1L dum nbias vdd vdd sg13_lv_pmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ twice the reference, 20 uA output bias
XA1R dum mz1 vss rppd w=0.5u l=7.7u b=0 $ about 4 kohm, above 1/gm of the output device, left half plane zero
XA1C mz1 a1o cap_cmim w=14u l=14u $ 0.3 pF Miller capacitor, output pole above the unity-gain frequency

* REPLICA AND MATCHING LOOP
* The amplifier sets the sink gates (vbn) so that two sink units carry what two source units
* deliver with their drains at vctl. The loop acts on the sinks because a PMOS pair cannot lift
* its output to the source gate voltage when vctl is near 0.2 V. The replica sink is the second
* stage, compensated by a Miller capacitor.
XRP rp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ replica source, two units
XRP1 rp vdd rep vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-unit switch, same finger as the pump switches
XRP2 rp vss rep vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-unit switch, same finger as the pump switches
XRN rn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ replica sink, two units
XRN1 rep vdd rn vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-unit switch
XRN2 rep vss rn vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ two-unit switch
XA2T t2 nbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ half the reference, 5 uA tail
XA2P1 a2 rep t2 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ same pair as the follower
XA2P2 vbn vctl t2 vdd sg13_lv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ same pair as the follower
XA2N1 a2 a2 vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long load for gain
XA2N2 vbn a2 vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long load for gain
XRZ rep mz vss rppd w=0.5u l=19u b=0 $ about 10 kohm, above 1/gm of the replica sink, puts the Miller zero in the left half plane
XCM mz vbn cap_cmim w=32u l=32u $ 1.5 pF Miller capacitor, splits the vbn and replica node poles
XVBD vbn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, holds the sinks off when en is low
.ends
