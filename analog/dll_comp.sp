.subckt dll_comp clk en dac vctl comp vdd vss

* CLOCK
XCK clkn clk en vdd vss sg13g2_nand2_1 $ smallest cell, holds the latch in reset while en is low

* PREAMPLIFIER BIAS
XMPR pr pr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long so the reference gate drop is stable
XRR pr rr vss rppd w=0.5u l=115u b=0 $ about 60 kohm sets 10 uA
XMNR rr en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drops a few mV at 10 uA
XMPRU pr en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ only holds the idle bias gate at vdd

* PREAMPLIFIER
* A continuous PMOS pair ahead of the latch keeps the latch kickback off vctl and divides
* the latch offset by its gain of about 6.
XMPT pt pr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as MPR, 10 uA tail
XMPA ca vctl pt pt sg13_lv_pmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ 8 um2 for a sigma offset near 2 mV
XMPB cb dac pt pt sg13_lv_pmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ same as MPA
* The cascodes have their gates at vss, which leaves the pair 0.15 V at a 0.25 V input.
XMCA pa vss ca ca sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ small, only isolates the pair from the latch kick
XMCB pb vss cb cb sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as MCA
XRA pa vss vss rppd w=0.5u l=96u b=0 $ 50 kohm, 5 uA puts the latch inputs near 0.25 V and the gain near 6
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
