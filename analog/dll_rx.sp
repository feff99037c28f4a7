.subckt dll_rx ck_p ck_n en vtail out_p out_n ref ref_n vdd vss

* The clock is AC coupled. At a 0.6 V common mode neither pair fits: an NMOS pair
* leaves its tail under 0.1 V and a PMOS pair, even with its well at the source, leaves
* its tail under 0.1 V at 1.14 V. A coupled NMOS pair biased at 3/4 vdd keeps both in
* saturation at every corner and ignores the incoming common mode.

* ENABLE
XMI1 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static inverter, drives gate loads only
XMI2 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the NMOS width for a balanced inverter
XMG1 tgate en vtail vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pass gate to the tail gates, carries no DC current
XMG2 tgate en_b vtail vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ PMOS half of the pass gate
XMG3 tgate en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the tails off in standby
XCT tgate vss cap_cmim w=6u l=6u $ 54 fF keeps tail-drain kickback off the shared vtail net

* INPUT BIAS
XRT vdd vcm vss rppd w=0.5u l=25.4u b=0 $ 13 kohm upper leg, vcm = 3/4 vdd
XRB vcm vcm_low vss rppd w=0.5u l=77u b=0 $ 39 kohm lower leg, 23 uA total
XMS vcm_low en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ opens the divider in standby, on-resistance small against 39 kohm
XCM vcm vss cap_cmim w=10u l=10u $ 150 fF holds vcm against the antiphase bias currents

* COUPLING
XCP ck_p gate_p cap_cmim w=18u l=18u $ 486 fF, 39 kohm times this is 19 ns, so droop over a 1.25 ns half period stays below 7%
XCN ck_n gate_n cap_cmim w=18u l=18u $ twin of XCP
XRP gate_p vcm vss rppd w=0.5u l=77u b=0 $ 39 kohm, high against the 0.5 pF coupling
XRN gate_n vcm vss rppd w=0.5u l=77u b=0 $ twin of XRP

* CML GATE
XM1 out_n gate_p tail vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ minimum length and 100 uA per side for high gm at the crossing
XM2 out_p gate_n tail vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ twin of XM1
XMT tail tgate vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ eight unit fingers, 200 uA
XRLP vdd out_p vss rppd w=1u l=7.2u b=0 $ 2 kohm, eight units of the replica load drop 0.4 V at 200 uA, same geometry as the stage loads
XRLN vdd out_n vss rppd w=1u l=7.2u b=0 $ twin of XRLP

* REFERENCE CONVERTERS
XREF out_p out_n tgate ref vdd vss dll_c2c $ same converter as the PFD's ph4 path, rises with ck
XREFN out_n out_p tgate ref_n vdd vss dll_c2c $ inputs swapped, rises half a period later
.ends
