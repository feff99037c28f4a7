dll_stage delay and power at 533 MHz

* SUPPLIES
vsup vdd 0 {vdd}
vdut vdd vdd_dut 0

* BIAS REFERENCES
ivt vdd vtail 25u
ifs vdd ifast 12.5u
isl vdd islow 12.5u
XMBT vtail vtail 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBF ifast ifast 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBS islow islow 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* BAND CODE
vb0 bsrc0 0 0
vb1 bsrc1 0 0
vb2 bsrc2 0 0
rb0 bsrc0 band0 1k
rb1 bsrc1 band1 1k
rb2 bsrc2 band2 1k

* CML CLOCK, 533 MHz, 2 kOhm source like a stage output
vinp srcp 0 pulse({vdd-0.4} {vdd} 0.2n 40p 40p 0.898n 1.876n)
vinn srcn 0 pulse({vdd} {vdd-0.4} 0.2n 40p 40p 0.898n 1.876n)
rsp srcp in_p 2k
rsn srcn in_n 2k

* STAGE UNDER TEST
xdut in_p in_n ifast islow vtail band0 band1 band2 out_p out_n vdd_dut 0 dll_stage

* LOAD: NEXT STAGE, INTERPOLATOR AND CONVERTER INPUTS, WIRE
xnext out_p out_n ifast islow vtail band0 band1 band2 next_p next_n vdd 0 dll_stage
XMLP lp_n out_p ltail 0 sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMLN lp_p out_n ltail 0 sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMLT ltail vtail 0 0 sg13_lv_nmos w=32u l=0.5u ng=16 ad=5.44p as=6.12p pd=37.44u ps=42.12u
rlp vdd lp_p 1k
rln vdd lp_n 1k
XCWP out_p 0 cap_cmim w=1.5u l=1.5u
XCWN out_n 0 cap_cmim w=1.5u l=1.5u

.control
set num_threads=1

* Result vectors live in the constant plot so that every transient sees them.
let vsup = 0
let pw = -1
let k = 0
let dl = vector(6)
compose xs values 0.1 0.9 0 1 0 1
compose bs values 0 7 0 0 7 7
op
let vsup = v(vdd)

* Each point sets x and the band code, runs three clock cycles and keeps the
* mean of the rising and falling delays, or -1 when a crossing is missing.
while k lt 6
  let is = xs[k] * 25e-6
  let if = (1 - xs[k]) * 25e-6
  alter @isl[dc] = $&is
  alter @ifs[dc] = $&if
  let b0 = vsup * (bs[k] % 2)
  let b1 = vsup * (floor(bs[k] / 2) % 2)
  let b2 = vsup * (floor(bs[k] / 4) % 2)
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  tran 1p 5.7n
  let ind = v(in_p) - v(in_n)
  let outd = v(out_p) - v(out_n)
  let dr = -1
  let df = -1
  meas tran dr trig ind val=0 rise=2 targ outd val=0 rise=2
  meas tran df trig ind val=0 fall=2 targ outd val=0 fall=2
  if (dr gt 0) & (df gt 0)
    let dl[k] = (dr + df) / 2 * 1e12
  else
    let dl[k] = -1
  end
  print k xs[k] bs[k] dl[k]
  let k = k + 1
end

* power at x = 0.5
alter @isl[dc] = 12.5e-6
alter @ifs[dc] = 12.5e-6
tran 1p 5.7n
let iavg = -1
meas tran iavg avg i(vdut) from=1.952n to=5.628n
if iavg gt 0
  let pw = iavg * vsup * 1e3
end

let d2b0 = dl[3] - dl[2]
let d2b7 = dl[5] - dl[4]
let ok = (dl[0] gt 0) & (dl[1] gt 0) & (dl[2] gt 0) & (dl[3] gt 0) & (dl[4] gt 0) & (dl[5] gt 0)
if ok
  let dmin = dl[0]
  let dmax = dl[1]
  let d13 = dl[2]
  echo d_min_ps = $&dmin
  echo d_max_ps = $&dmax
  echo d13_ps = $&d13
  echo d2_band0_ps = $&d2b0
  echo d2_band7_ps = $&d2b7
end
if pw gt 0
  echo power_mw = $&pw
end
.endc
.end
