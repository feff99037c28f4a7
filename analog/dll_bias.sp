.subckt dll_bias en vctl ifast islow vmid vtail vcp vlo vhi vdd vss

* ENABLE
XIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic inverter, drives only switch gates
XIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic inverter, drives only switch gates

* AMPLIFIER BIAS
* Resistor-fed so that the replica loop starts without a start-up circuit.
XSB rbt enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ standby switch, drop small against the resistor
XRB rbt nb vss rppd w=0.5u l=180u b=0 $ about 80 kohm for 10 uA into the diode
XNB nb nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit geometry, mirrored 1:1 into the amplifier tail
XNBD nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ standby pull-down

* START-UP PULSE
* kick is high for about 3.4 ns after en rises. It parks vtail, vbp, ifast, islow, the swing
* amplifier's om, the sum amplifier's um and vbs, and ties the pair sources st and sq to the
* string copy, so the loops only trim a few millivolts instead of slewing the large gate loads.
* Each park is fed through a switch at a rail, which is strong at every corner, and its diodes
* are tied to the parked node by a switch whose charge a dummy takes back.
XKR en dly vss rppd w=0.5u l=46u b=0 $ about 24 kohm, with XKC sets the pulse width
XKC dly vss cap_cmim w=10u l=10u $ 150 fF, pulse about 3.4 ns typical and 4.2 ns slow
XKIP dlyb dly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic inverter
XKIN dlyb dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic inverter
XKP1 kickb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NAND pull-up
XKP2 kickb dlyb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NAND pull-up
XKN1 kickb en kn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NAND series pull-down
XKN2 kn dlyb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NAND series pull-down
XKOP kick kickb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u $ sharp edges on the start-up switch gates, so both branches of each park open together
XKON kick kickb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ NMOS half of the driver

* vtail: eight unit diodes fed with eight units of current while kick is high
XKTS ktr kickb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ feed switch at vdd, full gate drive at the slow corner
XKTR ktr vtail vss rppd w=1u l=7u b=0 $ about 2 kohm, 330 uA; the diodes at a tail's drain voltage need more than 25 uA a unit, and the replica of the stage pair puts vtail 16 mV higher than a wide input device did
XKTD ktd vtail vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=2.72p as=3.4p pd=21.36u ps=26.7u $ eight unit devices, diodes through XKTN, park vtail at the 25 uA unit level
XKTN ktd kick vtail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drain switch, its source on vtail
XKTX vtail kickb vtail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ dummy, half the channel charge of XKTN from each side
XKTU ktd kickb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the diode drains at vss outside the pulse, so no node floats in standby

* vbp: forty PMOS mirror fingers at 5 uA each while kick is high
XKBN kbr kick vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=4.68u ps=9.36u $ feed switch at vss
XKBR kbd kbr vss rppd w=1u l=8u b=0 $ about 2.2 kohm from the diode side, so the tie carries only what vbp's own loads draw
XKBD kbd kbd vdd vdd sg13_lv_pmos w=160u l=1u ng=40 ad=27.2p as=28.56p pd=174u ps=182.7u $ forty PMOS mirror fingers, their gates leave vbp after the pulse, which then settles faster
XKBP kbd kick vbp vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=4.68u ps=9.36u $ NMOS half of the tie between the diodes and vbp
XKBQ kbd kickb vbp vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=18.72u ps=24.72u $ PMOS half of the tie, XKBP alone is weak near 0.65 V at the slow corner
XKBU kbd kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the diode drains at vdd outside the pulse

* ifast and islow: eight unit diodes each, at the x = 0.5 level
XKFS kfr kickb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ feed switch at vdd
XKFR kfr kfd vss rppd w=1u l=30u b=0 $ about 7.8 kohm, 100 uA, with the pair's 25 uA about 12.5 uA a unit
XKFD kfd kfd vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=2.72p as=3.4p pd=21.36u ps=26.7u $ eight unit diodes, kept off ifast after the pulse so its pole stays where it was
XKFN kfd kick ifast vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ tie, carries only the pair's current
XKFX ifast kickb ifast vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ dummy, half of XKFN
XKFU kfd kickb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the diodes at vss outside the pulse
XKGS kgr kickb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ feed switch at vdd
XKGR kgr kgd vss rppd w=1u l=30u b=0 $ as XKFR
XKGD kgd kgd vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=2.72p as=3.4p pd=21.36u ps=26.7u $ as XKFD
XKGN kgd kick islow vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as XKFN
XKGX islow kickb islow vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ dummy, half of XKGN
XKGU kgd kickb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XKFU

* vref, vhii, vmid and vloi: a copy of the string at an eighth of its resistance while kick
* is high, so that the pair and driver sources cannot pull the taps
XKDS kdtop kickb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=18.72u ps=24.72u $ feeds the copy only during the pulse
XKD1 kdtop kref vss rppd w=8u l=48u b=0 $ as XD1 at eight times the width
XKD2 kref khii vss rppd w=8u l=31.4u b=0 $ as XD2
XKD3 khii kmid vss rppd w=8u l=20.6u b=0 $ as XD3
XKD4 kmid kloi vss rppd w=8u l=20.7u b=0 $ as XD4
XKD5 kloi vss vss rppd w=8u l=27.3u b=0 $ as XD5
XKRP vref kickb kref vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ties vref to the copy
XKHP vhii kickb khii vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ties vhii to the copy
XKSTP st kickb kref vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ st sits within 20 mV of vref at every corner, so the pair is on from early in the pulse
XKSQP sq kickb kref vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sq sits at st, so the sum loop's replica is on as well
XKMN vmid kick kmid vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ties vmid to the copy
XKLN vloi kick kloi vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ties vloi to the copy

* SWING REFERENCE AND WINDOW
* One rppd string sets vref at vdd/3 below vdd (the CML swing) and vmid at 0.32 vdd. The
* window ends vhii and vloi come from a second string of the same segments, so the code-step
* kicks that the ladder followers' input pairs take back onto their gates stay off vmid and
* vref. The vhii and vloi taps are placed where the pair, measured through stage tail mirrors
* at typical, gives x = 0.9 and 0.1.
XSD dtop enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=18.72u ps=24.72u $ standby switch at the top, so every tap and the amplifier inputs sit at 0 V when off
XD1 dtop vref vss rppd w=1u l=48u b=0 $ one third of the string less the amplifier offset, sets the swing to vdd/3
XD2 vref dhi vss rppd w=1u l=31.4u b=0 $ as XW2, keeps the vmid ratio of the window string
XD3 dhi vmid vss rppd w=1u l=20.6u b=0 $ puts vmid at 0.32 vdd, low in the supply for pair headroom
XD4 vmid dlo vss rppd w=1u l=20.7u b=0 $ as XW4
XD5 dlo vss vss rppd w=1u l=27.3u b=0 $ bottom of the string, about 38 kohm in all, low enough that the pair kicks on vmid die out within a few ns
XSW wtop enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=18.72u ps=24.72u $ standby switch of the window string, as XSD
XW1 wtop wref vss rppd w=1u l=48u b=0 $ as XD1, the same segments so both strings track in ratio
XW2 wref vhii vss rppd w=1u l=31.4u b=0 $ puts vhii at 0.4575 vdd
XW3 vhii wmid vss rppd w=1u l=20.6u b=0 $ as XD3
XW4 wmid vloi vss rppd w=1u l=20.7u b=0 $ puts vloi at 0.182 vdd, 0.2 V at 1.14 V
XW5 vloi vss vss rppd w=1u l=27.3u b=0 $ as XD5, bottom of the window string

* SWING AMPLIFIER
* A one-stage amplifier drives vtail directly, so the tail gates of the whole IP
* form its dominant pole. The 1:4 mirror lets the output source 80 uA while vtail
* charges after en.
XOT ot nb vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u $ 20 uA tail, twice the bias diode
XO1 om rep ot vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1 um keeps the replica node pole well above the vtail pole
XO2 vtail vref ot vss sg13_lv_nmos w=4u l=1u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u $ four fingers of XO1, matches the 1:4 mirror
XO3 om om vdd vdd sg13_lv_pmos w=3.2u l=0.5u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ the PMOS unit's current density, so om sits at vbp in balance, short for a fast om node
XO4 vtail om vdd vdd sg13_lv_pmos w=12.8u l=0.5u ng=4 ad=4.352p as=4.352p pd=28.32u ps=28.32u $ four fingers of XO3
XPUA om en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ standby pull-up
XPDV vtail enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ standby pull-down
XKOM om kick vbp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parks om at vbp during the pulse
XKOMP om kickb vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ complement of XKOM, cancels part of its charge

* CML REPLICA
* One 25 uA unit of a stage's switched pair at the pair's current density: a pair device of an
* eighth of the stage's 4/0.2 um, one tail unit, and eight 2 kohm stage-load segments in series
* for 16 kohm. Its tail node and load then sit where a stage's do, so the stages swing what the
* replica sets. A gate of N units uses 1/N of this load.
XRL1 vdd rl1 vss rppd w=1u l=7.2u b=0 $ one stage-load segment, 2 kohm
XRL2 rl1 rl2 vss rppd w=1u l=7.2u b=0 $ stage-load segment
XRL3 rl2 rl3 vss rppd w=1u l=7.2u b=0 $ stage-load segment
XRL4 rl3 rl4 vss rppd w=1u l=7.2u b=0 $ stage-load segment
XRL5 rl4 rl5 vss rppd w=1u l=7.2u b=0 $ stage-load segment
XRL6 rl5 rl6 vss rppd w=1u l=7.2u b=0 $ stage-load segment
XRL7 rl6 rl7 vss rppd w=1u l=7.2u b=0 $ stage-load segment
XRL8 rl7 rep vss rppd w=1u l=7.2u b=0 $ eighth segment, 16 kohm and 0.4 V at 25 uA typical
XMI rep vdd ta vss sg13_lv_nmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ an eighth of the stage pair device at its 25 uA share, so ta sits at a stage's tail voltage
XMU ta vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one tail unit on the distributed vtail

* PMOS REFERENCE
XMI2 vbp vdd tc vss sg13_lv_nmos w=1u l=0.2u ng=2 ad=0.17p as=0.34p pd=1.68u ps=3.36u $ two replica pair devices, so the unit drain voltage matches
XMU2 tc vtail vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ two tail units, 50 uA for a fast PMOS reference node
XPR vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u $ ten 5 uA PMOS fingers, the PMOS mirror unit
XPU vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ standby pull-up, turns every PMOS source off

* PUMP REFERENCE
XPC vcp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=4.68u ps=9.36u $ two fingers, 10 uA
XMC vcp vcp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one unit at 10 uA
XPDC vcp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ standby pull-down

* STEERING PAIR
XPT st vbs vdd vdd sg13_lv_pmos w=36u l=1u ng=9 ad=6.8p as=6.8p pd=43.4u ps=43.4u $ nine fingers of the PMOS mirror unit, so vbs sits near vbp and the sum loop only trims
XRDF st sf vss rppd w=1u l=3.6u b=0 $ RD about 1 kohm, IB RD near 0.05 V keeps the tail node low
XRDS st ss vss rppd w=1u l=3.6u b=0 $ RD, matched to the other side
XPF ifast vctl sf sf sg13_lv_pmos w=40u l=0.5u ng=8 ad=13.6p as=13.6p pd=85.44u ps=85.44u $ wide for |VGS| near threshold, own well at the source
XPS islow vmid ss ss sg13_lv_pmos w=40u l=0.5u ng=8 ad=13.6p as=13.6p pd=85.44u ps=85.44u $ wide for |VGS| near threshold, own well at the source
XNF ifast ifast vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u $ two units, so one unit carries (1-x) 25 uA
XNS islow islow vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u $ two units, so one unit carries x 25 uA
XPDF ifast enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ standby pull-down
XPDS islow enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ standby pull-down

* SUM LOOP
* A quarter-scale copy of the steering pair at x = 0.5 feeds one diode unit, and two units
* mirrored from it under a replica load must drop the swing exactly as one vtail unit does.
* IB then follows the stage tails' drain voltage at every corner. The loop stays off the
* heavily loaded ifast and islow nodes, so it is fast and needs no compensation.
XQT sq vbs vdd vdd sg13_lv_pmos w=9u l=1u ng=2 ad=1.53p as=3.06p pd=5.18u ps=10.36u $ a quarter of XPT's width, the current of one pair side at x = 0.5 into half its diodes
XQR1 sq sq1 vss rppd w=1u l=3.6u b=0 $ twice RD in two matched segments, for half the current of a pair side
XQR2 sq1 sr vss rppd w=1u l=3.6u b=0 $ second segment of the replica RD
XQP vr vmid sr sr sg13_lv_pmos w=20u l=0.5u ng=4 ad=6.8p as=6.8p pd=42.72u ps=42.72u $ half of XPS at the same finger density, so sq sits at st
XQD vr vr vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one unit diode, at the density of XNF and XNS at x = 0.5
XQDD vr enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ standby pull-down
XRS1 vdd rs1 vss rppd w=1u l=7.2u b=0 $ as XRL1 to XRL8, one unit of load
XRS2 rs1 rs2 vss rppd w=1u l=7.2u b=0 $ stage-load segment
XRS3 rs2 rs3 vss rppd w=1u l=7.2u b=0 $ stage-load segment
XRS4 rs3 rs4 vss rppd w=1u l=7.2u b=0 $ stage-load segment
XRS5 rs4 rs5 vss rppd w=1u l=7.2u b=0 $ stage-load segment
XRS6 rs5 rs6 vss rppd w=1u l=7.2u b=0 $ stage-load segment
XRS7 rs6 rs7 vss rppd w=1u l=7.2u b=0 $ stage-load segment
XRS8 rs7 rsum vss rppd w=1u l=7.2u b=0 $ stage-load segment
XMI3 rsum vdd tsum vss sg13_lv_nmos w=1u l=0.2u ng=2 ad=0.17p as=0.34p pd=1.68u ps=3.36u $ two replica pair devices for the two units, a stage tail's drain voltage
XMQ tsum vr vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ two units, one ifast plus one islow unit at x = 0.5
XUT ut nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one bias unit, 10 uA tail for a loop well above the vtail loop
XU1 vbs rsum ut vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ short and narrow, little gate load on rsum and rep
XU2 um rep ut vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches XU1. Compares with rep, not vref, so the two amplifiers' offsets do not add
XU3 um um vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ one PMOS mirror finger at 5 uA, so the balanced output sits near vbp
XU4 vbs um vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches XU3
XKUN um kick vbp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ parks um at vbp during the pulse, so vbs is not pulled off vbp
XKUP um kickb vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ complement of XKUN
XUP vbs en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ standby pull-up, turns the pair's tail off
XKSN vbs kick vbp vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ parks vbs at vbp during the pulse, 4 um so that vbs keeps up with vbp
XKSP vbs kickb vbp vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ complement of XKSN, cancels part of its charge

* LADDER DRIVERS
* The DAC ladder draws about 14 uA from vhi into vlo, so each window end gets a
* two-stage follower. The vhi output stage is biased above the ladder current.
XLT blt vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=4.68u ps=9.36u $ two fingers, 10 uA first stage
XLA lom vlo blt blt sg13_lv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u $ wide input pair, low VGS at 0.25 V input
XLB lo1 vloi blt blt sg13_lv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u $ wide input pair, low VGS at 0.25 V input
XLM1 lom lom vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load at 5 uA
XLM2 lo1 lom vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load at 5 uA
XLO vlo lo1 vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u $ output sink, takes the ladder current
XLP vlo vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ one finger, 5 uA keeps the output stage on without a ladder
XLC lo1 vlo cap_cmim w=10u l=10u $ Miller compensation
XLD vlo enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ standby pull-down

XHT bht vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=4.68u ps=9.36u $ two fingers, 10 uA first stage
XHA hom vhi bht bht sg13_lv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u $ wide input pair, tail keeps headroom at 0.5 V input
XHB ho1 vhii bht bht sg13_lv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u $ wide input pair, tail keeps headroom at 0.5 V input
XHM1 hom hom vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load at 5 uA
XHM2 ho1 hom vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load at 5 uA
XHO vhi ho1 vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u $ output sink for the source current not taken by the ladder
XHP vhi vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=5.44p as=6.8p pd=37.36u ps=46.7u $ eight fingers, 40 uA, so 26 uA beyond the ladder current charges vhi after en
XHC ho1 vhi cap_cmim w=10u l=10u $ Miller compensation
XHD vhi enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ standby pull-down

.ends
