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
* converter with its samplers, the dummy gates and its wire. Only a sampler's clock inverter
* loads ref_line, so each sampler is that inverter alone (the devices of sg13g2_dfrbpq_1's
* first stage). The three whole flops were 96 of the bench's 709 MOS and moved no step by
* more than 0.002 ps.
XCw_ref ref 0 cap_cmim w=2u l=2u
Xdiv ref en clk_ctrl vdd 0 dll_div4
Cclk clk_ctrl 0 24f
Xconvpfd line_n line_p vtail conv0 vdd 0 dll_c2c
Cconv0 conv0 0 5f
Xrefline line_p line_n vtail ref_line vdd 0 dll_c2c
XCw_ref_line ref_line 0 cap_cmim w=1.5u l=1.5u $ 3.4 fF, 20 um, as in dll_top
XG1N g1 ref_line 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ clock input NMOS of the kit flop
XG1P g1 ref_line vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ clock input PMOS of the kit flop
XG2N g2 ref_line 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ as XG1N
XG2P g2 ref_line vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ as XG1P
XG3N g3 ref_line 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ as XG1N
XG3P g3 ref_line vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ as XG1P
XMLP 0 line_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.19p as=2.38p pd=7.76u ps=15.52u
XMLN 0 line_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.19p as=2.38p pd=7.76u ps=15.52u
XCw_line_p line_p 0 cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um, as in dll_top
XCw_line_n line_n 0 cap_cmim w=3.82u l=3.82u $ 22.5 fF, 125 um, as in dll_top

* LINE
Xline line_p line_n ifast islow vtail band0 band1 band2 ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n
+ dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz
+ doff doff doff doff doff doff doff doff det_p det_n vdd 0 dll_line

* DUTY CODES AT ZERO CORRECTION, DETECTOR SWITCHES OFF
vdz dz_s 0 0
rdz dz_s dz 1k
vdoff doff_s 0 {vdd}
rdoff doff_s doff 1k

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
* Codes are applied in eight blocks of 16, one block an octant. The first two codes of each
* octant are held for 2T + T/128 and every other code for T + T/128, because the newly
* selected pair's bank takes more than a period to settle there. The measured edge of every
* code then keeps the same place against its code change. Bits 0 to 3 repeat their pattern
* every block and bits 4 to 6 toggle at block ends. tshift is set from the output edge of
* the last search run.
.param pitch={per+per/128}
.param block={16*pitch+2*per}
.param tcode=40p
Vc0 src0 0 PWL(0 0 {tcode} 0
+ {pitch+per} 0 {pitch+per+tcode} {vdd} {2*pitch+2*per} {vdd} {2*pitch+2*per+tcode} 0 {3*pitch+2*per} 0 {3*pitch+2*per+tcode} {vdd} {4*pitch+2*per} {vdd} {4*pitch+2*per+tcode} 0
+ {5*pitch+2*per} 0 {5*pitch+2*per+tcode} {vdd} {6*pitch+2*per} {vdd} {6*pitch+2*per+tcode} 0 {7*pitch+2*per} 0 {7*pitch+2*per+tcode} {vdd} {8*pitch+2*per} {vdd} {8*pitch+2*per+tcode} 0
+ {9*pitch+2*per} 0 {9*pitch+2*per+tcode} {vdd} {10*pitch+2*per} {vdd} {10*pitch+2*per+tcode} 0 {11*pitch+2*per} 0 {11*pitch+2*per+tcode} {vdd} {12*pitch+2*per} {vdd} {12*pitch+2*per+tcode} 0
+ {13*pitch+2*per} 0 {13*pitch+2*per+tcode} {vdd} {14*pitch+2*per} {vdd} {14*pitch+2*per+tcode} 0 {15*pitch+2*per} 0 {15*pitch+2*per+tcode} {vdd} {block} {vdd} {block+tcode} 0) r={tcode} td={tshift}
Vc1 src1 0 PWL(0 0 {tcode} 0
+ {2*pitch+2*per} 0 {2*pitch+2*per+tcode} {vdd} {4*pitch+2*per} {vdd} {4*pitch+2*per+tcode} 0 {6*pitch+2*per} 0 {6*pitch+2*per+tcode} {vdd} {8*pitch+2*per} {vdd} {8*pitch+2*per+tcode} 0
+ {10*pitch+2*per} 0 {10*pitch+2*per+tcode} {vdd} {12*pitch+2*per} {vdd} {12*pitch+2*per+tcode} 0 {14*pitch+2*per} 0 {14*pitch+2*per+tcode} {vdd} {block} {vdd} {block+tcode} 0) r={tcode} td={tshift}
Vc2 src2 0 PWL(0 0 {tcode} 0
+ {4*pitch+2*per} 0 {4*pitch+2*per+tcode} {vdd} {8*pitch+2*per} {vdd} {8*pitch+2*per+tcode} 0 {12*pitch+2*per} 0 {12*pitch+2*per+tcode} {vdd} {block} {vdd} {block+tcode} 0) r={tcode} td={tshift}
Vc3 src3 0 PWL(0 0 {tcode} 0
+ {8*pitch+2*per} 0 {8*pitch+2*per+tcode} {vdd} {block} {vdd} {block+tcode} 0) r={tcode} td={tshift}
Vc4 src4 0 PULSE(0 {vdd} {tshift+block} {tcode} {tcode} {block-tcode} {2*block})
Vc5 src5 0 PULSE(0 {vdd} {tshift+2*block} {tcode} {tcode} {2*block-tcode} {4*block})
Vc6 src6 0 PULSE(0 {vdd} {tshift+4*block} {tcode} {tcode} {4*block-tcode} {8*block})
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
* Every operating point here fails plain Newton, and gmin stepping takes 1100 to 3000
* iterations, or fails in fixed steps. Source stepping alone reaches the same point (within
* 0.2 mV at the converters' balanced nodes) in 220 to 340, so go there at once.
option noopiter
option gminsteps=0

* Vectors made before the first analysis sit in the constant plot and outlive every transient.
let per = 1.876173e-9
let lsb = per/128
let pitch = per + lsb
let block = 16*pitch + 2*per
let target = pitch - 0.15e-9
let lead = 16
let threshold = 44
let slope = 2e-9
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
let vnow = 0
let bnow = 0
let dnow = 0
let below = -1
let above = 8
let dabove = 0
let chosen = -1
let stage = 0
let secants = 0
let wlo = 0
let whi = 0
let vsupply = 0
let vth = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let vb0 = 0
let vb1 = 0
let vb2 = 0

* WINDOW AND SEARCH THRESHOLD
* The DAC's tap k lies at vlo + k (vhi - vlo)/63. The logic's search climbs from band 0 and
* steps the band while the tracked code passes the threshold (44 at reset), so it stops in
* the first band whose line reaches T/2 at or below tap 44.
op
let wlo = v(vlo)
let whi = v(vhi)
let vsupply = v(vdd)
let vth = wlo + threshold*(whi - wlo)/63
destroy
save v(line_p) v(line_n) v(ph4_p) v(ph4_n) v(dqs_clk) v(vddut)

* LINE RUNS
* Each run holds code 0 for 10.4 ns at one band and vctl, and takes the line's delay as the
* mean of the rising and falling edges of ph4 behind the line input in the fourth cycle.
* Stage 0 brackets the search's band at tap 44, starting from band 0 as the logic does and
* walking until one band falls short of T/2 and the next reaches it. Stage 1 runs that band
* below tap 44 by the excess delay there over 2 ps/mV, about the line's slope near T/2, but
* not below vlo. Stage 2 is a secant search on vctl for T/2 from those two points, up to
* four steps, ending early within 0.02 ps. The line input is the reference stage's output,
* so the first stage sees the edges that it sees in the loop.
let bnow = 0
let k = 0
while k < 14
  if stage = 0
    let vnow = vth
  end
  if stage = 1
    let vnow = vth - (dabove - per/2)/slope
    if vnow > vth - 0.005
      let vnow = vth - 0.005
    end
    if vnow < wlo
      let vnow = wlo
    end
  end
  if stage = 2
    let vnow = tnext
  end
  let bit0 = bnow - 2*floor(bnow/2)
  let bit1 = floor(bnow/2) - 2*floor(bnow/4)
  let bit2 = floor(bnow/4)
  let vb0 = bit0*vsupply
  let vb1 = bit1*vsupply
  let vb2 = bit2*vsupply
  alter Vb0 dc = $&vb0
  alter Vb1 dc = $&vb1
  alter Vb2 dc = $&vb2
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

  * Every run holds code 0, so the last one, which is at the final setting, also gives the
  * output edge that places the code ramp.
  let half = 0.5*v(vddut)[0]
  let tbeg = 10.4e-9 - per
  let tedge = -1
  meas tran tedge when v(dqs_clk)=$&half rise=last from=$&tbeg to=10.4e-9
  let tfirst = tedge
  let dr = tout - tin
  let df = toutf - tinf
  let dnow = (dr + df)/2
  let dshow = dnow*1e12
  echo line run $&k band $&bnow vctl $&vnow V delay $&dshow ps
  destroy

  if stage = 2
    let vc[0] = vc[1]
    let dl[0] = dl[1]
    let vc[1] = vnow
    let dl[1] = dnow
    let secants = secants + 1
    if abs(dnow - per/2) < 0.02e-12
      let converged = 1
    end
    if (converged = 1) | (secants = 4)
      let stage = 3
    end
  end
  if stage = 1
    let vc[0] = vnow
    let dl[0] = dnow
    let vc[1] = vth
    let dl[1] = dabove
    let stage = 2
  end
  if stage = 0
    if dnow >= per/2
      let above = bnow
      let dabove = dnow
    else
      let below = bnow
    end
    if above = below + 1
      let chosen = above
      let bnow = above
      let stage = 1
    else
      if dnow >= per/2
        let bnow = bnow - 1
      else
        let bnow = bnow + 1
      end
    end
    if (bnow > 7) | (bnow < 0) | (searchok = 0)
      let stage = 3
    end
  end

  * a search that has converged repeats its point, and the secant step is then zero
  if stage = 2
    let tnext = vc[1]
    if abs(dl[1] - dl[0]) > 1e-16
      let tnext = vc[1] + (per/2 - dl[1])*(vc[1] - vc[0])/(dl[1] - dl[0])
    end
  end
  let k = k + 1
  if stage = 3
    let k = 14
  end
end
let vfinal = vc[1]
let dline = dl[1]*1e12
if tfirst < 0
  let searchok = 0
end

* A figure needs the search's band, and the line at T/2 within 0.5 ps with vctl in the window.
let lineok = 0
if (searchok = 1) & (chosen >= 0) & (secants > 0)
  if (abs(dl[1] - per/2) <= 0.5e-12) & (vfinal >= wlo) & (vfinal <= whi)
    let lineok = 1
  end
end

* Code 0's measured edge comes lead periods after the alignment edge, when the receiver's duty
* corrector has done most of its settling from the operating point.
let tshift = tfirst - target + lead*per
let tstop = tshift + 8*block + pitch + per + 0.3e-9

* CODE RAMP RUN
if lineok = 1
  alterparam band = $&chosen
  alterparam vctl_set = $&vfinal
  alterparam tshift = $&tshift
  reset
  * reset drops the options above, so set them again
  option noopiter
  option gminsteps=0
  save v(dqs_clk) v(vddut) v(band0) v(band1) v(band2)
  tran 20p $&tstop
  let half = 0.5*v(vddut)[0]
  let bandrun = (v(band0)[0] + 2*v(band1)[0] + 4*v(band2)[0])/vsupply
  let place = vector(129)
  let found = 0
  let i = 0
  while i < 129
    * start and length of code i, and its edge a period before the next code change
    let blocks = floor(i/16)
    let j = i - 16*blocks
    let start = tshift + blocks*block + j*pitch
    let held = pitch
    if j >= 1
      let start = start + per
    end
    if j >= 2
      let start = start + per
    end
    if j <= 1
      let held = pitch + per
    end
    let tbeg = start + held - pitch + target - per/2
    let tend = tbeg + per
    let tedge = -1
    meas tran tedge when v(dqs_clk)=$&half rise=1 from=$&tbeg to=$&tend
    if tedge > tbeg
      let place[i] = tedge - start - (held - pitch)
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

  * PULSE WIDTHS
  * Every high and low time of dqs_clk from code 0 to the end of the ramp, code changes
  * included. The scan stops two periods before the end, so every edge that it asks for exists.
  let highmin = per
  let lowmin = per
  let pulses = 0
  let trise = -1
  meas tran trise when v(dqs_clk)=$&half rise=1 from=$&tshift
  let tlast = tstop - 2*per
  while (trise > 0) & (trise < tlast)
    let tfall = -1
    meas tran tfall when v(dqs_clk)=$&half fall=1 from=$&trise
    let trisenext = -1
    meas tran trisenext when v(dqs_clk)=$&half rise=1 from=$&tfall
    if (tfall > trise) & (trisenext > tfall)
      if tfall - trise < highmin
        let highmin = tfall - trise
      end
      if trisenext - tfall < lowmin
        let lowmin = trisenext - tfall
      end
      let pulses = pulses + 1
      let trise = trisenext
    else
      let trise = -1
    end
  end
  let pulsemin = highmin
  if lowmin < highmin
    let pulsemin = lowmin
  end
  let pulsepct = 100*pulsemin/per
  let highps = highmin*1e12
  let lowps = lowmin*1e12
end

echo line set to $&dline ps at vctl $&vfinal V in band $&chosen, window $&wlo to $&whi V
if lineok = 0
  echo interp bench: the line did not reach T/2 within 0.5 ps inside the window in the band of the search
else
  if (found = 129) & (pulses > 100) & (abs(bandrun - chosen) < 0.1)
    echo monotonic = $&monotonic
    echo dnl_lsb = $&dnl
    echo min_pulse_pct = $&pulsepct
    echo shortest high $&highps ps and low $&lowps ps over $&pulses cycles, ramp in band $&bandrun
    echo steps from $&smin to $&smax ps, edges $&pmin to $&pmax ns after their code change
    let i = 0
    while i < 128
      let sp = step[i]*1e12
      echo step $&i $&sp
      let i = i + 1
    end
  else
    echo interp bench: only $&found of 129 edges found, or $&pulses cycles scanned
  end
end
.endc
.end
