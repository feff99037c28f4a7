Phase interpolator over all 128 codes at 533 MHz, driven by the delay line

.include analog/dll_line.sp

.param per=1.876173n
.param band=2
.param vctl_set=0.4
.param tshift=1u

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vddut 0 {vdd}

* BIAS
Ven en_src 0 {vdd}
Ren en_src en 1k
Vctl vctl_src 0 {vctl_set}
Rctl vctl_src vctl 10k
Cctl vctl 0 2p
Xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias

* BAND
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)}
Vb0 bsrc0 0 {b0*vdd}
Vb1 bsrc1 0 {b1*vdd}
Vb2 bsrc2 0 {b2*vdd}
Rb0 bsrc0 band0 1k
Rb1 bsrc1 band1 1k
Rb2 bsrc2 band2 1k

* CLOCK SOURCE
* Each side starts at the common mode, so the receiver's coupling capacitors begin charged.
.param tedge=60p
.param vcmin=0.6
.param vswing=0.4
.param t0=0.2n
Vp ckp_src 0 PWL(0 {vcmin} {t0} {vcmin} {t0+tedge/2} {vcmin+vswing/2} {t0+per/2-tedge/2} {vcmin+vswing/2}
+ {t0+per/2+tedge/2} {vcmin-vswing/2} {t0+per-tedge/2} {vcmin-vswing/2} {t0+per+tedge/2} {vcmin+vswing/2}) r={t0+tedge/2}
Vn ckn_src 0 PWL(0 {vcmin} {t0} {vcmin} {t0+tedge/2} {vcmin-vswing/2} {t0+per/2-tedge/2} {vcmin-vswing/2}
+ {t0+per/2+tedge/2} {vcmin+vswing/2} {t0+per-tedge/2} {vcmin+vswing/2} {t0+per+tedge/2} {vcmin-vswing/2}) r={t0+tedge/2}
Rsp ckp_src ck_p 50
Rsn ckn_src ck_n 50
Cpp ck_p 0 50f
Cpn ck_n 0 50f

* RECEIVER AND REFERENCE STAGE
Xrx ck_p ck_n en vtail line_p line_n rx_p rx_n ref vdd 0 dll_rx
XCw_rx_p rx_p 0 cap_cmim w=2u l=2u
XCw_rx_n rx_n 0 cap_cmim w=2u l=2u
Xstage0 rx_p rx_n ifast islow vtail band0 band1 band2 line_p line_n vdd 0 dll_stage

* REFERENCE LOADS
* Divider on ref. The line input carries the PFD's reference converter, the guard's
* converter with its samplers, the dummy gates and its wire.
XCw_ref ref 0 cap_cmim w=2u l=2u
Xdiv ref en clk_ctrl vdd 0 dll_div4
Cclk clk_ctrl 0 24f
Xconvpfd line_n line_p vtail conv0 vdd 0 dll_c2c
Cconv0 conv0 0 5f
Xrefline line_p line_n vtail ref_line vdd 0 dll_c2c
XCw_ref_line ref_line 0 cap_cmim w=2u l=2u
XG1 g1 ref_line vdd vdd vdd 0 sg13g2_dfrbpq_1
XG2 g2 ref_line vdd vdd vdd 0 sg13g2_dfrbpq_1
XG3 g3 ref_line vdd vdd vdd 0 sg13g2_dfrbpq_1
XMLP 0 line_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.19p as=2.38p pd=7.76u ps=15.52u
XMLN 0 line_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.19p as=2.38p pd=7.76u ps=15.52u
XCw_line_p line_p 0 cap_cmim w=1.5u l=1.5u
XCw_line_n line_n 0 cap_cmim w=1.5u l=1.5u

* LINE
Xline line_p line_n ifast islow vtail band0 band1 band2 ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n vdd 0 dll_line

* PHASE DETECTOR AND GUARD CONVERTERS
* Every phase also drives one converter in the loop.
Xconv1 ph1_p ph1_n vtail conv1 vdd 0 dll_c2c
Xconv2 ph2_p ph2_n vtail conv2 vdd 0 dll_c2c
Xconv3 ph3_p ph3_n vtail conv3 vdd 0 dll_c2c
Xconv4 ph4_p ph4_n vtail conv4 vdd 0 dll_c2c
Cconv1 conv1 0 5f
Cconv2 conv2 0 5f
Cconv3 conv3 0 5f
Cconv4 conv4 0 5f

* CODE RAMP
* Code i is applied at tshift + i*pitch with pitch = 2T + T/128, so every code's output edge
* keeps the same place against its code change. Bit k toggles every 2^k pitches. tshift is
* set from the output edge of the last search run.
.param pitch={2*per+per/128}
.param tcode=40p
Vc0 src0 0 PULSE(0 {vdd} {tshift+pitch} {tcode} {tcode} {pitch-tcode} {2*pitch})
Vc1 src1 0 PULSE(0 {vdd} {tshift+2*pitch} {tcode} {tcode} {2*pitch-tcode} {4*pitch})
Vc2 src2 0 PULSE(0 {vdd} {tshift+4*pitch} {tcode} {tcode} {4*pitch-tcode} {8*pitch})
Vc3 src3 0 PULSE(0 {vdd} {tshift+8*pitch} {tcode} {tcode} {8*pitch-tcode} {16*pitch})
Vc4 src4 0 PULSE(0 {vdd} {tshift+16*pitch} {tcode} {tcode} {16*pitch-tcode} {32*pitch})
Vc5 src5 0 PULSE(0 {vdd} {tshift+32*pitch} {tcode} {tcode} {32*pitch-tcode} {64*pitch})
Vc6 src6 0 PULSE(0 {vdd} {tshift+64*pitch} {tcode} {tcode} {64*pitch-tcode} {128*pitch})
Rc0 src0 code0 1k
Rc1 src1 code1 1k
Rc2 src2 code2 1k
Rc3 src3 code3 1k
Rc4 src4 code4 1k
Rc5 src5 code5 1k
Rc6 src6 code6 1k
Vpen pen_src 0 {vdd}
Rpen pen_src pen 1k

* DEVICE UNDER TEST
Xdut ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n code0 code1 code2 code3 code4 code5 code6 pen vtail dqs_clk vddut 0 dll_pi

* LOAD
Cwire dqs_clk 0 30f
Xload dqs_load dqs_clk vdd 0 sg13g2_buf_4

.control
set num_threads=1
* Every operating point here fails plain Newton and ends in gmin stepping, so go there at once.
option noopiter

* Vectors made before the first analysis sit in the constant plot and outlive every transient.
let per = 1.876173e-9
let lsb = per/128
let pitch = 2*per + lsb
let target = pitch - 0.15e-9
let lead = 16
let vc = vector(2)
let dl = vector(2)
let tnext = 0
let dfinal = 0
let tfirst = -1
let tshift = 0
let tstop = 0
let tin = -1
let tinf = -1
let tout = -1
let toutf = -1
let tedge = -1
let dr = -1
let df = -1
let searchok = 1
let converged = 0

* LINE AT HALF A PERIOD
* Secant search on vctl for ph4 at T/2 behind the line input, mean of rising and falling edges
* in the fourth cycle. Two end points, then up to four secant steps, ending early once within
* 0.02 ps. The line input is the reference stage's output, so the first stage sees the edges
* that it sees in the loop.
op
let vc[0] = v(vlo)
let vc[1] = v(vhi)
destroy
save v(line_p) v(line_n) v(ph4_p) v(ph4_n) v(dqs_clk) v(vddut)
let k = 0
while k < 6
  if k < 2
    let vnow = vc[k]
  else
    let vnow = tnext
  end
  alter Vctl dc = $&vnow
  tran 20p 10.4n
  let ind = v(line_p) - v(line_n)
  let outd = v(ph4_p) - v(ph4_n)
  let tin = -1
  let tinf = -1
  let tout = -1
  let toutf = -1
  meas tran tin when ind=0 rise=1 td=5.5n
  meas tran tinf when ind=0 fall=1 td=$&tin
  meas tran tout when outd=0 rise=1 td=$&tin
  meas tran toutf when outd=0 fall=1 td=$&tinf
  if (tin < 0) | (tinf < 0) | (tout < 0) | (toutf < 0)
    let searchok = 0
  end

  * ALIGNMENT EDGE
  * Every search run holds code 0, so the last one, which is at the final setting, also
  * gives the output edge that places the code ramp.
  let half = 0.5*v(vddut)[0]
  let tbeg = 10.4e-9 - per
  let tedge = -1
  meas tran tedge when v(dqs_clk)=$&half rise=last from=$&tbeg to=10.4e-9
  let tfirst = tedge

  let dr = tout - tin
  let df = toutf - tinf
  if k < 2
    let dl[k] = (dr + df)/2
  else
    let tnext = vnow
    let dfinal = (dr + df)/2
  end
  destroy
  if k > 1
    let vc[0] = vc[1]
    let dl[0] = dl[1]
    let vc[1] = vnow
    let dl[1] = dfinal
    if abs(dfinal - per/2) < 0.02e-12
      let converged = 1
    end
  end
  * a search that has converged repeats its point, and the secant step is then zero
  let tnext = vc[1]
  if abs(dl[1] - dl[0]) > 1e-16
    let tnext = vc[1] + (per/2 - dl[1])*(vc[1] - vc[0])/(dl[1] - dl[0])
  end
  let k = k + 1
  if converged = 1
    let k = 6
  end
end
let vfinal = vc[1]
let dline = dl[1]*1e12
if tfirst < 0
  let searchok = 0
end

* Code 0's measured edge comes lead periods after the alignment edge, when the receiver's duty
* corrector has done most of its settling from the operating point.
let tshift = tfirst - target + lead*per
let tstop = tshift + 129*pitch + 0.3e-9

* CODE RAMP RUN
alterparam vctl_set = $&vfinal
alterparam tshift = $&tshift
reset
save v(dqs_clk) v(vddut)
tran 20p $&tstop
let half = 0.5*v(vddut)[0]
let place = vector(129)
let found = 0
let i = 0
while i < 129
  let tbeg = tshift + i*pitch + target - per/2
  let tend = tbeg + per
  let tedge = -1
  meas tran tedge when v(dqs_clk)=$&half rise=1 from=$&tbeg to=$&tend
  if tedge > tbeg
    let place[i] = tedge - tshift - i*pitch
    let found = found + 1
  end
  let i = i + 1
end

* STEPS
* Step i runs from code i to code i + 1. The ramp ends with code 0 again, one period on,
* and step 127 ends there rather than at the first code 0, which comes only lead periods
* after the operating point.
let step = vector(128)
let i = 0
while i < 128
  let s = place[i+1] - place[i] + lsb
  if s > per/2
    let s = s - per
  end
  if s < -per/2
    let s = s + per
  end
  let step[i] = s
  let i = i + 1
end
let error = abs(step/lsb - 1)
let dnl = vecmax(error)
let monotonic = 1
if vecmin(step) <= 0
  let monotonic = 0
end
let smin = vecmin(step)*1e12
let smax = vecmax(step)*1e12
let pmin = vecmin(place)*1e9
let pmax = vecmax(place)*1e9

echo line set to $&dline ps at vctl $&vfinal V
if (found = 129) & (searchok = 1)
  echo monotonic = $&monotonic
  echo dnl_lsb = $&dnl
  echo steps from $&smin to $&smax ps, edges $&pmin to $&pmax ns after their code change
  let i = 0
  while i < 128
    let sp = step[i]*1e12
    echo step $&i $&sp
    let i = i + 1
  end
else
  echo interp bench: only $&found of 129 edges found, or a search edge missing
end
.endc
.end
