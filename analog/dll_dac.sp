.subckt dll_dac code0 code1 code2 code3 code4 code5 en preset vlo vhi dac vctl vdd vss

* LADDER
* 63 equal segments, so tap 0 is vlo, tap 63 is vhi and one LSB is (vhi - vlo)/63.
XR0 vlo tap1 vss rppd w=1u l=1.3u b=0 $ wide and long enough for 1% matching, 63 give about 25 kohm
XR1 tap1 tap2 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR2 tap2 tap3 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR3 tap3 tap4 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR4 tap4 tap5 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR5 tap5 tap6 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR6 tap6 tap7 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR7 tap7 tap8 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR8 tap8 tap9 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR9 tap9 tap10 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR10 tap10 tap11 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR11 tap11 tap12 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR12 tap12 tap13 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR13 tap13 tap14 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR14 tap14 tap15 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR15 tap15 tap16 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR16 tap16 tap17 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR17 tap17 tap18 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR18 tap18 tap19 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR19 tap19 tap20 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR20 tap20 tap21 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR21 tap21 tap22 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR22 tap22 tap23 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR23 tap23 tap24 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR24 tap24 tap25 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR25 tap25 tap26 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR26 tap26 tap27 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR27 tap27 tap28 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR28 tap28 tap29 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR29 tap29 tap30 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR30 tap30 tap31 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR31 tap31 tap32 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR32 tap32 tap33 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR33 tap33 tap34 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR34 tap34 tap35 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR35 tap35 tap36 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR36 tap36 tap37 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR37 tap37 tap38 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR38 tap38 tap39 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR39 tap39 tap40 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR40 tap40 tap41 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR41 tap41 tap42 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR42 tap42 tap43 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR43 tap43 tap44 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR44 tap44 tap45 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR45 tap45 tap46 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR46 tap46 tap47 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR47 tap47 tap48 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR48 tap48 tap49 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR49 tap49 tap50 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR50 tap50 tap51 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR51 tap51 tap52 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR52 tap52 tap53 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR53 tap53 tap54 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR54 tap54 tap55 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR55 tap55 tap56 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR56 tap56 tap57 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR57 tap57 tap58 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR58 tap58 tap59 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR59 tap59 tap60 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR60 tap60 tap61 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR61 tap61 tap62 vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0
XR62 tap62 vhi vss rppd w=1u l=1.3u b=0 $ unit segment, same as XR0

* CODE COMPLEMENTS
XIC0 codeb0 code0 vdd vss sg13g2_inv_1 $ smallest cell, drives at most 64 switch gates
XIC1 codeb1 code1 vdd vss sg13g2_inv_1 $ smallest cell, drives at most 64 switch gates
XIC2 codeb2 code2 vdd vss sg13g2_inv_1 $ smallest cell, drives at most 64 switch gates
XIC3 codeb3 code3 vdd vss sg13g2_inv_1 $ smallest cell, drives at most 64 switch gates
XIC4 codeb4 code4 vdd vss sg13g2_inv_1 $ smallest cell, drives at most 64 switch gates
XIC5 codeb5 code5 vdd vss sg13g2_inv_1 $ smallest cell, drives at most 64 switch gates

* SELECTION TREE
* Binary tree of NMOS switches. A PMOS is added only where the input can carry tap 48
* or above, because the NMOS alone is weak near the top of the window.
XMN0_0a vlo codeb0 s0_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4 um puts the top tap behind about 6 kohm at typical
XMN0_0b tap1 code0 s0_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_1a tap2 codeb0 s0_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_1b tap3 code0 s0_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_2a tap4 codeb0 s0_2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_2b tap5 code0 s0_2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_3a tap6 codeb0 s0_3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_3b tap7 code0 s0_3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_4a tap8 codeb0 s0_4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_4b tap9 code0 s0_4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_5a tap10 codeb0 s0_5 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_5b tap11 code0 s0_5 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_6a tap12 codeb0 s0_6 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_6b tap13 code0 s0_6 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_7a tap14 codeb0 s0_7 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_7b tap15 code0 s0_7 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_8a tap16 codeb0 s0_8 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_8b tap17 code0 s0_8 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_9a tap18 codeb0 s0_9 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_9b tap19 code0 s0_9 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_10a tap20 codeb0 s0_10 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_10b tap21 code0 s0_10 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_11a tap22 codeb0 s0_11 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_11b tap23 code0 s0_11 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_12a tap24 codeb0 s0_12 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_12b tap25 code0 s0_12 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_13a tap26 codeb0 s0_13 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_13b tap27 code0 s0_13 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_14a tap28 codeb0 s0_14 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_14b tap29 code0 s0_14 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_15a tap30 codeb0 s0_15 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_15b tap31 code0 s0_15 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_16a tap32 codeb0 s0_16 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_16b tap33 code0 s0_16 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_17a tap34 codeb0 s0_17 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_17b tap35 code0 s0_17 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_18a tap36 codeb0 s0_18 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_18b tap37 code0 s0_18 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_19a tap38 codeb0 s0_19 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_19b tap39 code0 s0_19 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_20a tap40 codeb0 s0_20 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_20b tap41 code0 s0_20 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_21a tap42 codeb0 s0_21 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_21b tap43 code0 s0_21 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_22a tap44 codeb0 s0_22 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_22b tap45 code0 s0_22 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_23a tap46 codeb0 s0_23 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_23b tap47 code0 s0_23 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN0_24a tap48 codeb0 s0_24 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_24a tap48 code0 s0_24 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ passes the top of the window, where the NMOS is weak
XMN0_24b tap49 code0 s0_24 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_24b tap49 codeb0 s0_24 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN0_25a tap50 codeb0 s0_25 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_25a tap50 code0 s0_25 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN0_25b tap51 code0 s0_25 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_25b tap51 codeb0 s0_25 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN0_26a tap52 codeb0 s0_26 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_26a tap52 code0 s0_26 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN0_26b tap53 code0 s0_26 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_26b tap53 codeb0 s0_26 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN0_27a tap54 codeb0 s0_27 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_27a tap54 code0 s0_27 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN0_27b tap55 code0 s0_27 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_27b tap55 codeb0 s0_27 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN0_28a tap56 codeb0 s0_28 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_28a tap56 code0 s0_28 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN0_28b tap57 code0 s0_28 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_28b tap57 codeb0 s0_28 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN0_29a tap58 codeb0 s0_29 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_29a tap58 code0 s0_29 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN0_29b tap59 code0 s0_29 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_29b tap59 codeb0 s0_29 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN0_30a tap60 codeb0 s0_30 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_30a tap60 code0 s0_30 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN0_30b tap61 code0 s0_30 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_30b tap61 codeb0 s0_30 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN0_31a tap62 codeb0 s0_31 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_31a tap62 code0 s0_31 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN0_31b vhi code0 s0_31 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP0_31b vhi codeb0 s0_31 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN1_0a s0_0 codeb1 s1_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_0b s0_1 code1 s1_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_1a s0_2 codeb1 s1_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_1b s0_3 code1 s1_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_2a s0_4 codeb1 s1_2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_2b s0_5 code1 s1_2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_3a s0_6 codeb1 s1_3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_3b s0_7 code1 s1_3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_4a s0_8 codeb1 s1_4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_4b s0_9 code1 s1_4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_5a s0_10 codeb1 s1_5 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_5b s0_11 code1 s1_5 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_6a s0_12 codeb1 s1_6 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_6b s0_13 code1 s1_6 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_7a s0_14 codeb1 s1_7 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_7b s0_15 code1 s1_7 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_8a s0_16 codeb1 s1_8 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_8b s0_17 code1 s1_8 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_9a s0_18 codeb1 s1_9 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_9b s0_19 code1 s1_9 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_10a s0_20 codeb1 s1_10 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_10b s0_21 code1 s1_10 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_11a s0_22 codeb1 s1_11 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_11b s0_23 code1 s1_11 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN1_12a s0_24 codeb1 s1_12 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP1_12a s0_24 code1 s1_12 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN1_12b s0_25 code1 s1_12 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP1_12b s0_25 codeb1 s1_12 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN1_13a s0_26 codeb1 s1_13 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP1_13a s0_26 code1 s1_13 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN1_13b s0_27 code1 s1_13 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP1_13b s0_27 codeb1 s1_13 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN1_14a s0_28 codeb1 s1_14 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP1_14a s0_28 code1 s1_14 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN1_14b s0_29 code1 s1_14 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP1_14b s0_29 codeb1 s1_14 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN1_15a s0_30 codeb1 s1_15 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP1_15a s0_30 code1 s1_15 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN1_15b s0_31 code1 s1_15 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP1_15b s0_31 codeb1 s1_15 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN2_0a s1_0 codeb2 s2_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN2_0b s1_1 code2 s2_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN2_1a s1_2 codeb2 s2_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN2_1b s1_3 code2 s2_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN2_2a s1_4 codeb2 s2_2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN2_2b s1_5 code2 s2_2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN2_3a s1_6 codeb2 s2_3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN2_3b s1_7 code2 s2_3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN2_4a s1_8 codeb2 s2_4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN2_4b s1_9 code2 s2_4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN2_5a s1_10 codeb2 s2_5 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN2_5b s1_11 code2 s2_5 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN2_6a s1_12 codeb2 s2_6 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP2_6a s1_12 code2 s2_6 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN2_6b s1_13 code2 s2_6 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP2_6b s1_13 codeb2 s2_6 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN2_7a s1_14 codeb2 s2_7 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP2_7a s1_14 code2 s2_7 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN2_7b s1_15 code2 s2_7 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP2_7b s1_15 codeb2 s2_7 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN3_0a s2_0 codeb3 s3_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN3_0b s2_1 code3 s3_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN3_1a s2_2 codeb3 s3_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN3_1b s2_3 code3 s3_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN3_2a s2_4 codeb3 s3_2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN3_2b s2_5 code3 s3_2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN3_3a s2_6 codeb3 s3_3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP3_3a s2_6 code3 s3_3 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN3_3b s2_7 code3 s3_3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP3_3b s2_7 codeb3 s3_3 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN4_0a s3_0 codeb4 s4_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN4_0b s3_1 code4 s4_0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN4_1a s3_2 codeb4 s4_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN4_1b s3_3 code4 s4_1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP4_1b s3_3 codeb4 s4_1 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch
XMN5_0a s4_0 codeb5 dac vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMN5_0b s4_1 code5 dac vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as the first NMOS switch
XMP5_0b s4_1 codeb5 dac vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as the first PMOS switch

* FOLLOWER ENABLE
XEN fonx en preset vdd vss sg13g2_nand2_1 $ smallest cell, drives one inverter
XEI fon fonx vdd vss sg13g2_inv_2 $ drives the NMOS switch gates, about 60 fF
XEF fonb fon vdd vss sg13g2_inv_4 $ drives the PMOS switch gates, about 0.2 pF, within 0.1 ns
XEB enb en vdd vss sg13g2_inv_1 $ smallest cell, drives two pull-down gates
XEP park enb preset vdd vss sg13g2_nor2_1 $ smallest cell, high while en is high and preset low
XEPB parkb park vdd vss sg13g2_inv_1 $ smallest cell, drives one small switch gate

* FOLLOWER REFERENCE
* The reference, the cascode gates and an eighth of the tail stay on while en is high, so
* the amplifier already follows the tap when preset rises. Turning the whole amplifier on
* at preset cost about 2.5 ns of wake and kicked the tap by up to 0.2 V.
XMPB pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ a quarter of the switched tail, short so the reference wakes in a few ns
XRB1 pb vcp vss rppd w=1u l=24u b=0 $ 6.3 kohm puts the PMOS cascode gate 0.3 V under pb
XRB2 vcp rb vss rppd w=1u l=21u b=0 $ with XRB1 about 12 kohm, sets 50 uA from vdd minus one PMOS gate drop
XMNE rb en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drops under 10 mV at 50 uA
XMPU pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ only holds the bias gate at vdd in standby

* CASCODE BIASES
* Each cascode gate sits one mirror gate drop plus I*R from its rail. The NMOS mirrors keep
* about 0.15 V across them. The PMOS mirrors keep about 0.3 V, because at the slow corner
* their overdrive at preset current is near 0.3 V, and with 0.15 V they sat in triode and
* their gate had to swing 0.4 V after a fall from vdd. I*R tracks because the reference
* current is set by rppd too. The PMOS cascode gate is a tap of the reference resistor, above.
XMPB2 vcn pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ same as MPB, 50 uA for the cascode reference; with XCN the cascode gates need about 9 ns to wake (0.9 pF over 0.5 V at 50 uA, estimated)
XRCN vcn nb vss rppd w=1u l=11u b=0 $ 3 kohm gives about 0.15 V at 50 uA
XMNB nb nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ a mirror unit at its own current
XCN vcn vss cap_cmim w=25u l=25u $ 0.9 pF holds vcn against the output cascodes' gate kick at slew, which moves the offset at code 0
XCP vcp vdd cap_cmim w=18u l=18u $ 0.5 pF, the PMOS cascodes kick less

* INPUT PAIR
* A symmetrical OTA with a gain of 4 into cascoded output mirrors. With preset high the tail
* carries 225 uA, which slews the 2.5 pF on vctl at 0.15 to 0.2 V/ns. The inverting input
* is the amplifier's own output, before the switch, so vctl carries no gate while the pump
* holds it.
* Headroom at vhi (0.52 V at 1.14 V), slow and -40 C. MP1 and MP2 need 0.60 V of
* gate-source voltage at their full 112 uA, which would leave the tail and its switch about
* 0.02 V of the 0.62 V, and no PMOS pair at this current fits (0.56 V at 64/0.13). Settled
* at the top tap, the pair's source sits at 1.05 V, so the pair takes 0.54 V, the tail 0.08 V
* and its switch 0.01 V. The tail is in triode there and the pair runs below its preset
* current. The switched cap on fo (below) keeps the loop settling within 9 ns in that state.
XMPT ts pb tsw vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=10.88p as=10.88p pd=66.72u ps=66.72u $ four fingers of MPB, 200 uA for slew
XMPTS tsw fonb vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 ad=10.88p as=10.88p pd=66.72u ps=66.72u $ preset switch, as wide as the tail
XMPTI ts pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ half a finger of MPB, 25 uA idle tail
XMP1 d1 fo ts ts sg13_lv_pmos w=32u l=0.3u ng=4 ad=10.88p as=10.88p pd=66.72u ps=66.72u $ weak inversion keeps the source 0.15 V under vdd at a 0.55 V input
XMP2 d2 dac ts ts sg13_lv_pmos w=32u l=0.3u ng=4 ad=10.88p as=10.88p pd=66.72u ps=66.72u $ same as MP1
XMN1 n1 d1 vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ two mirror units, 100 uA a side at balance
XMN1C d1 vcn n1 vss sg13_lv_nmos w=32u l=0.3u ng=4 ad=10.88p as=10.88p pd=66.72u ps=66.72u $ cascode, short for a fast mirror node, wide so that MN4C keeps out of triode with fo at vlo
XMN2 n2 d2 vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ same as MN1
XMN2C d2 vcn n2 vss sg13_lv_nmos w=32u l=0.3u ng=4 ad=10.88p as=10.88p pd=66.72u ps=66.72u $ same as MN1C

* OUTPUT MIRRORS
XMN3 n3 d1 vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ one to one from MN1
XMN3C p3x vcn n3 vss sg13_lv_nmos w=32u l=0.3u ng=4 ad=10.88p as=10.88p pd=66.72u ps=66.72u $ same as MN1C
XRS p3 p3x vss rppd w=1u l=2.5u b=0 $ 0.8 kohm drops MN3C's drain toward fo at the bottom of the window, so MN3 and MN4 see closer drain voltages at code 0
XMP3 m3 p3 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ two mirror units at 100 uA
XMP3C p3 vcp m3 vdd sg13_lv_pmos w=16u l=0.3u ng=2 ad=5.44p as=5.44p pd=33.36u ps=33.36u $ cascode, short for a fast mirror node
XMP4 m4 p3 vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=10.88p as=10.88p pd=69.44u ps=69.44u $ four times MP3, sources 400 uA
XMP4C fp vcp m4 vdd sg13_lv_pmos w=64u l=0.3u ng=8 ad=21.76p as=21.76p pd=133.44u ps=133.44u $ four times MP3C
XMN4 n4 d2 vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=10.88p as=10.88p pd=69.44u ps=69.44u $ four times MN2, sinks 400 uA
XMN4C fn vcn n4 vss sg13_lv_nmos w=128u l=0.3u ng=16 ad=43.52p as=43.52p pd=266.88u ps=266.88u $ four times MN2C

* DISABLE
XMND1 d1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ only discharges a mirror gate in standby
XMND2 d2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ only discharges a mirror gate
XMPD3 p3 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ only charges a mirror gate

* OUTPUT STAGE SWITCHES
* With preset low the output stage is cut off at the cascode drains and fo is parked on the
* tap, so the pair stays balanced and no loop is closed. In standby fo is left to float, as
* a tap tied to it there made the operating points of a sleeping block fail to converge. Closed around only the drains on fo
* (about 0.1 pF), the idle amplifier ran a 4.6 ns limit cycle that moved the tap by 5 LSB.
* Cut at the mirror sources instead, the cascodes' floating sources loaded the tap for 20 ns.
XMPO fo fonb fp vdd sg13_lv_pmos w=64u l=0.13u ng=8 ad=21.76p as=21.76p pd=133.44u ps=133.44u $ about 20 mV at 400 uA, in series with the cascode
XMNO fo fon fn vss sg13_lv_nmos w=32u l=0.13u ng=4 ad=10.88p as=10.88p pd=66.72u ps=66.72u $ about 10 mV at 400 uA, in series with the cascode
XMPP fp fon vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the cut drain at vdd, so no node floats
XMNP fn fonb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the cut drain at vss
XMNK fo park dac vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ park switch, small to keep its drain off the tap
XMPK fo parkb dac vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ park switch, PMOS half for the top of the window

* OUTPUT SWITCH
XMNS fo fon vctl vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ about 100 ohm at the bottom of the window
XMPS fo fonb vctl vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=5.44p as=5.44p pd=33.36u ps=33.36u $ about 100 ohm at the top of the window

* OUTPUT COMPENSATION
* Near vhi the output switch has little gate drive, so fo sees the 2.5 pF on vctl only
* through several hundred ohms and the loop rang with a period of about 2 ns. A cap on fo
* makes fo the dominant pole there. It is switched in with the output switch, because fo
* parked on the tap with the cap on it slowed the tap's settling after a code step to a
* time constant of about 8 ns. The cap rests at vss in idle and standby, so preset draws
* C times vctl from vctl at turn-on (under 0.1 pC).
XMNC fo fon cx vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ as the output switch
XMPC fo fonb cx vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=5.44p as=5.44p pd=33.36u ps=33.36u $ as the output switch
XCFO cx vss cap_cmim w=10u l=10u $ about 0.15 pF, middle of the 8 to 12 um range that settles fastest at vhi
XMNH cx fonb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ only holds the cap at vss while it is switched out

.ends
