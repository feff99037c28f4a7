.subckt dll_stage in_p in_n ifast islow vtail band0 band1 band2 out_p out_n vdd vss

* FAST GATE (d1)
* XM1's offset, not XM4's, sets most of the stage's duty error. Of about 8 ps sigma of high
* time at typical and 533 MHz, XM1 gives 6.5 ps, XM2 3.0, XM3 2.0, the output loads about 2
* and XM4 under 1 (hand sensitivity decks, Design review, finding 35). Four times XM1's area
* would only halve its share and add about 20 fF to every stage output.
XM1P fast_n in_p tail1 vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ switches 200 uA fully on 0.4 V, small gate load on the previous stage, sigma Vos about 6.2 mV at 1.05 ps/mV of high time
XM1N fast_p in_n tail1 vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ matched to XM1P
XM1T tail1 vtail vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u $ 8 unit mirror fingers, 200 uA
XR1P vdd fast_p vss rppd w=1u l=7.2u b=0 $ 2 kOhm, 0.4 V swing at 200 uA
XR1N vdd fast_n vss rppd w=1u l=7.2u b=0 $ 2 kOhm, 0.4 V swing at 200 uA

* SLOW GATE (d2)
XM2P slow_n fast_p tail2 vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ same as the fast gate pair, driven by fast edges, 3.0 ps sigma of high time
XM2N slow_p fast_n tail2 vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ matched to XM2P
XM2T tail2 vtail vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u $ 8 unit mirror fingers, 200 uA, low R keeps band 0 short against the slow pair's gate
XR2P vdd slow_p vss rppd w=1u l=7.2u b=0 $ 2 kOhm, 0.4 V swing at 200 uA
XR2N vdd slow_n vss rppd w=1u l=7.2u b=0 $ 2 kOhm, 0.4 V swing at 200 uA

* BAND LOAD
XC0P slow_p cap0p cap_cmim w=4.5u l=4.5u $ LSB, about 46 ps of d2 on 2 kOhm
XC0N slow_n cap0n cap_cmim w=4.5u l=4.5u $ LSB, about 46 ps of d2 on 2 kOhm
XC1P slow_p cap1p cap_cmim w=4.5u l=9u $ 2 LSB
XC1N slow_n cap1n cap_cmim w=4.5u l=9u $ 2 LSB
XC2P slow_p cap2p cap_cmim w=9u l=9u $ 4 LSB
XC2N slow_n cap2n cap_cmim w=9u l=9u $ 4 LSB
XS0P cap0p band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ on resistance small against 2 kOhm, off junction small against the LSB
XS0N cap0n band0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XS0P
XS1P cap1p band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ scaled with its cap, same RC as the LSB
XS1N cap1n band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ as XS1P
XS2P cap2p band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ scaled with its cap, same RC as the LSB
XS2N cap2n band2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ as XS2P

* INTERPOLATOR (d3)
XM3P out_n fast_p tail3 vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ fast pair, sees fast edges, 2.0 ps sigma of high time
XM3N out_p fast_n tail3 vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ matched to XM3P
XM3T tail3 ifast vss vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=4.08p as=4.76p pd=28.08u ps=32.76u $ 12 unit mirror fingers, (1 - x) 300 uA, the output node carries the heaviest load with its 125 um of route
XM4P out_n slow_p tail4 vss sg13_lv_nmos w=12u l=1u ng=4 ad=2.04p as=3.06p pd=13.36u ps=20.04u $ W/L 12 still steers on 0.4 V with less drain load than a wider pair, gate cap is part of band 0, 12 um2 keeps its duty share under 1 ps sigma
XM4N out_p slow_n tail4 vss sg13_lv_nmos w=12u l=1u ng=4 ad=2.04p as=3.06p pd=13.36u ps=20.04u $ matched to XM4P
XM4T tail4 islow vss vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=4.08p as=4.76p pd=28.08u ps=32.76u $ 12 unit mirror fingers, x 300 uA
XR3P vdd out_p vss rppd w=1u l=4.65u b=0 $ 1.33 kOhm, 0.4 V swing at the summed 300 uA
XR3N vdd out_n vss rppd w=1u l=4.65u b=0 $ 1.33 kOhm, 0.4 V swing at the summed 300 uA

.ends dll_stage
