dll_duty_dac on a line stage at 533 MHz: high time against code, delay and supply

.include analog/dll_stage.sp
.include analog/dll_bias.sp
.include analog/dll_duty_dac.sp

.param per=1.876173n

* SUPPLIES
vsup vdd 0 {vdd}
vdacs dac_vss 0 0

* BIAS
ven en_s 0 {vdd}
ren en_s en 1k
vctl_s ctl_s 0 {0.32*vdd}
rctl ctl_s vctl 1k
xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias
XLAD vhi vlo 0 rppd w=1u l=81.9u b=0 $ the 63 unit segments of dll_dac in one

* BAND CODE
vb0 bsrc0 0 0
vb1 bsrc1 0 0
vb2 bsrc2 0 0
rb0 bsrc0 band0 1k
rb1 bsrc1 band1 1k
rb2 bsrc2 band2 1k

* DUTY CODE
* vcode holds the signed code as a voltage, and each bit of its 6-bit two's complement
* is made from it. The half added before floor keeps the integer steps of a sweep exact.
vcode scode 0 0
bc0 csrc0 0 V = {vdd*(floor(v(scode)+64*(v(scode)<-0.5)+0.5) - 2*floor((v(scode)+64*(v(scode)<-0.5)+0.5)/2))}
bc1 csrc1 0 V = {vdd*(floor((v(scode)+64*(v(scode)<-0.5)+0.5)/2) - 2*floor((v(scode)+64*(v(scode)<-0.5)+0.5)/4))}
bc2 csrc2 0 V = {vdd*(floor((v(scode)+64*(v(scode)<-0.5)+0.5)/4) - 2*floor((v(scode)+64*(v(scode)<-0.5)+0.5)/8))}
bc3 csrc3 0 V = {vdd*(floor((v(scode)+64*(v(scode)<-0.5)+0.5)/8) - 2*floor((v(scode)+64*(v(scode)<-0.5)+0.5)/16))}
bc4 csrc4 0 V = {vdd*(floor((v(scode)+64*(v(scode)<-0.5)+0.5)/16) - 2*floor((v(scode)+64*(v(scode)<-0.5)+0.5)/32))}
bc5 csrc5 0 V = {vdd*(floor((v(scode)+64*(v(scode)<-0.5)+0.5)/32) - 2*floor((v(scode)+64*(v(scode)<-0.5)+0.5)/64))}
rc0 csrc0 code0 1k
rc1 csrc1 code1 1k
rc2 csrc2 code2 1k
rc3 csrc3 code3 1k
rc4 csrc4 code4 1k
rc5 csrc5 code5 1k

* CML CLOCK, 533 MHz, 2 kOhm source like a stage output
* Both sides rest at their mean until the first edge, so the operating point and the DC
* sweep see balanced stage outputs and the DAC's two outputs at one voltage.
.param t0=0.2n
.param tedge=40p
vinp srcp 0 PWL(0 {vdd-0.2} {t0} {vdd-0.2} {t0+tedge/2} {vdd} {t0+per/2-tedge/2} {vdd}
+ {t0+per/2+tedge/2} {vdd-0.4} {t0+per-tedge/2} {vdd-0.4} {t0+per+tedge/2} {vdd}) r={t0+tedge/2}
vinn srcn 0 PWL(0 {vdd-0.2} {t0} {vdd-0.2} {t0+tedge/2} {vdd-0.4} {t0+per/2-tedge/2} {vdd-0.4}
+ {t0+per/2+tedge/2} {vdd} {t0+per-tedge/2} {vdd} {t0+per+tedge/2} {vdd-0.4}) r={t0+tedge/2}
rsp srcp in_p 2k
rsn srcn in_n 2k

* DRIVING STAGE, LOADED AS A PHASE
xdrv in_p in_n ifast islow vtail band0 band1 band2 a_p a_n vdd 0 dll_stage
XCWAP a_p 0 cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um
XCWAN a_n 0 cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um
XMAP la_n a_p la_tail 0 sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMAN la_p a_n la_tail 0 sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMAT la_tail vtail 0 0 sg13_lv_nmos w=32u l=0.5u ng=16 ad=5.44p as=6.12p pd=37.44u ps=42.12u
rlap vdd la_p 1k
rlan vdd la_n 1k

* STAGE UNDER TEST WITH ITS DAC
* The 0 V sources read the DAC's output currents and its whole current.
xdut a_p a_n ifast islow vtail band0 band1 band2 out_p out_n vdd 0 dll_stage
vmp out_p dac_p 0
vmn out_n dac_n 0
xdac code0 code1 code2 code3 code4 code5 vtail dac_p dac_n vdd dac_vss dll_duty_dac

* PHASE LOAD
* Next stage, 125 um of wire, and one interpolator input pair and one CML-to-CMOS
* converter modelled as one stage input pair of twice the size, as in bench line.
xnext out_p out_n ifast islow vtail band0 band1 band2 next_p next_n vdd 0 dll_stage
XCWP out_p 0 cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um
XCWN out_n 0 cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um
XMLP lp_n out_p ltail 0 sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMLN lp_p out_n ltail 0 sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMLT ltail vtail 0 0 sg13_lv_nmos w=32u l=0.5u ng=16 ad=5.44p as=6.12p pd=37.44u ps=42.12u
rlp vdd lp_p 1k
rln vdd lp_n 1k
XCWNP next_p 0 cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um
XCWNN next_n 0 cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um

* OUTPUT CAPACITANCE
* A second DAC at code 0 with its outputs at the middle of a stage's swing, driven in
* antiphase as a stage drives them. The AC current into out_p gives the DAC's load on a
* stage output.
vcp_p cap_p 0 dc {vdd-0.2} ac 1
vcp_n cap_n 0 dc {vdd-0.2} ac 1 180
xcap 0 0 0 0 0 0 vtail cap_p cap_n vdd 0 dll_duty_dac

.control
set num_threads=1

* Results live in the constant plot so that every analysis sees them.
let vsup = 0
let vmidv = 0
let vtap = 0
let tq = 1.876173e-9 / 8
let tfrom = 0.2e-9 + 0.75 * 1.876173e-9
let band = -1
let dcur = vector(64)
let itot = vector(64)
let ncode = 5
let tcode = vector(5)
let tcode[0] = -32
let tcode[1] = -16
let tcode[2] = 0
let tcode[3] = 16
let tcode[4] = 31
let hi = vector(5)
let dr = vector(5)
let df = vector(5)
let ok = 1
let capf = -1

* WINDOW
op
let vsup = v(vdd)
let vmidv = v(vmid)
let vtap = v(vlo) + 44 / 63 * (v(vhi) - v(vlo))
destroy

* OUTPUT CAPACITANCE
ac lin 1 100meg 100meg
let capf = -imag(i(vcp_p)) / (2 * pi * 1e8) * 1e15
destroy

* BAND
* As the logic's search does, take the first band whose stage reaches T/8 with vctl at
* tap 44 of the DAC ladder, at code 0. Band 7 is kept when none does. Each probe is timed
* as the runs below.
alter vctl_s dc = $&vtap
let b = 0
while (b lt 8) & (band lt 0)
  let b0 = vsup * (b % 2)
  let b1 = vsup * (floor(b / 2) % 2)
  let b2 = vsup * (floor(b / 4) % 2)
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  tran 5p 3.9n
  let ind = v(a_p) - v(a_n)
  let outd = v(out_p) - v(out_n)
  let ia = -1
  let ib = -1
  let oa = -1
  let ob = -1
  meas tran ia when ind=0 rise=1 from=$&tfrom
  meas tran ib when ind=0 fall=1 from=$&ia
  meas tran oa when outd=0 rise=1 from=$&ia
  meas tran ob when outd=0 fall=1 from=$&ib
  if (ia gt tfrom) & (ib gt ia) & (oa gt ia) & (oa lt ib) & (ob gt ib)
    let dprobe = (oa - ia + ob - ib) / 2
    let dshow = dprobe * 1e12
    echo band probe $&b delay $&dshow ps at tap 44
    if dprobe ge tq
      let band = b
    end
  else
    let ok = 0
  end
  destroy
  let b = b + 1
end
if band lt 0
  let band = 7
end
let b0 = vsup * (band % 2)
let b1 = vsup * (floor(band / 2) % 2)
let b2 = vsup * (floor(band / 4) % 2)
alter vb0 dc = $&b0
alter vb1 dc = $&b1
alter vb2 dc = $&b2
alter vctl_s dc = $&vmidv
echo band $&band, vctl at vmid $&vmidv V

* SPLIT CURRENT AT EVERY CODE
* DC with the clock at rest: the DAC's current into out_n less that into out_p, from code
* -32 to 31. Monotonicity and the size of each step come from these, and the transients
* below turn current into time.
dc vcode -32 31 1
let ipv = i(vmp)
let inv = i(vmn)
let isv = i(vdacs)
let k = 0
while k lt 64
  let dcur[k] = inv[k] - ipv[k]
  let itot[k] = isv[k]
  let k = k + 1
end
destroy

* HIGH TIME AT FIVE CODES
* Two clock cycles each, timed from the stage input's second rising edge, because the
* first starts from the balanced rest. A 2 ps step moved every figure by under 0.01 ps
* at typical.
let k = 0
while k lt ncode
  let cv = tcode[k]
  alter vcode dc = $&cv
  tran 5p 3.9n
  let ind = v(a_p) - v(a_n)
  let outd = v(out_p) - v(out_n)
  let ia = -1
  let ib = -1
  let oa = -1
  let ob = -1
  meas tran ia when ind=0 rise=1 from=$&tfrom
  meas tran ib when ind=0 fall=1 from=$&ia
  meas tran oa when outd=0 rise=1 from=$&ia
  meas tran ob when outd=0 fall=1 from=$&ib
  if (ia gt tfrom) & (ib gt ia) & (oa gt ia) & (oa lt ib) & (ob gt ib)
    let dr[k] = (oa - ia) * 1e12
    let df[k] = (ob - ib) * 1e12
    let hi[k] = (ob - oa) * 1e12
  else
    let ok = 0
  end
  let rk = dr[k]
  let fk = df[k]
  let hk = hi[k]
  echo code $&cv rise delay $&rk fall delay $&fk high $&hk ps
  destroy
  let k = k + 1
end

* FIGURES
if capf gt 0
  echo out_cap_ff = $&capf
end
if ok
  * Each step's current times the ps per uA between the two timed codes around it.
  let mono = 1
  let lsb = 0
  let k = 0
  while k lt 63
    let step = dcur[k + 1] - dcur[k]
    if step le 0
      let mono = 0
    end
    let code = k - 32
    let j = 0
    while (j lt 3) & (code ge tcode[j + 1])
      let j = j + 1
    end
    let ilo = dcur[tcode[j] + 32]
    let ihi = dcur[tcode[j + 1] + 32]
    let gain = (hi[j + 1] - hi[j]) / (ihi - ilo)
    let steps = step * gain
    if steps gt lsb
      let lsb = steps
    end
    let k = k + 1
  end
  let j = 0
  while j lt 4
    if hi[j + 1] le hi[j]
      let mono = 0
    end
    let j = j + 1
  end

  let rlow = hi[0] - hi[2]
  let rhigh = hi[4] - hi[2]
  let mean0 = (dr[2] + df[2]) / 2
  let shift = 0
  let k = 0
  while k lt ncode
    let dm = abs((dr[k] + df[k]) / 2 - mean0)
    if dm gt shift
      let shift = dm
    end
    let k = k + 1
  end
  let rise = (dr[4] - dr[0]) / 63
  let supply = itot[32] * 1e6
  let i0 = dcur[32] * 1e6

  echo band = $&band
  echo lsb_ps = $&lsb
  echo range_low_ps = $&rlow
  echo range_high_ps = $&rhigh
  echo monotonic = $&mono
  echo delay_shift_ps = $&shift
  echo rise_shift_ps_per_code = $&rise
  echo supply_ua = $&supply
  echo zero_split_ua = $&i0
end
.endc
.end
