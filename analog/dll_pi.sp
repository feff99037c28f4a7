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

* TAIL REFERENCE
* The steps are long devices, which would not track the short vtail diode over the corners.
* One vtail unit is therefore copied into a diode of eight step units, and the steps mirror that.
XMR1 ref vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one vtail unit, 25 uA
XMR2 ref ref vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=4.68u ps=9.36u $ diode, long for matching with XMR3
XMR3 unit ref vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=4.68u ps=9.36u $ 1:1 copy of the 25 uA
XMR4 unit unit vss vss sg13_lv_nmos w=16u l=4u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u $ eight step units, so one unit carries 3.125 uA

* TAIL STEPS
* Binary-weighted, 3.125 uA a unit. At 50 uA in all the input pairs switch fully on the
* line's slow edges at every weight, so the phase that a pair adds does not move with its
* weight (at 400 uA it did, by up to 1.5 LSB).
XMU0 step0 unit vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one unit, 8 um2 keeps the unit sigma under 3%
XMU1 step1 unit vss vss sg13_lv_nmos w=4u l=4u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ two units
XMU2 step2 unit vss vss sg13_lv_nmos w=8u l=4u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ four units
XMU3 step3 unit vss vss sg13_lv_nmos w=16u l=4u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u $ eight units
XMU4 step4 unit vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one unit, the extra step of the odd bank

* BANK STEERING
XMO0 step0 odd0 bank_odd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ width follows the step, so every mirror sees the same drain voltage
XMV0 step0 even0 bank_even vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ twin of the odd-bank switch
XMO1 step1 odd1 bank_odd vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the bit 0 switch for twice the current
XMV1 step1 even1 bank_even vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twin of the odd-bank switch
XMO2 step2 odd2 bank_odd vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ four times the bit 0 switch. At 0.5 um bit 2 lost about 0.2 of a unit and every carry into it fell short
XMV2 step2 even2 bank_even vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twin of the odd-bank switch
XMO3 step3 odd3 bank_odd vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ eight times the bit 0 switch
XMV3 step3 even3 bank_even vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of the odd-bank switch
XMO4 step4 code4 bank_odd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ extra step, as the bit 0 switch
XMV4 step4 even4 bank_even vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ twin of the odd-bank switch

* BANK KEEPERS
* About 60 nA keeps a zero-weight bank and its pair's tail near their working level, so a code
* change does not start from a floating node.
XKO bank_odd vtail vss vss sg13_lv_nmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ about 2% of a unit step at every corner, so the boundary steps move by a few percent of an LSB
XKE bank_even vtail vss vss sg13_lv_nmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ twin of XKO

* PHASE SELECT
XMS0 tail0 pick0 bank_even vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded mirrors
XMS1 tail1 pick1 bank_odd vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded mirrors
XMS2 tail2 pick2 bank_even vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded mirrors
XMS3 tail3 pick3 bank_odd vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded mirrors
XMS4 tail4 pick4 bank_even vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded mirrors
XMS5 tail5 pick5 bank_odd vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded mirrors
XMS6 tail6 pick6 bank_even vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded mirrors
XMS7 tail7 pick7 bank_odd vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries all 16 steps, 50 uA, above cascoded mirrors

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
* No capacitor across the load. The line's phases overlap for most of the 234 ps between them,
* so the pairs' currents already interpolate, and every femtofarad here made the first steps of
* an octant longer than the last ones.
XRLP vdd sum_p vss rppd w=1u l=31.2u b=0 $ 8 kOhm drops about 0.4 V at 16 steps
XRLN vdd sum_n vss rppd w=1u l=31.2u b=0 $ twin of XRLP

* CONVERTER AND BUFFER
XMB1 conv_bias en vtail vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ passes the tail bias while enabled
XMB2 conv_bias en_b vtail vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ PMOS half of the bias gate
XMB3 conv_bias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ grounds the converter tail when disabled
XIEN en_b en vdd vss sg13g2_inv_1 $ enable complement
XCONV sum_p sum_n conv_bias conv vdd vss dll_c2c $ shared CML-to-CMOS converter
XBUF1 drive conv vdd vss sg13g2_inv_2 $ fanout of about 4 from the converter
XBUF2 dqs_clk drive vdd vss sg13g2_inv_4 $ drives 30 fF and a buf_4 input with sharp edges
.ends
