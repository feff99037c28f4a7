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
* Each step is two series pairs of unit devices, 25 uA on four times the unit area, so one step
* matches to about 2% where a single unit would give about 4%.
XMU0a step0 vtail mid0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU0b step0 vtail mid0 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU0c mid0 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU0d mid0 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU1a step1 vtail mid1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU1b step1 vtail mid1 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU1c mid1 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU1d mid1 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU2a step1 vtail mid2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU2b step1 vtail mid2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU2c mid2 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU2d mid2 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU3a step2 vtail mid3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU3b step2 vtail mid3 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU3c mid3 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU3d mid3 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU4a step2 vtail mid4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU4b step2 vtail mid4 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU4c mid4 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU4d mid4 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU5a step2 vtail mid5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU5b step2 vtail mid5 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU5c mid5 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU5d mid5 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU6a step2 vtail mid6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU6b step2 vtail mid6 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU6c mid6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU6d mid6 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU7a step3 vtail mid7 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU7b step3 vtail mid7 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU7c mid7 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU7d mid7 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU8a step3 vtail mid8 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU8b step3 vtail mid8 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU8c mid8 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU8d mid8 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU9a step3 vtail mid9 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU9b step3 vtail mid9 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU9c mid9 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU9d mid9 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU10a step3 vtail mid10 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU10b step3 vtail mid10 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU10c mid10 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU10d mid10 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU11a step3 vtail mid11 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU11b step3 vtail mid11 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU11c mid11 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU11d mid11 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU12a step3 vtail mid12 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU12b step3 vtail mid12 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU12c mid12 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU12d mid12 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU13a step3 vtail mid13 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU13b step3 vtail mid13 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU13c mid13 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU13d mid13 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU14a step3 vtail mid14 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU14b step3 vtail mid14 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU14c mid14 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU14d mid14 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU15a step4 vtail mid15 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU15b step4 vtail mid15 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, upper half of a 2x2 step
XMU15c mid15 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step
XMU15d mid15 vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit mirror device, lower half of a 2x2 step

* BANK STEERING
XMO0 step0 odd0 bank_odd vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1 um a step keeps the drop near 30 mV for 25 uA
XMV0 step0 even0 bank_even vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twin of the odd-bank switch
XMO1 step1 odd1 bank_odd vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1 um a step keeps the drop near 30 mV for 50 uA
XMV1 step1 even1 bank_even vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twin of the odd-bank switch
XMO2 step2 odd2 bank_odd vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 1 um a step keeps the drop near 30 mV for 100 uA
XMV2 step2 even2 bank_even vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the odd-bank switch
XMO3 step3 odd3 bank_odd vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 1 um a step keeps the drop near 30 mV for 200 uA
XMV3 step3 even3 bank_even vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ twin of the odd-bank switch
XMO4 step4 code4 bank_odd vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1 um a step keeps the drop near 30 mV for 25 uA
XMV4 step4 even4 bank_even vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twin of the odd-bank switch

* PHASE SELECT
XMS0 tail0 pick0 bank_even vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ carries all 16 steps, 400 uA, with about 30 mV drop
XMS1 tail1 pick1 bank_odd vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ carries all 16 steps, 400 uA, with about 30 mV drop
XMS2 tail2 pick2 bank_even vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ carries all 16 steps, 400 uA, with about 30 mV drop
XMS3 tail3 pick3 bank_odd vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ carries all 16 steps, 400 uA, with about 30 mV drop
XMS4 tail4 pick4 bank_even vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ carries all 16 steps, 400 uA, with about 30 mV drop
XMS5 tail5 pick5 bank_odd vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ carries all 16 steps, 400 uA, with about 30 mV drop
XMS6 tail6 pick6 bank_even vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ carries all 16 steps, 400 uA, with about 30 mV drop
XMS7 tail7 pick7 bank_odd vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ carries all 16 steps, 400 uA, with about 30 mV drop

* INPUT PAIRS
XMP0a sum_n ph1_p tail0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 400 uA fully within the 0.4 V CML swing
XMP0b sum_p ph1_n tail0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above
XMP1a sum_n ph2_p tail1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 400 uA fully within the 0.4 V CML swing
XMP1b sum_p ph2_n tail1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above
XMP2a sum_n ph3_p tail2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 400 uA fully within the 0.4 V CML swing
XMP2b sum_p ph3_n tail2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above
XMP3a sum_n ph4_p tail3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 400 uA fully within the 0.4 V CML swing
XMP3b sum_p ph4_n tail3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above
XMP4a sum_n ph1_n tail4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 400 uA fully within the 0.4 V CML swing
XMP4b sum_p ph1_p tail4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above
XMP5a sum_n ph2_n tail5 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 400 uA fully within the 0.4 V CML swing
XMP5b sum_p ph2_p tail5 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above
XMP6a sum_n ph3_n tail6 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 400 uA fully within the 0.4 V CML swing
XMP6b sum_p ph3_p tail6 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above
XMP7a sum_n ph4_n tail7 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ switches 400 uA fully within the 0.4 V CML swing
XMP7b sum_p ph4_p tail7 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the device above

* SUMMING LOAD
XRLP vdd sum_p vss rppd w=8u l=31.2u b=0 $ 1/16 of the replica unit load, 1 kOhm drops 0.4 V at 16 units
XRLN vdd sum_n vss rppd w=8u l=31.2u b=0 $ twin of XRLP
XCS sum_p sum_n cap_cmim w=12.5u l=12.5u $ across the pair, so it counts twice: tau about 0.55 ns with the loads

* CONVERTER AND BUFFER
XMB1 conv_bias en vtail vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ passes the tail bias while enabled
XMB2 conv_bias en_b vtail vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ PMOS half of the bias gate
XMB3 conv_bias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ grounds the converter tail when disabled
XIEN en_b en vdd vss sg13g2_inv_1 $ enable complement
XCONV sum_p sum_n conv_bias conv vdd vss dll_c2c $ shared CML-to-CMOS converter
XBUF1 drive conv vdd vss sg13g2_inv_2 $ fanout of about 4 from the converter
XBUF2 dqs_clk drive vdd vss sg13g2_inv_4 $ drives 30 fF and a buf_4 input with sharp edges
.ends
