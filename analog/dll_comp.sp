.subckt dll_comp clk en preset dac vctl comp vdd vss

* CLOCK
XCK clkn clk en vdd vss sg13g2_nand2_1 $ smallest cell, holds the latch in reset while en is low

* TAP ISOLATION
* While preset is high the follower ramps vctl, which moves the pair's common source. The
* tap is cut off then, and MPB's gate is held on vctl, so it meets the tap again at the
* follower's offset when preset falls.
XPI presetb preset vdd vss sg13g2_inv_1 $ smallest cell, drives four small switch gates
XMNI dac presetb dacx vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, so its junction adds about 1 fF to the tap; 25 kohm with MPI at vhi, slow and cold, low-passes the clock kicks
XMPI dac preset dacx vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS half for the top of the window
XMNV vctl preset dacx vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as MNI, only holds the gate during preset
XMPV vctl presetb dacx vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as MPI

* PREAMPLIFIER BIAS
XMPR pr pr vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=5.44p as=5.44p pd=33.36u ps=33.36u $ the tail's unit, so the mirror copies 1 to 1
XRR pr rr vss rppd w=0.5u l=130u b=0 $ about 68 kohm sets 11 uA at typical and 9 uA at slow and cold
XMNR rr en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drops a few mV at 10 uA
XMPRU pr en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ only holds the idle bias gate at vdd

* PREAMPLIFIER
* A continuous PMOS pair ahead of the latch keeps the latch kickback off vctl and divides
* the latch offset by its gain.
* Headroom at vhi (0.52 V at 1.14 V), slow and -40 C, from hand operating points: the pair
* needs 0.48 V of gate-source voltage at 4 uA, which leaves the tail 0.135 V and 97% of the
* current it carried with 0.18 V. At vlo the pair keeps 0.21 V across it.
* The pair's wells sit on vdd. Tied to the common source, their gate-to-well capacitance
* carried each move of that node straight onto the tap, and the node moves at every clock
* edge and slews slowly on the 8 uA tail after a code step.
XMPT pt pr vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=5.44p as=5.44p pd=33.36u ps=33.36u $ W/L 32, weak enough inversion to stay in saturation with 0.13 V
XMPA ca vctl pt vdd sg13_lv_pmos w=16u l=0.25u ng=2 ad=5.44p as=5.44p pd=33.36u ps=33.36u $ W/L 64 for a low gate drop, 4 um2 for a sigma offset near 1.6 mV; 16 um2 loaded the tap with too much gate
XMPB cb dacx pt vdd sg13_lv_pmos w=16u l=0.25u ng=2 ad=5.44p as=5.44p pd=33.36u ps=33.36u $ same as MPA
* The cascodes have their gates at vss, which leaves the pair least room at vlo.
XMCA pa vss ca ca sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ wide for a low gate drop, which leaves the pair 0.21 V at vlo, slow and cold
XMCB pb vss cb cb sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ same as MCA
XRA pa vss vss rppd w=0.5u l=96u b=0 $ 50 kohm, 5 uA puts the latch inputs near 0.25 V
XRB pb vss vss rppd w=0.5u l=96u b=0 $ same as XRA

* STRONGARM LATCH
* It evaluates while clk is high. Every internal node is reset low, as the inputs are PMOS.
XML0 tl clkn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ fast tail, decides within a quarter cycle
XML1 x1 pa tl vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, its gate kick reaches the tap through the preamplifier
XML2 x2 pb tl vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as ML1
XML3 o1 o2 x1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ regenerative pair, minimum length for speed
XML4 o2 o1 x2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as ML3
XML5 o1 o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ regenerative pair, small for low load
XML6 o2 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as ML5
XMR1 x1 clkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ reset switch, only discharges node capacitance
XMR2 x2 clkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as MR1
XMR3 o1 clkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as MR1
XMR4 o2 clkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as MR1

* OUTPUT LATCH
* NOR latch, because both latch outputs rest low.
XS1 q o2 qb vdd vss sg13g2_nor2_1 $ smallest cell, light load on the latch
XS2 qb o1 q vdd vss sg13g2_nor2_1 $ same as XS1
XO comp qb vdd vss sg13g2_inv_1 $ smallest cell, drives the controller's synchroniser

.ends
