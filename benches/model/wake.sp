model fit: wake from standby at 600 MHz, bias, receiver, divider and line

.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/dll_line.sp
.include @ROOT@/benches/phase_loads.sp

.param per=1.6667n ten=2n tedge=60p vcmin=0.6 vswing=0.4 hp={per/2}
.csparam per={per}
.csparam ten={ten}

* SUPPLIES
vsup vdd 0 {vdd}

* CLOCK
* Differential clock through 50 Ohm, running through standby
vp ckp_src 0 pulse({vcmin-vswing/2} {vcmin+vswing/2} 0.5n {tedge} {tedge} {hp-tedge} {per})
vn ckn_src 0 pulse({vcmin+vswing/2} {vcmin-vswing/2} 0.5n {tedge} {tedge} {hp-tedge} {per})
rsp ckp_src ck_p 50
rsn ckn_src ck_n 50
cpp ck_p 0 50f
cpn ck_n 0 50f

* WAKE
ven en_s 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
ren en_s en 100

* BLOCKS
xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias
@RX@
XCw_rx_p rx_p 0 cap_cmim w=2u l=2u
XCw_rx_n rx_n 0 cap_cmim w=2u l=2u
xdiv ref en clk_ctrl vdd 0 dll_div4

* REFERENCE STAGE AND LINE
* As in dll_top, in band 2, where the loop bench preloads the line
vb0 band0 0 0
vb1 band1 0 {vdd}
vb2 band2 0 0
xstage0 rx_p rx_n ifast islow vtail band0 band1 band2 line_p line_n vdd 0 dll_stage
XMLP 0 line_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.19p as=2.38p pd=7.76u ps=15.52u
XMLN 0 line_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.19p as=2.38p pd=7.76u ps=15.52u
xline line_p line_n ifast islow vtail band0 band1 band2 ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n
+ dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz
+ doff doff doff doff doff doff doff doff det_p det_n vdd 0 dll_line

* PHASE LOADS
* The converters and interpolator inputs that dll_top hangs on each phase
Xphase ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n vtail vdd 0 phase_loads

* DUTY CODES AT ZERO CORRECTION, DETECTOR SWITCHES OFF
vdz dz_s 0 0
rdz dz_s dz 1k
vdoff doff_s 0 {vdd}
rdoff doff_s doff 1k

* LOADS
* Loop capacitor and its wiring on vctl, logic clock tree.
XCL vctl 0 cap_cmim w=36.5u l=36.5u
cvctl vctl 0 84f
cclk clk_ctrl 0 30f
cref ref 0 20f

* TAIL PROBES
* One unit device on each bias output, drains at a stage tail's voltage
vdrain tail_d 0 0.45
vmt tail_d dtail 0
vmf tail_d dfast 0
vms tail_d dslow 0
XMT dtail vtail 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMF dfast ifast 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS dslow islow 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* VCTL
* The DAC follower holds vctl at a ladder tap near vmid, and vmid drives nothing outside
* the bias. An ideal buffer copies vmid so that the loop capacitor does not load the string.
evctl vbuf 0 vmid 0 1
rvctl vbuf vctl 1k

* DAC LADDER
XLAD vhi vlo 0 rppd w=0.5u l=47u b=0
CLH vhi 0 0.2p
CLL vlo 0 0.2p

* TAIL LOADS
* The same bias loads as in bench bias.
.include @ROOT@/benches/tail_loads.sp
Xloads vdd vdd vdd vdd vdd vtail ifast islow vcp ip_tail_loads

.control
set num_threads=1
tran 30p 100n
let itail = i(vmt)
let ifst = i(vmf)
let islw = i(vms)
let lin = v(line_p) - v(line_n)
let ph4 = v(ph4_p) - v(ph4_n)
wrdata @OUT@ v(en) itail ifst islw v(ref) v(clk_ctrl) lin ph4
let pns = per * 1e9
let ens = (ten + 25p) * 1e9
echo wake.period_ns = $&pns
echo wake.enable_ns = $&ens
echo wake.done = 1
.endc
.end
