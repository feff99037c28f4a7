.subckt dll_cp up dn en icp0 icp1 icp2 boost vcp vctl vdd vss

* LOOP CAPACITOR
XCL vctl vss cap_cmim w=36.5u l=36.5u $ 2 pF, sets the per-cycle gain with the pump current

* ENABLE AND BOOST INVERTERS
XIEP en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the 1.5 pF of wake kick capacitors in about 5 ns
XIEN en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the 1.5 pF of wake kick capacitors in about 5 ns
XIBP boost_b boost vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static logic, small
XIBN boost_b boost vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static logic, small

* REFERENCE FILTER
XRF vcp vcpf vss rppd w=0.5u l=20u b=0 $ about 10 kohm, keeps code steps off the shared vcp net
XCF vcpf vss cap_cmim w=20u l=20u $ 0.6 pF

* WAKE KICK
* In standby nbias and vbp sit at vdd and vcpf at ground, and their own 10 uA would take 40 to
* 70 ns to slew the gates. The enable's edge moves each most of the way to its working level,
* so the dummy follower and the output devices are biased when the PFD is released.
XKN nbias en_b cap_cmim w=25u l=25u $ 0.94 pF against about 1.4 pF of pull-up and diode gates
XKP vbp en_b cap_cmim w=20u l=20u $ 0.6 pF against the source gates and XCB
XKF vcpf en cap_cmim w=10u l=10u $ 0.15 pF, a quarter of a volt onto XCF

* CODE REFERENCE
* The code sets the current into the source diode, so the output devices never switch.
* Every group has a source switch of its own width, so all groups drop the same voltage.
XR0 vbp vcpf r0 vss sg13_lv_nmos w=3.6u l=0.5u ng=2 ad=1.22p as=1.22p pd=7.88u ps=7.88u $ 1.8 units, base current, sets code 0 for bandwidth_max at fast in the high bands
XR1 vbp vcpf r1 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half a unit, icp0
XR2 vbp vcpf r2 vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one unit, icp1
XR3 vbp vcpf r3 vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ two units, icp2
XS0 r0 en rs vss sg13_lv_nmos w=3.6u l=0.13u ng=2 ad=1.22p as=1.22p pd=7.88u ps=7.88u $ same width as its group, equal drop
XS1 r1 icp0 rs vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same width as its group, equal drop
XS2 r2 icp1 rs vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same width as its group, equal drop
XS3 r3 icp2 rs vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same width as its group, equal drop
XSE rs en vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ shared by all groups, wide for a small drop

* SOURCE DIODE
* Boost turns half of the diode off, which doubles every source and with the loop every sink.
XD1 vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ half the diode
XD2 vbp g2 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ other half, off with boost
XD2P vbp boost g2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ DC pass, carries no current
XD2U g2 boost_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the half off with boost
XVBU vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the sources off when en is low
XCB vbp vdd cap_cmim w=18u l=18u $ 0.5 pF to vdd, steadies the source gates

* OUTPUT DEVICES
XMP pu vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 ad=16.32p as=16.32p pd=96.68u ps=96.68u $ 2.4 times the diode, 58 to 148 uA at typical and twice that with boost
XMN nd vbn vss vss sg13_lv_nmos w=96u l=0.5u ng=24 ad=32.64p as=32.64p pd=192.68u ps=192.68u $ wide for saturation near 0.2 V at the boosted current
XVBD vbn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the sinks off when en is low

* STEERING SWITCHES
* Transmission gates, because an NMOS alone fails near 0.75 V and a PMOS alone near 0.2 V.
XWUVN pu ut vctl vss sg13_lv_nmos w=6u l=0.13u ng=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ six fingers of 1 um, three times the replica switch
XWUVP pu uc vctl vdd sg13_lv_pmos w=6u l=0.13u ng=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ six fingers of 1 um, three times the replica switch
XWUDN pu uc dum vss sg13_lv_nmos w=6u l=0.13u ng=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ same as the vctl switch, equal drop in either state
XWUDP pu ut dum vdd sg13_lv_pmos w=6u l=0.13u ng=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ same as the vctl switch, equal drop in either state
XWDVN nd dt vctl vss sg13_lv_nmos w=6u l=0.13u ng=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ six fingers of 1 um, three times the replica switch
XWDVP nd dc vctl vdd sg13_lv_pmos w=6u l=0.13u ng=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ six fingers of 1 um, three times the replica switch
XWDDN nd dc dum vss sg13_lv_nmos w=6u l=0.13u ng=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ same as the vctl switch, equal drop in either state
XWDDP nd dt dum vdd sg13_lv_pmos w=6u l=0.13u ng=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ same as the vctl switch, equal drop in either state
XCPU pu vss cap_cmim w=6u l=6u $ 0.05 pF, holds the source node through the switch crossing
XCND nd vss cap_cmim w=6u l=6u $ 0.05 pF, holds the sink node through the switch crossing

* SWITCH DRIVERS
* One true and one complement phase drive all four gates of a side, so the kicks of the gates
* into the switch node cancel. A cross-coupled pair pulls the two phases to one crossing.
* UP and DN have identical drivers and loads.
XUAP ua up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ first stage of the true phase
XUAN ua up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ first stage of the true phase
XUTP ut ua vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ true phase, drives 12 um of switch gates
XUTN ut ua vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ true phase, drives 12 um of switch gates
XUGN up vdd ug vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u $ always-on pass gate, sets the complement delay so that equal UP and DN pulses move no charge
XUGP up vss ug vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.24u ps=3.24u $ always-on pass gate
XUCP uc ug vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ complement phase, same load as the true phase
XUCN uc ug vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ complement phase, same load as the true phase
XUKAP uc ut vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ cross-coupled pair, pulls the two phases to one crossing
XUKAN uc ut vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cross-coupled pair
XUKBP ut uc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ cross-coupled pair
XUKBN ut uc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cross-coupled pair
XDAP da dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of the UP driver
XDAN da dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copy of the UP driver
XDTP dt da vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ true phase, drives 12 um of switch gates
XDTN dt da vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ true phase, drives 12 um of switch gates
XDGN dn vdd dg vss sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u $ always-on pass gate, sets the complement delay so that equal UP and DN pulses move no charge
XDGP dn vss dg vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.24u ps=3.24u $ always-on pass gate
XDCP dc dg vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ complement phase, same load as the true phase
XDCN dc dg vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ complement phase, same load as the true phase
XDKAP dc dt vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ cross-coupled pair, pulls the two phases to one crossing
XDKAN dc dt vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cross-coupled pair
XDKBP dt dc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ cross-coupled pair
XDKBN dt dc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cross-coupled pair

* AMPLIFIER BIAS
* The tails have a diode of their own at a quarter of nbias's current density, so that they
* saturate on about 0.1 V at slow and -40 C and leave room for the pairs near vhi.
XMBS nbias vcpf nbe vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit device, 10 uA
XMBT tbias vcpf nbe vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit device, 10 uA for the tail diode
XMBE nbe en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ wide enough to drop under 10 mV at 20 uA, cuts the reference when en is low
XMBD nbias nbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ diode for the follower pull-up, long for mirror accuracy
XMBU nbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the pull-up off when en is low
XMTD tbias tbias vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ tail diode, W/L 32 at 10 uA, near weak inversion for a small saturation voltage
XMTU tbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the tails off when en is low
XKT tbias en_b cap_cmim w=27u l=27u $ 1.1 pF wake kick against about 2.1 pF of tail and diode gates

* DUMMY FOLLOWER
* Two stages with a PMOS pair, so that the input range reaches 0.2 V. Headroom at vhi, slow,
* -40 C and 1.14 V (vdd - vhi = 0.61 V): pair VSG 0.48 V with its well at its source, plus
* 0.105 V of tail saturation, leaves 23 mV. The matching amplifier has the same budget.
XCD dum vss cap_cmim w=36.5u l=36.5u $ 2 pF, holds dum through one-sided pulses
XA1T t1 tbias vdd vdd sg13_lv_pmos w=64u l=1u ng=8 ad=21.76p as=21.76p pd=128.68u ps=128.68u $ 20 uA tail, twice the tail diode, saturates at 0.105 V at slow and -40 C
XA1P1 a1 dum t1 t1 sg13_lv_pmos w=20u l=0.5u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ W/L 40 with its well at its source, VSG 0.48 V at slow and -40 C; 1 um long pairs of this W/L raised the charge gain by 10%
XA1P2 a1o vctl t1 t1 sg13_lv_pmos w=20u l=0.5u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ matched to the other input
XA1N1 a1 a1 vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ rests near the pull-down gate voltage, low systematic offset
XA1N2 a1o a1 vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ rests near the pull-down gate voltage, low systematic offset
XA1O dum a1o vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ pull-down, short to keep the inner node light
XA1L dum nbias vdd vdd sg13_lv_pmos w=96u l=1u ng=8 ad=32.64p as=32.64p pd=192.68u ps=192.68u $ 12 times the reference, 120 uA pull-up
XA1R dum mz1 vss rppd w=0.5u l=7.7u b=0 $ about 4 kohm, left half plane zero
XA1C mz1 a1o cap_cmim w=14u l=14u $ 0.3 pF Miller capacitor

* REPLICA AND MATCHING LOOP
* The amplifier sets the sink gates so that the replica sink carries what the replica source
* delivers with its drain at vctl. The replica sink is the loop's second stage.
XRP rp vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ a third of the output source
XRPN rp vdd rep vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two switch fingers, always on
XRPP rp vss rep vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two switch fingers, always on
XRN rn vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ a third of the output sink
XRNN rep vdd rn vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two switch fingers, always on
XRNP rep vss rn vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two switch fingers, always on
XA2T t2 tbias vdd vdd sg13_lv_pmos w=64u l=1u ng=8 ad=21.76p as=21.76p pd=128.68u ps=128.68u $ 20 uA tail, as XA1T
XA2P1 a2 rep t2 t2 sg13_lv_pmos w=20u l=0.5u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ as XA1P1, for the same headroom at vhi
XA2P2 vbn vctl t2 t2 sg13_lv_pmos w=20u l=0.5u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ matched to the other input
XA2N1 a2 a2 vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ rests near the sink gate voltage, low systematic offset
XA2N2 vbn a2 vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ rests near the sink gate voltage, low systematic offset
XRZ rep mz vss rppd w=0.5u l=20u b=0 $ about 10 kohm, left half plane zero
XCM mz vbn cap_cmim w=15u l=15u $ 0.35 pF Miller capacitor, small so the replica node follows a vctl ramp
.ends
