.subckt dll_servo out_p out_n vtail vdd vss

* A static current into the stage's loads moves out_p against out_n, so the plain average
* of out_p and out_n would measure that shift as well as the duty and cancel little of the
* error. The outputs are therefore sliced first: a pair that switches fully on the stage's
* swing gives levels that no correction moves, and its average measures the crossings alone.

* BIAS
* The mirrors follow vtail through about 6 ns, which keeps the stage edges on vtail out of
* them. A slower filter holds the servo's gain low for tens of nanoseconds after a wake.
XRB vtail vbias vss rppd w=0.5u l=126u b=0 $ 64 kohm, no DC current flows
XCB vbias vss cap_cmim w=6.5u l=6.5u $ 63 fF

* SLICER AND AVERAGE
* Each stage output carries one 4 um2 slicer gate and one 2 um cascode drain of the servo.
* Sense offset budget, sigma at the output: 2 mV from the slicer pair and 0.1% of the
* slicer's loads, and the amplifier's 0.6 mV divided by the slicer's gain, so about
* 2.7 ps of high time a stage. The slicer's current over the average's capacitance sets
* the loop's crossover, and its loads set only the DC gain.
XS1 sl_n out_p tail_s vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4 um2 for a quarter of the gate load of 16 um2, sigma Vos 2 mV is 2.6 ps of high time on 1.55 V/ns edges
XS2 sl_p out_n tail_s vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of XS1
XST tail_s vbias vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter unit, 6 uA
XRSP vdd sl_p vss rppd w=1u l=380u b=0 $ 96 kohm, 0.6 V at the full 6 uA, 0.64 mV of average per ps of high time, 1 um wide for 0.1% matching
XRSN vdd sl_n vss rppd w=1u l=380u b=0 $ twin of XRSP
XCS sl_p sl_n cap_cmim w=10u l=10u $ 150 fF across the pair; less rings along the line at fast, more slows the saturated servo

* SENSE AMPLIFIER
XE1 a1_n sl_p tail_e vss sg13_lv_nmos w=20u l=2u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u $ 40 um2 for sigma Vos 0.6 mV, weak inversion at 3 uA a side
XE2 a1_p sl_n tail_e vss sg13_lv_nmos w=20u l=2u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u $ twin of XE1
XET tail_e vbias vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter unit, 6 uA
XREP vdd a1_p vss rppd w=0.5u l=157u b=0 $ 80 kohm, gain about 4, pole on a1 near 2 ns
XREN vdd a1_n vss rppd w=0.5u l=157u b=0 $ twin of XREP

* SECOND STAGE
XF1 a2_p a1_n tail_f vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1 um2, small gate keeps the pole on a1 fast, inputs crossed so a2_p follows sl_p
XF2 a2_n a1_p tail_f vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twin of XF1
XFT tail_f vbias vss vss sg13_lv_nmos w=0.5u l=1.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ eighth unit, 3.5 uA, leaves the offset tail 1.375 of the two units
XRFP vdd a2_p vss rppd w=0.5u l=197u b=0 $ 100 kohm, 0.35 V of a2 at full steering; more resistance moves the pole on a2 toward the crossover
XRFN vdd a2_n vss rppd w=0.5u l=197u b=0 $ twin of XRFP

* OFFSET CURRENT
* A long high time on out_p raises a2_p and pulls more current from out_p's load. The
* cascodes keep the output edges off a2, where the pair's own gate-drain capacitance
* would feed them back into the stage.
XK1 out_p vdd k_p vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ gate on vdd, small drain on the stage output
XK2 out_n vdd k_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twin of XK1
XC1 k_p a2_p tail_c vss sg13_lv_nmos w=8u l=0.25u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ steers the tail on the swing of a2
XC2 k_n a2_n tail_c vss sg13_lv_nmos w=8u l=0.25u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ twin of XC1
XCT tail_c vbias vss vss sg13_lv_nmos w=2.75u l=0.5u ng=1 ad=0.935p as=0.935p pd=6.18u ps=6.18u $ 1.375 units, 40 uA at typical for 44 ps of range at fast; the whole servo draws 56 uA at typical
.ends dll_servo
