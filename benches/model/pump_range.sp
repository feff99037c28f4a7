model fit: pump UP and DN current against vctl at code 0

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

* PUMP AT CODE 0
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
let vs = v(vdd)
set vsup = "$&vs"

* UP ON
dc vforce 0.05 0.85 0.05
let iu = i(vforce) * 1e6
let vu = v(vctl)
let n = length(vu)
echo pump.points = $&n
set points = "$&n"
let k = 0
while k lt n
  let ik = iu[k]
  let vk = vu[k]
  echo pump.vctl_$&k = $&vk
  echo pump.up_ua_$&k = $&ik
  let k = k + 1
end

* DN ON
alter vup dc = 0
alter vdn dc = $vsup
dc vforce 0.05 0.85 0.05
let idn = i(vforce) * 1e6
let k = 0
while k lt $points
  let ik = idn[k]
  echo pump.dn_ua_$&k = $&ik
  let k = k + 1
end
echo pump.done = 1
.endc
.end
