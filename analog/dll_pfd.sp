.subckt dll_pfd in_p in_n ph4_p ph4_n en vtail up dn vdd vss

* CONVERTERS
* The reference is the line's own input pair, taken through a twin of the ph4 converter
* with its inputs swapped, so ref_n rises with the falling edge of the line input. Both
* paths carry the same converter, the same load and no wire of their own.
Xconv ph4_p ph4_n vtail ph4 vdd vss dll_c2c $ ph4 path
Xconvref in_n in_p vtail ref_n vdd vss dll_c2c $ twin of Xconv, inputs swapped

* PHASE DETECTOR
* Two precharged edge cells with one reset gate. A cell's node a is precharged while its
* clock is low, the rising clock then discharges qb through the stack, and the reset
* discharges a, which pulls qb high and holds it there until the clock has fallen again.
* The kit flip-flops took 0.4 ns from clock to Q and 0.5 ns from reset to Q at the slow
* corner, so the reset loop outlasted a 600 MHz period for errors beyond 100 ps.
* An early ph4 means a short line, so ph4 sets up, which raises vctl and the delay.
XUP1 ua ph4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ precharge, weaker than XUR so that a reset wins while the clock is low
XUR ua rstd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ reset discharge of ua
XUP2 uqb ua vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ clears the cell once ua is low
XUN1 uqb ph4 um vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ evaluate stack, clock device on top
XUN2 um ua vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ evaluate stack
XUKP uqb up vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper, holds uqb high between edges
XUKN uqb up vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper, holds uqb low until the reset
XUOP up uqb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ output, drives the pump's switch drivers
XUON up uqb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ output

XDP1 da ref_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twin of XUP1
XDR da rstd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twin of XUR
XDP2 dqb da vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twin of XUP2
XDN1 dqb ref_n dm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twin of XUN1
XDN2 dm da vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twin of XUN2
XDKP dqb dn vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ twin of XUKP
XDKN dqb dn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ twin of XUKN
XDOP dn dqb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twin of XUOP
XDON dn dqb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twin of XUON

* RESET
* rst = not((uqb or dqb) and run): high once both cells are set, and held high until release.
XRP1 rs1 uqb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pull-up, uqb at the supply
XRP2 rst dqb rs1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pull-up
XRP4 rs2 dqb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ the same stack in the other order, so neither cell's last edge is favoured
XRP5 rst uqb rs2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pull-up
XRP3 rst run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the reset until release
XRN1 rn uqb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ either cell clear ends the reset
XRN2 rn dqb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XRN1
XRN3 rst run rn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series with the clear pair

XRD1 rstn rst vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow stage, stretches the overlap so that the later pulse is never a runt (gain 1.3 without it)
XRD2 rstn rst vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow stage, as XRD1
XRD3 rstd rstn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives both reset discharges
XRD4 rstd rstn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives both reset discharges

* RELEASE
* The release flop fires on the falling edge of ref_n, half a period after a reference
* edge. A ph4 edge up to 150 ps early or late then lies on the far side of release
* together with its own ref_n edge at every rate from 400 to 600 MHz, so the first
* edges after release are always a pair.
Xclkinv ref_fall ref_n vdd vss sg13g2_inv_1 $ falling-edge clock for the release flop
Xrelease run run_n ref_fall vdd en vdd vss sg13g2_dfrbp_1 $ cleared while en is low, D tied high

* LOAD BALANCE
Xdummy ph4_spare ph4 vdd vss sg13g2_inv_1 $ matches Xclkinv on ref_n, so ph4 and ref_n drive equal loads
.ends
