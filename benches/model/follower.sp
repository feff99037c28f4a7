model fit: DAC follower from a rail as the bias wakes

.include @HEADER@
.include @NETLIST@

.param ten=2n
.csparam ten={ten}

* SUPPLIES
vsup vdd 0 {vdd}

* WAKE
* bias_en, dac_en and preset rise together; the DAC holds code 32
ven en_s 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
ren en_s en 100
vcode chi 0 {vdd}
vcodel clo 0 0

* BLOCKS
xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias
xdac clo clo clo clo clo chi en en vlo vhi dac vctl vdd 0 dll_dac
cvt vtail 0 0.4p
cif ifast 0 0.2p
cis islow 0 0.2p

* LOADS
* Loop capacitor and its wiring on vctl, starting at ground
XCL vctl 0 cap_cmim w=36.5u l=36.5u
cvctl vctl 0 84f
.ic v(vctl)=0

.control
set num_threads=1
tran 50p 100n
wrdata @OUT@ v(en) v(vctl) v(dac)
let ens = (ten + 25p) * 1e9
echo follower.enable_ns = $&ens
echo follower.done = 1
.endc
.end
