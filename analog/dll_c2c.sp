.subckt dll_c2c in_p in_n vtail out vdd vss

* INPUT PAIR
XM1 a in_p tail vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum length for speed, 1u steers 50 uA fully on a 0.4 V step
XM2 x in_n tail vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twin of XM1, so both inputs load the line alike
XMT1 tail vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit tail device, 25 uA
XMT2 tail vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ second unit, 50 uA in all for edge speed

* MIRROR LOAD
XM3 a a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ diode, small so that node a moves fast
XM6 x a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ 0.8 of the diode, trimmed for equal rise and fall delay at out

* CMOS BUFFER
XI1 y x vdd vss sg13g2_inv_1 $ smallest kit inverter keeps node x light
XI2 out y vdd vss sg13g2_inv_1 $ restores polarity, drives one flip-flop clock pin
.ends
