.subckt dll_rx ck_p ck_n en vtail sense_p sense_n out_p out_n ref vdd vss

* The clock is AC coupled. At a 0.6 V common mode neither pair fits: an NMOS pair
* leaves its tail under 0.1 V and a PMOS pair, even with its well at the source, leaves
* its tail under 0.1 V at 1.14 V. A coupled NMOS pair biased at 3/4 vdd keeps both in
* saturation at every corner and ignores the incoming common mode.

* ENABLE
XMI1 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static inverter, drives gate loads only
XMI2 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the NMOS width for a balanced inverter
XMG1 tgate en vtail vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pass gate to the tail gates, carries no DC current
XMG2 tgate en_b vtail vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ PMOS half of the pass gate
XMG3 tgate en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the tails off in standby
XCT tgate vss cap_cmim w=6u l=6u $ 54 fF keeps tail-drain kickback off the shared vtail net

* INPUT BIAS
XRT vdd vcm vss rppd w=0.5u l=25.4u b=0 $ 13 kohm upper leg, vcm = 3/4 vdd
XRB vcm vcm_low vss rppd w=0.5u l=77u b=0 $ 39 kohm lower leg, 23 uA total
XMS vcm_low en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ opens the divider in standby, on-resistance small against 39 kohm
XCM vcm vss cap_cmim w=10u l=10u $ 150 fF holds vcm against the antiphase bias currents

* COUPLING
XCP ck_p gate_p cap_cmim w=18u l=18u $ 486 fF, 39 kohm times this is 19 ns, so droop over a 1.25 ns half period stays below 7%
XCN ck_n gate_n cap_cmim w=18u l=18u $ twin of XCP
XRP gate_p vcm vss rppd w=0.5u l=77u b=0 $ 39 kohm, high against the 0.5 pF coupling
XRN gate_n vcm vss rppd w=0.5u l=77u b=0 $ twin of XRP

* INPUT GATE
* Its output edges are slowed on purpose. An offset current then moves both crossings
* by a useful time, which the input's sharp edges would not allow.
XA1 slow_n gate_p tail_a vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ steers 50 uA fully on the 0.4 V input swing
XA2 slow_p gate_n tail_a vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twin of XA1
XAT tail_a tgate vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ two unit fingers, 50 uA
XRAP vdd slow_p vss rppd w=1u l=36.9u b=0 $ 10 kohm, 0.5 V swing at 50 uA
XRAN vdd slow_n vss rppd w=1u l=36.9u b=0 $ twin of XRAP
XCAP slow_p vss cap_cmim w=4u l=4u $ 24 fF, about 0.3 ns on 10 kohm
XCAN slow_n vss cap_cmim w=4u l=4u $ twin of XCAP

* LIMITER
* Twin converters turn the corrected edges into rail-to-rail complements for the output
* gate. Its on side then always sees a gate at vdd, so its levels stay symmetric whatever
* offset the correction holds.
XCVP slow_p slow_n tgate drive_p vdd vss dll_c2c $ rises with ck
XCVN slow_n slow_p tgate drive_n vdd vss dll_c2c $ twin of XCVP, inputs swapped
XBUF ref drive_p vdd vss sg13g2_buf_2 $ CMOS reference for the guard and the divider
XBUFD ref_spare drive_n vdd vss sg13g2_buf_2 $ matches XBUF on the complement
* A converter rises later than it falls, so its inverted outputs overlap high at each
* edge. The output gate then always has one side on and its tail never starves.
XINP gate_out_n drive_p vdd vss sg13g2_inv_1 $ smallest kit inverter, slow enough to keep the gate kick on out_p and out_n small
XINN gate_out_p drive_n vdd vss sg13g2_inv_1 $ twin of XINP

* DUTY CORRECTION
* The line input after the reference stage (sense_p, sense_n) is averaged, amplified and fed
* back as an offset current into the input gate's loads, so one loop holds the duty that the
* PFD and the line see. A high time above half a period pulls slow_p down and shortens it.
XRFP sense_p avg_p vss rppd w=0.5u l=197u b=0 $ 100 kohm, high against the line input
XRFN sense_n avg_n vss rppd w=0.5u l=197u b=0 $ twin of XRFP
XCF avg_p avg_n cap_cmim w=12u l=12u $ 216 fF across the pair, with the sense gates about 70 ns differential, sets the wake against ringing at fast
XE1 amp_n avg_p tail_e vss sg13_lv_nmos w=28u l=1.8u ng=4 ad=4.76p as=7.14p pd=29.36u ps=44.04u $ 50 um2 for sigma Vos 0.78 mV, W/L 16 near weak inversion for gain
XE2 amp_p avg_n tail_e vss sg13_lv_nmos w=28u l=1.8u ng=4 ad=4.76p as=7.14p pd=29.36u ps=44.04u $ twin of XE1
XET tail_e tgate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit device, 25 uA
XREP vdd amp_p vss rppd w=1u l=77u b=0 $ 20 kohm, a 0.25 V drop keeps XE1 and XE2 saturated at slow, 77 um2 keeps its mismatch near 0.2 mV at the input
XREN vdd amp_n vss rppd w=1u l=77u b=0 $ twin of XREP
XF1 err_p amp_n tail_f vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ 4 um2, its offset divided by the first gain of about 4, gate small against 20 kohm
XF2 err_n amp_p tail_f vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ twin of XF1
XFT tail_f tgate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit device, 25 uA
XRFP2 vdd err_p vss rppd w=0.5u l=47.5u b=0 $ 24 kohm, 0.3 V drop puts err_p and err_n near 0.9 V for the offset pair
XRFN2 vdd err_n vss rppd w=0.5u l=47.5u b=0 $ twin of XRFP2
XC1 slow_p err_p tail_c vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ offset pair, moderate inversion for gain
XC2 slow_n err_n tail_c vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ twin of XC1
XCCT tail_c tgate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit device, 25 uA, up to 0.25 V of offset on 10 kohm

* OUTPUT GATE
XM1 out_n gate_out_p tail vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ minimum length and 100 uA per side, switched rail to rail
XM2 out_p gate_out_n tail vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ twin of XM1
XMT tail tgate vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ eight unit fingers, 200 uA
XRLP vdd out_p vss rppd w=1u l=7.2u b=0 $ 2 kohm, eight units of the replica load drop 0.4 V at 200 uA, same geometry as the stage loads
XRLN vdd out_n vss rppd w=1u l=7.2u b=0 $ twin of XRLP
.ends
