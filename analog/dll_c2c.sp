.subckt dll_c2c in_p in_n vtail out vdd vss

* INPUT PAIR
XM1 a in_p tail vss sg13_lv_nmos w=1.7u l=0.22u ng=2 ad=0.289p as=0.578p pd=2.38u ps=4.76u $ 0.37 um2 halves the 1/0.13 pair's offset share; larger costs the line more than its 16 ps share at slow
XM2 x in_n tail vss sg13_lv_nmos w=1.7u l=0.22u ng=2 ad=0.289p as=0.578p pd=2.38u ps=4.76u $ twin of XM1, so both inputs load the line alike; two fingers halve the drain junction on x
XMT1 tail vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit tail device, 25 uA
XMT2 tail vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ second unit, 50 uA in all for edge speed

* MIRROR LOAD
XM3 a a vdd vdd sg13_lv_pmos w=2u l=0.26u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ diode, 0.52 um2 for a smaller mirror offset; at 2 um2 node a slowed the falling output by 70 ps and broke the PFD's release at 600 MHz
XM6 x a vdd vdd sg13_lv_pmos w=1.6u l=0.26u ng=2 ad=0.272p as=0.544p pd=2.28u ps=4.56u $ 0.8 of the diode, for equal rise and fall delay at out

* CMOS BUFFER
XI1 y x vdd vss sg13g2_inv_1 $ smallest kit inverter keeps node x light
XI2 out y vdd vss sg13g2_inv_1 $ restores polarity, drives one flip-flop clock pin
.ends
