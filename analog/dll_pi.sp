.subckt dll_pi ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n code0 code1 code2 code3 code4 code5 code6 en vtail dqs_clk vdd vss

* CODE DECODE
XD0 odd0 code0 code4 vdd vss sg13g2_xor2_1 $ bit 0 goes to the odd bank unless the pair starts on an odd phase
XD1 odd1 code1 code4 vdd vss sg13g2_xor2_1 $ as XD0 for bit 1
XD2 odd2 code2 code4 vdd vss sg13g2_xor2_1 $ as XD0 for bit 2
XD3 odd3 code3 code4 vdd vss sg13g2_xor2_1 $ as XD0 for bit 3
XE0 even0 odd0 vdd vss sg13g2_inv_1 $ complement gate for the even-bank switch
XE1 even1 odd1 vdd vss sg13g2_inv_1 $ complement gate for the even-bank switch
XE2 even2 odd2 vdd vss sg13g2_inv_1 $ complement gate for the even-bank switch
XE3 even3 odd3 vdd vss sg13g2_inv_1 $ complement gate for the even-bank switch
XE4 even4 code4 vdd vss sg13g2_inv_1 $ extra step sits in the odd bank only when code4 is high
XS0 esel0 code5 code4 vdd vss sg13g2_xor2_1 $ even phase index is code[6:5] + code4
XS1 carry code5 code4 vdd vss sg13g2_and2_1 $ carry of that sum
XS2 esel1 code6 carry vdd vss sg13g2_xor2_1 $ upper bit of the even index
XS3 osel0_b code5 vdd vss sg13g2_inv_1 $ decoder complement
XS4 osel1_b code6 vdd vss sg13g2_inv_1 $ decoder complement
XS5 esel0_b esel0 vdd vss sg13g2_inv_1 $ decoder complement
XS6 esel1_b esel1 vdd vss sg13g2_inv_1 $ decoder complement
XA0 pick0 en esel1_b esel0_b vdd vss sg13g2_and3_1 $ selects phase 0 (ph1_p)
XA2 pick2 en esel1_b esel0 vdd vss sg13g2_and3_1 $ selects phase 2 (ph3_p)
XA4 pick4 en esel1 esel0_b vdd vss sg13g2_and3_1 $ selects phase 4 (ph1_n)
XA6 pick6 en esel1 esel0 vdd vss sg13g2_and3_1 $ selects phase 6 (ph3_n)
XA1 pick1 en osel1_b osel0_b vdd vss sg13g2_and3_1 $ selects phase 1 (ph2_p)
XA3 pick3 en osel1_b code5 vdd vss sg13g2_and3_1 $ selects phase 3 (ph4_p)
XA5 pick5 en code6 osel0_b vdd vss sg13g2_and3_1 $ selects phase 5 (ph2_n)
XA7 pick7 en code6 code5 vdd vss sg13g2_and3_1 $ selects phase 7 (ph4_n)

* TAIL STEPS
* Each unit is eight unit mirror devices in series, about 3 uA on eight times the unit area.
* At 50 uA the input pairs switch fully on the line's slow edges at every weight, so the
* phase that a pair adds does not move with its weight (at 400 uA it did, by up to 1.5 LSB).
XMU0a step0 vtail mid0_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU0b mid0_0 vtail mid0_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU0c mid0_1 vtail mid0_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU0d mid0_2 vtail mid0_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU0e mid0_3 vtail mid0_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU0f mid0_4 vtail mid0_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU0g mid0_5 vtail mid0_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU0h mid0_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack
XMU1a step1 vtail mid1_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU1b mid1_0 vtail mid1_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU1c mid1_1 vtail mid1_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU1d mid1_2 vtail mid1_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU1e mid1_3 vtail mid1_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU1f mid1_4 vtail mid1_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU1g mid1_5 vtail mid1_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU1h mid1_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack
XMU2a step1 vtail mid2_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU2b mid2_0 vtail mid2_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU2c mid2_1 vtail mid2_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU2d mid2_2 vtail mid2_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU2e mid2_3 vtail mid2_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU2f mid2_4 vtail mid2_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU2g mid2_5 vtail mid2_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU2h mid2_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack
XMU3a step2 vtail mid3_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU3b mid3_0 vtail mid3_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU3c mid3_1 vtail mid3_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU3d mid3_2 vtail mid3_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU3e mid3_3 vtail mid3_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU3f mid3_4 vtail mid3_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU3g mid3_5 vtail mid3_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU3h mid3_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack
XMU4a step2 vtail mid4_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU4b mid4_0 vtail mid4_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU4c mid4_1 vtail mid4_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU4d mid4_2 vtail mid4_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU4e mid4_3 vtail mid4_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU4f mid4_4 vtail mid4_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU4g mid4_5 vtail mid4_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU4h mid4_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack
XMU5a step2 vtail mid5_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU5b mid5_0 vtail mid5_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU5c mid5_1 vtail mid5_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU5d mid5_2 vtail mid5_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU5e mid5_3 vtail mid5_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU5f mid5_4 vtail mid5_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU5g mid5_5 vtail mid5_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU5h mid5_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack
XMU6a step2 vtail mid6_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU6b mid6_0 vtail mid6_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU6c mid6_1 vtail mid6_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU6d mid6_2 vtail mid6_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU6e mid6_3 vtail mid6_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU6f mid6_4 vtail mid6_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU6g mid6_5 vtail mid6_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU6h mid6_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack
XMU7a step3 vtail mid7_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU7b mid7_0 vtail mid7_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU7c mid7_1 vtail mid7_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU7d mid7_2 vtail mid7_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU7e mid7_3 vtail mid7_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU7f mid7_4 vtail mid7_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU7g mid7_5 vtail mid7_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU7h mid7_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack
XMU8a step3 vtail mid8_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU8b mid8_0 vtail mid8_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU8c mid8_1 vtail mid8_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU8d mid8_2 vtail mid8_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU8e mid8_3 vtail mid8_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU8f mid8_4 vtail mid8_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU8g mid8_5 vtail mid8_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU8h mid8_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack
XMU9a step3 vtail mid9_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU9b mid9_0 vtail mid9_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU9c mid9_1 vtail mid9_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU9d mid9_2 vtail mid9_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU9e mid9_3 vtail mid9_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU9f mid9_4 vtail mid9_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU9g mid9_5 vtail mid9_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU9h mid9_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack
XMU10a step3 vtail mid10_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU10b mid10_0 vtail mid10_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU10c mid10_1 vtail mid10_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU10d mid10_2 vtail mid10_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU10e mid10_3 vtail mid10_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU10f mid10_4 vtail mid10_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU10g mid10_5 vtail mid10_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU10h mid10_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack
XMU11a step3 vtail mid11_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU11b mid11_0 vtail mid11_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU11c mid11_1 vtail mid11_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU11d mid11_2 vtail mid11_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU11e mid11_3 vtail mid11_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU11f mid11_4 vtail mid11_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU11g mid11_5 vtail mid11_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU11h mid11_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack
XMU12a step3 vtail mid12_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU12b mid12_0 vtail mid12_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU12c mid12_1 vtail mid12_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU12d mid12_2 vtail mid12_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU12e mid12_3 vtail mid12_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU12f mid12_4 vtail mid12_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU12g mid12_5 vtail mid12_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU12h mid12_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack
XMU13a step3 vtail mid13_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU13b mid13_0 vtail mid13_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU13c mid13_1 vtail mid13_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU13d mid13_2 vtail mid13_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU13e mid13_3 vtail mid13_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU13f mid13_4 vtail mid13_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU13g mid13_5 vtail mid13_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU13h mid13_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack
XMU14a step3 vtail mid14_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU14b mid14_0 vtail mid14_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU14c mid14_1 vtail mid14_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU14d mid14_2 vtail mid14_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU14e mid14_3 vtail mid14_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU14f mid14_4 vtail mid14_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU14g mid14_5 vtail mid14_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU14h mid14_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack
XMU15a step4 vtail mid15_0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, top of the stack
XMU15b mid15_0 vtail mid15_1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU15c mid15_1 vtail mid15_2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU15d mid15_2 vtail mid15_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU15e mid15_3 vtail mid15_4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU15f mid15_4 vtail mid15_5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU15g mid15_5 vtail mid15_6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device in the stack
XMU15h mid15_6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, bottom of the stack

* BANK STEERING
XMO0 step0 odd0 bank_odd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ cascode on its stack, which sets the 3.125 uA step
XMV0 step0 even0 bank_even vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ twin of the odd-bank switch
XMO1 step1 odd1 bank_odd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ cascode on its stack, which sets the 6.25 uA step
XMV1 step1 even1 bank_even vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ twin of the odd-bank switch
XMO2 step2 odd2 bank_odd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ cascode on its stack, which sets the 12.5 uA step
XMV2 step2 even2 bank_even vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ twin of the odd-bank switch
XMO3 step3 odd3 bank_odd vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cascode on its stack, which sets the 25 uA step
XMV3 step3 even3 bank_even vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twin of the odd-bank switch
XMO4 step4 code4 bank_odd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ extra step, as the bit 0 switch
XMV4 step4 even4 bank_even vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ twin of the odd-bank switch

* BANK KEEPERS
* About 60 nA keeps a zero-weight bank and its pair's tail near their working level, so a code
* change does not start from a floating node.
XKO bank_odd vtail vss vss sg13_lv_nmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ about 2% of a unit step at every corner, so the boundary steps move by a few percent of an LSB
XKE bank_even vtail vss vss sg13_lv_nmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ twin of XKO

* PHASE SELECT
XMS0 tail0 pick0 bank_even vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded stacks
XMS1 tail1 pick1 bank_odd vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded stacks
XMS2 tail2 pick2 bank_even vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded stacks
XMS3 tail3 pick3 bank_odd vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded stacks
XMS4 tail4 pick4 bank_even vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded stacks
XMS5 tail5 pick5 bank_odd vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded stacks
XMS6 tail6 pick6 bank_even vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded stacks
XMS7 tail7 pick7 bank_odd vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded stacks

* INPUT PAIRS
XMP0a sum_n ph1_p tail0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 50 uA within a small part of the 0.4 V swing
XMP0b sum_p ph1_n tail0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above
XMP1a sum_n ph2_p tail1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 50 uA within a small part of the 0.4 V swing
XMP1b sum_p ph2_n tail1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above
XMP2a sum_n ph3_p tail2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 50 uA within a small part of the 0.4 V swing
XMP2b sum_p ph3_n tail2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above
XMP3a sum_n ph4_p tail3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 50 uA within a small part of the 0.4 V swing
XMP3b sum_p ph4_n tail3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above
XMP4a sum_n ph1_n tail4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 50 uA within a small part of the 0.4 V swing
XMP4b sum_p ph1_p tail4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above
XMP5a sum_n ph2_n tail5 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 50 uA within a small part of the 0.4 V swing
XMP5b sum_p ph2_p tail5 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above
XMP6a sum_n ph3_n tail6 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 50 uA within a small part of the 0.4 V swing
XMP6b sum_p ph3_p tail6 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above
XMP7a sum_n ph4_n tail7 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 50 uA within a small part of the 0.4 V swing
XMP7b sum_p ph4_p tail7 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above

* SUMMING LOAD
XRLP vdd sum_p vss rppd w=1u l=31.2u b=0 $ 8 kOhm drops about 0.4 V at 16 steps
XRLN vdd sum_n vss rppd w=1u l=31.2u b=0 $ twin of XRLP
XCS sum_p sum_n cap_cmim w=3.8u l=3.8u $ across the pair, so it counts twice: tau 0.53 ns with the loads and drains

* CONVERTER AND BUFFER
XMB1 conv_bias en vtail vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ passes the tail bias while enabled
XMB2 conv_bias en_b vtail vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ PMOS half of the bias gate
XMB3 conv_bias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ grounds the converter tail when disabled
XIEN en_b en vdd vss sg13g2_inv_1 $ enable complement
XCONV sum_p sum_n conv_bias conv vdd vss dll_c2c $ shared CML-to-CMOS converter
XBUF1 drive conv vdd vss sg13g2_inv_2 $ fanout of about 4 from the converter
XBUF2 dqs_clk drive vdd vss sg13g2_inv_4 $ drives 30 fF and a buf_4 input with sharp edges
.ends
