.subckt dll_duty_dac code0 code1 code2 code3 code4 code5 vtail out_p out_n vdd vss

* REFERENCE FROM VTAIL
* Four quarter-unit devices in series act as one device of four times the length, so the
* reference keeps the unit mirror's length and follows vtail over the corners within a few
* percent. A single narrow or long device strayed by 25%.
XB1 vbp vtail b1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ quarter unit, 1 um2 of gate on vtail for the whole stack
XB2 b1 vtail b2 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XB1
XB3 b2 vtail b3 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XB1
XB4 b3 vtail vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XB1, the stack carries about 1.4 uA
XP1 vbp vbp vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=3 ad=0.34p as=0.34p pd=3.36u ps=3.36u $ 3 fingers of 0.5/0.5 um, small gates so that vbp follows vtail at a wake
XP2 vcas vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=5 ad=0.51p as=0.51p pd=5.04u ps=5.04u $ 5 fingers, 5/3 of the reference into the cell diode, keeps 0.16 V across it at slow

* CASCODE AND CELL BIAS
XNC vcas vcas vbn vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ its drop sets the cascode gate, the cascode source stays at 0.16 V or more at full current (fast)
XND vbn vbn vss vss sg13_lv_nmos w=0.6u l=1u ng=4 ad=0.102p as=0.153p pd=1.96u ps=2.94u $ 4 cell units, so one unit carries a quarter of the diode current

* CODE COMPLEMENTS
XI0P codeb0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum inverter, static code
XI0N codeb0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum inverter, static code
XI1P codeb1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XI0P
XI1N codeb1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XI0N
XI2P codeb2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XI0P
XI2N codeb2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XI0N
XI3P codeb3 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XI0P
XI3N codeb3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XI0N
XI4P codeb4 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XI0P
XI4N codeb4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XI0N
XI5P codeb5 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XI0P
XI5N codeb5 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XI0N

* CELLS
* Every cell is built from the same 0.15/1 um finger, 64 units in all with the fixed cell.
* The diode charges their gates at a wake with its own 2.4 uA, so a larger unit for
* better matching would slow the wake.
XU0 c0 vbn vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit, about 0.58 uA at typical, near threshold
XU1 c1 vbn vss vss sg13_lv_nmos w=0.3u l=1u ng=2 ad=0.051p as=0.102p pd=0.98u ps=1.96u $ 2 units
XU2 c2 vbn vss vss sg13_lv_nmos w=0.6u l=1u ng=4 ad=0.102p as=0.153p pd=1.96u ps=2.94u $ 4 units
XU3 c3 vbn vss vss sg13_lv_nmos w=1.2u l=1u ng=8 ad=0.204p as=0.255p pd=3.92u ps=4.9u $ 8 units
XU4 c4 vbn vss vss sg13_lv_nmos w=2.4u l=1u ng=16 ad=0.408p as=0.459p pd=7.84u ps=8.82u $ 16 units
XU5 c5 vbn vss vss sg13_lv_nmos w=4.8u l=1u ng=32 ad=0.816p as=0.867p pd=15.68u ps=16.66u $ 32 units, the sign cell
XUF cf vbn vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit, fixed into out_p so that code 0 is balanced

* SWITCHES
* The switches' junctions load the cascode sources, and through the cascodes' output
* conductance they show on out_p and out_n, so they are kept small. The sign cell is
* steered the other way: code5 high sends it to out_p.
XS0P sp codeb0 c0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, drops about 4 mV; the larger cells' switches drop up to 28 mV at slow
XS0N sn code0 c0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XS0P
XS1P sp codeb1 c1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XS0P
XS1N sn code1 c1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XS0P
XS2P sp codeb2 c2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XS0P
XS2N sn code2 c2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XS0P
XS3P sp codeb3 c3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 8 units, twice the minimum
XS3N sn code3 c3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as XS3P
XS4P sp codeb4 c4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 16 units
XS4N sn code4 c4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XS4P
XS5P sp code5 c5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 32 units
XS5N sn codeb5 c5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as XS5P
XSFP sp vdd cf vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ always on, same drop as the unit switches
XSFN sn vss cf vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ always off, balances the junctions on sn

* CASCODES
XKP out_p vcas sp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ the only device on out_p, 1.3 to 1.6 fF with its source's junctions seen through it; 1 um still carries the whole tail
XKN out_n vcas sn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XKP

.ends dll_duty_dac
