model fit: pump UP current at vmid for a set of codes, one operating point a code

.include @HEADER@
.include @NETLIST@

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
ven en 0 {vdd}
vforce vctl 0 0.39
xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias
cvt vtail 0 0.4p
cif ifast 0 0.2p
cis islow 0 0.2p

* PUMP
* UP held on, vctl forced at vmid. A group switch settles over tens of nanoseconds, so
* every code gets its own operating point rather than a step in a transient.
vup up 0 {vdd}
vdn dn 0 0
vc0 icp0 0 0
vc1 icp1 0 0
vc2 icp2 0 0
vbst boost 0 0
xcp up dn en icp0 icp1 icp2 boost vcp vctl vdd 0 dll_cp

.control
set num_threads=1
op
let vm = v(vmid)
set vmid = "$&vm"
let vs = v(vdd)
set vsup = "$&vs"
alter vforce dc = $vmid

* CURRENT PER CODE
* Positive into vctl
@CODES@
echo pump.done = 1
.endc
.end
