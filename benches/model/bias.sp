model fit: steering x against vctl, window ends, DAC taps and follower offset

.include @HEADER@
.include @NETLIST@

* SUPPLIES
vsup vdd 0 {vdd}

* BIAS
ven en_s 0 {vdd}
ren en_s en 1k
vforce vctl 0 0.35
xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias
cvt vtail 0 0.4p
cif ifast 0 0.2p
cis islow 0 0.2p

* STEERING PROBES
* One unit tail device on each of ifast and islow, drains at a stage tail's voltage
vdrain tail_d 0 0.45
vmf tail_d dfast 0
vms tail_d dslow 0
XMF dfast ifast 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS dslow islow 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* DAC
* Ladder on the bias window ends, follower driving its own vctl copy
vdlow clow 0 0
vd5 code5 0 0
rd0 clow code0 1k
rd1 clow code1 1k
rd2 clow code2 1k
rd3 clow code3 1k
rd4 clow code4 1k
vpre preset 0 {vdd}
xdac code0 code1 code2 code3 code4 code5 en preset vlo vhi dac vfol vdd 0 dll_dac
rfol vfol 0 1g
cdac dac 0 20f

.control
set num_threads=1
option reltol=1e-4

* WINDOW
op
let vs = v(vdd)
set vsup = "$&vs"
let vm = v(vmid)
let vl = v(vlo)
let vh = v(vhi)
echo bias.vlo_v = $&vl
echo bias.vmid_v = $&vm
echo bias.vhi_v = $&vh

* X AGAINST VCTL
dc vforce 0.05 0.85 0.025
let xsweep = i(vms) / (i(vms) + i(vmf))
let vsweep = v(vctl)
let n = length(vsweep)
echo bias.points = $&n
let k = 0
while k lt n
  let vk = vsweep[k]
  let xk = xsweep[k]
  echo bias.vctl_$&k = $&vk
  echo bias.x_$&k = $&xk
  let k = k + 1
end

* DAC TAPS AND FOLLOWER
* Codes 0, 31, 32 and 63 in that order, vctl at vmid for the bias
dc vdlow 0 $vsup $vsup vd5 0 $vsup $vsup
let tap = v(dac)
let fol = v(vfol)
let k = 0
while k lt 4
  let tk = tap[k]
  let fk = fol[k]
  echo bias.tap_v_$&k = $&tk
  echo bias.follower_v_$&k = $&fk
  let k = k + 1
end
echo bias.done = 1
.endc
.end
