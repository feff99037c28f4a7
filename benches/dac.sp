DAC ladder, selection tree and preset follower

.param vinit=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* WINDOW ENDS
* Bench sources stand in for dll_bias, through an output resistance like its own.
Vlo vlo_src 0 0.25
Rlo vlo_src vlo 1k
Vhi vhi_src 0 0.55
Rhi vhi_src vhi 1k

* CODE, ENABLE AND PRESET
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc 0
Vc3 c3 0 dc 0
Vc4 c4 0 dc 0
Vc5 c5 0 dc 0
Rc0 c0 code0 1k
Rc1 c1 code1 1k
Rc2 c2 code2 1k
Rc3 c3 code3 1k
Rc4 c4 code4 1k
Rc5 c5 code5 1k
Ven en_src 0 dc {vdd}
Ren en_src en 1k
Vpre pre_src 0 pulse(0 {vdd} 2n 40p 40p 1u 2u)
Rpre pre_src preset 1k

* DEVICE UNDER TEST
Xdac code0 code1 code2 code3 code4 code5 en preset vlo vhi dac vctl vdd vss dll_dac

* LOADS
* Loop capacitor, plus estimates of the pump output, the steering pair gate and the wiring.
XCloop vctl vss cap_cmim w=36.5u l=36.5u
Cvctl vctl vss 100f
Cdac dac vss 20f
* Leakage runs hold vctl through a small Rforce. Other runs leave it at 1 Tohm.
Vforce vf 0 dc 0.5
Rforce vf vctl 1e12
.ic v(vctl)={vinit*vdd}

.control
set num_threads=1
option reltol=1e-4
* Scalars live in the const plot, so that they outlast each analysis.
op
let vs = v(vdd)
set vsup = "$&vs"
setplot const
let vsup = $vsup

* TAPS THROUGH THE TREE
* Preset is low at the operating point, so the follower is off here.
let taps = vector(64)
let k = 0
while k < 64
  let rest = k
  let bit = 0
  while bit < 6
    let b = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let vb = b*vsup
    alter vc$&bit dc = $&vb
    let bit = bit + 1
  end
  op
  let vk = v(dac)
  set vk = "$&vk"
  setplot const
  let taps[k] = $vk
  let k = k + 1
end
let lsb = (taps[63] - taps[0])/63
let dnl = 0
let inl = 0
let mono = 1
let k = 1
while k < 64
  let step = abs((taps[k] - taps[k-1])/lsb - 1)
  if step > dnl
    let dnl = step
  end
  if taps[k] <= taps[k-1]
    let mono = 0
  end
  let dev = abs((taps[k] - taps[0])/lsb - k)
  if dev > inl
    let inl = dev
  end
  let k = k + 1
end
let lsb_mv = lsb*1000
echo "dac.lsb_mv = $&lsb_mv"
echo "dac.monotonic = $&mono"
echo "dac.dnl_lsb = $&dnl"
echo "dac.inl_lsb = $&inl"

* STANDBY AND LEAKAGE
alter rforce = 1
let leak = 0
foreach vf 0.2 0.5 0.75
  alter vforce dc = $vf
  op
  let il = abs(i(vforce))
  set il = "$&il"
  setplot const
  let leak = max(leak, $il)
end
let leak_na = leak*1e9
echo "dac.leak_na = $&leak_na"
alter ven dc = 0
op
let ib = abs(i(vdd))*1e9
set ib = "$&ib"
setplot const
echo "dac.standby_na = $ib"
alter ven dc = $&vsup
alter rforce = 1e12

* SETTLING FROM 0 V TO CODE 63
let bit = 0
while bit < 6
  alter vc$&bit dc = $&vsup
  let bit = bit + 1
end
tran 10p 30n
let n = length(time) - 1
let tgt = v(dac)[n]
let off = (v(vctl)[n] - tgt)*1000
let bad = abs(v(vctl) - tgt) gt const.lsb
let idx = vector(length(time))
let t = (time[vecmax(bad*idx)] - 2.02e-9)*1e9
meas tran ipre avg i(vdd) from=25n to=30n
let ipre = abs(ipre)*1e6
set off = "$&off"
set t = "$&t"
set ipre = "$&ipre"
setplot const
let off63 = $off
let settle_up = $t
let ipre_ua = $ipre

* SETTLING FROM VDD TO CODE 0
alterparam vinit=1
reset
let bit = 0
while bit < 6
  alter vc$&bit dc = 0
  let bit = bit + 1
end
tran 10p 30n
let n = length(time) - 1
let tgt = v(dac)[n]
let off = (v(vctl)[n] - tgt)*1000
let bad = abs(v(vctl) - tgt) gt const.lsb
let idx = vector(length(time))
let t = (time[vecmax(bad*idx)] - 2.02e-9)*1e9
set off = "$&off"
set t = "$&t"
setplot const
let off0 = $off
let settle_down = $t

* OFFSET AT CODE 32
alterparam vinit=0.33
reset
alter vc5 dc = $&vsup
tran 10p 30n
let n = length(time) - 1
let off = (v(vctl)[n] - v(dac)[n])*1000
set off = "$&off"
setplot const
let off32 = $off

let offset = max(abs(off0), max(abs(off32), abs(off63)))
let settle = max(settle_up, settle_down)
echo "dac.offset_code0_mv = $&off0"
echo "dac.offset_code32_mv = $&off32"
echo "dac.offset_code63_mv = $&off63"
echo "dac.offset_mv = $&offset"
echo "dac.settle_up_ns = $&settle_up"
echo "dac.settle_down_ns = $&settle_down"
echo "dac.settle_ns = $&settle"
echo "dac.preset_ua = $&ipre_ua"
.endc
.end
