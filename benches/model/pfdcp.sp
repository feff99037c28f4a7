model fit: PFD and pump net charge a cycle for ph4 off by a set error, 533 MHz

.include @HEADER@
.include @NETLIST@

.param per=1.876n errps=@ERR@ err={errps*1p}
.csparam errps={errps}

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias
cvt vtail 0 0.4p
cif ifast 0 0.2p
cis islow 0 0.2p

* LINE INPUT AND PH4
* CML pairs through 2 kOhm like stage outputs, ph4 half a period plus err after the input
vinp srcp 0 pulse({vdd-0.4} {vdd} 0.3n 40p 40p {per/2-40p} {per})
vinn srcn 0 pulse({vdd} {vdd-0.4} 0.3n 40p 40p {per/2-40p} {per})
rsp srcp line_p 2k
rsn srcn line_n 2k
v4p src4p 0 pulse({vdd-0.4} {vdd} {0.3n+per/2+err} 40p 40p {per/2-40p} {per})
v4n src4n 0 pulse({vdd} {vdd-0.4} {0.3n+per/2+err} 40p 40p {per/2-40p} {per})
r4p src4p ph4_p 2k
r4n src4n ph4_n 2k

* NEXT-STAGE LOADS
XMLAP la_n line_p la_t 0 sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMLAN la_p line_n la_t 0 sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMLAT la_t vtail 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
rlap vdd la_p 8k
rlan vdd la_n 8k
XMLBP lb_n ph4_p lb_t 0 sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMLBN lb_p ph4_n lb_t 0 sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMLBT lb_t vtail 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
rlbp vdd lb_p 8k
rlbn vdd lb_n 8k

* PHASE DETECTOR
* Released 0.5 ns after the start through its own flop on ref_n. vctl steps are read over cycles
* 5 to 9, because the pump's switch nodes take about four pulses to settle and the first steps
* run 7% short.
vpen pen_s 0 pwl(0 0 0.5n 0 0.54n {vdd})
rpen pen_s pfd_en 1k
@PFD@
cup up 0 6f
cdn dn 0 6f

* PUMP AT CODE 3
vc0 icp0 0 {vdd}
vc1 icp1 0 {vdd}
vc2 icp2 0 0
vbst boost 0 0
xcp up dn en icp0 icp1 icp2 boost vcp vctl vdd 0 dll_cp
* DAC follower, comparator and wiring on vctl, estimated
cvctl vctl 0 84f
.ic v(vctl)={0.32*vdd}

.control
set num_threads=1
echo pfdcp.err_ps = $&errps
tran 20p 17.6n
let vs = v(vdd)[0]
let t5 = 0.3n + 5 * 1.876n + 0.2n
let t9 = 0.3n + 9 * 1.876n + 0.2n
let v5 = -1
let v9 = -1
let wup = -1
let wdn = -1
meas tran v5 find v(vctl) at=$&t5
meas tran v9 find v(vctl) at=$&t9
let half = vs / 2
meas tran wup trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
meas tran wdn trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
if (v5 gt 0) & (v9 gt 0) & (wup gt 0) & (wdn gt 0)
  let step = (v9 - v5) / 4 * 1e3
  let wu = wup * 1e12
  let wd = wdn * 1e12
  echo pfdcp.step_mv = $&step
  echo pfdcp.vctl_v = $&v5
  echo pfdcp.up_ps = $&wu
  echo pfdcp.dn_ps = $&wd
end
echo pfdcp.done = 1
.endc
.end
