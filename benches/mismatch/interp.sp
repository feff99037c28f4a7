Phase interpolator over all 128 codes at 533 MHz, driven by eight evenly spaced bench phases

.param per=1.876173n
.param tshift=1u
.param tramp=380p
.param t0=0.3n

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vddut 0 {vdd}

* BIAS
* A unit current into a unit diode gives vtail. It only scales every tail alike, so the
* bias block is left out to keep the ten samples short.
Ibias vdd vtail 25u
XMB vtail vtail 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cbias vtail 0 1p
Ven pen_src 0 {vdd}
Rpen pen_src pen 1k

* PHASES
* Each pair is a source through the stage's 1.33 kOhm output load with a ramp that gives
* the line's differential slope at typical (about 2 V/ns), so the phases are exactly T/8
* apart and only the interpolator's own mismatch moves its steps. The trapezoids come from
* B-sources, which force no time point at their corners.
.param sp={per/8}
.func ramp(x) {min(max(x/tramp, 0), 1)}
.func wave(t, d) {vdd - 0.4 + 0.4*ramp(per*((t-d)/per - floor((t-d)/per))) - 0.4*ramp(per*((t-d)/per - floor((t-d)/per)) - per/2)}
Bp1 s1p 0 V = wave(time, t0)
Bn1 s1n 0 V = 2*vdd - 0.4 - wave(time, t0)
Bp2 s2p 0 V = wave(time, t0+sp)
Bn2 s2n 0 V = 2*vdd - 0.4 - wave(time, t0+sp)
Bp3 s3p 0 V = wave(time, t0+2*sp)
Bn3 s3n 0 V = 2*vdd - 0.4 - wave(time, t0+2*sp)
Bp4 s4p 0 V = wave(time, t0+3*sp)
Bn4 s4n 0 V = 2*vdd - 0.4 - wave(time, t0+3*sp)
Rp1 s1p ph1_p 1.33k
Rn1 s1n ph1_n 1.33k
Rp2 s2p ph2_p 1.33k
Rn2 s2n ph2_n 1.33k
Rp3 s3p ph3_p 1.33k
Rn3 s3n ph3_n 1.33k
Rp4 s4p ph4_p 1.33k
Rn4 s4n ph4_n 1.33k

* PHASE LOADS
* Every phase carries its wire and one converter (guard or PFD), and every pair a stage
* input, here as the ph4 dummy of dll_line, which has a stage input's gate and Miller load.
XCw1p ph1_p 0 cap_cmim w=3.82u l=3.82u
XCw1n ph1_n 0 cap_cmim w=3.82u l=3.82u
XCw2p ph2_p 0 cap_cmim w=3.82u l=3.82u
XCw2n ph2_n 0 cap_cmim w=3.82u l=3.82u
XCw3p ph3_p 0 cap_cmim w=3.82u l=3.82u
XCw3n ph3_n 0 cap_cmim w=3.82u l=3.82u
XCw4p ph4_p 0 cap_cmim w=3.82u l=3.82u
XCw4n ph4_n 0 cap_cmim w=3.82u l=3.82u
Xconv1 ph1_p ph1_n vtail conv1 vdd 0 dll_c2c
Xconv2 ph2_p ph2_n vtail conv2 vdd 0 dll_c2c
Xconv3 ph3_p ph3_n vtail conv3 vdd 0 dll_c2c
Xconv4 ph4_p ph4_n vtail conv4 vdd 0 dll_c2c
Cconv1 conv1 0 5f
Cconv2 conv2 0 5f
Cconv3 conv3 0 5f
Cconv4 conv4 0 5f
XMD1P d1_n ph1_p d1_tail 0 sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMD1N d1_p ph1_n d1_tail 0 sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMD1T d1_tail vtail 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XRD1P vdd d1_p 0 rppd w=1u l=29.5u b=0
XRD1N vdd d1_n 0 rppd w=1u l=29.5u b=0
XMD2P d2_n ph2_p d2_tail 0 sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMD2N d2_p ph2_n d2_tail 0 sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMD2T d2_tail vtail 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XRD2P vdd d2_p 0 rppd w=1u l=29.5u b=0
XRD2N vdd d2_n 0 rppd w=1u l=29.5u b=0
XMD3P d3_n ph3_p d3_tail 0 sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMD3N d3_p ph3_n d3_tail 0 sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMD3T d3_tail vtail 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XRD3P vdd d3_p 0 rppd w=1u l=29.5u b=0
XRD3N vdd d3_n 0 rppd w=1u l=29.5u b=0
XMD4P d4_n ph4_p d4_tail 0 sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMD4N d4_p ph4_n d4_tail 0 sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMD4T d4_tail vtail 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XRD4P vdd d4_p 0 rppd w=1u l=29.5u b=0
XRD4N vdd d4_n 0 rppd w=1u l=29.5u b=0

* CODE RAMP
* Codes are applied in eight blocks of 16, one block an octant. The first two codes of each
* octant are held for 2T + T/128 and every other code for T + T/128, because the newly
* selected pair's bank takes more than a period to settle there. The measured edge of every
* code then keeps the same place against its code change. Bits 0 to 3 repeat their pattern
* every block and bits 4 to 6 toggle at block ends. tshift is set from the output edge of
* the first run.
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
* DEVICE UNDER TEST
Xdut ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n code0 code1 code2 code3 code4 code5 code6 pen vtail dqs_clk vddut 0 dll_pi

* LOAD
Cwire dqs_clk 0 30f
Xload dqs_load dqs_clk vdd 0 sg13g2_buf_4

.control
set num_threads=1
* Every operating point here fails plain Newton, and source stepping alone reaches it.
option noopiter
option gminsteps=0

* Vectors made before the first analysis sit in the constant plot and outlive every transient.
let per = 1.876173e-9
let lsb = per/128
let pitch = per + lsb
let block = 16*pitch + 2*per
let target = pitch - 0.15e-9
let lead = 4
let tfirst = -1
let tshift = 0
let tstop = 0
let slope = 0
let found = 0

* CODE 0 RUN
* Code 0 held for 10.4 ns gives the output edge that places the code ramp, and the
* phases' differential slope over the middle half of the swing. The edge is the first one
* after 10.4 ns less one and a half periods, because a sample's edge can fall on the
* boundary of a window one period long.
save v(dqs_clk) v(vddut) v(ph2_p) v(ph2_n)
tran 20p 10.4n
let half = 0.5*v(vddut)[0]
let tbeg = 10.4e-9 - 1.5*per
meas tran tfirst when v(dqs_clk)=$&half rise=1 td=$&tbeg
let d2 = v(ph2_p) - v(ph2_n)
let r1 = -1
let r2 = -1
meas tran r1 when d2=-0.2 rise=3
meas tran r2 when d2=0.2 rise=3
if r2 > r1 & r1 > 0
  let slope = 0.4e-9/(r2 - r1)
end
destroy

* CODE RAMP RUN
if tfirst > 0 & slope > 0
  let tshift = tfirst - target + lead*per
  let tstop = tshift + 8*block + pitch + per + 0.3e-9
  alterparam tshift = $&tshift
  reset
  * reset drops the options above, so set them again
  option noopiter
  option gminsteps=0
  save v(dqs_clk) v(vddut)
  tran 20p $&tstop
  let half = 0.5*v(vddut)[0]
  let place = vector(129)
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
  * Step i runs from code i to code i + 1, and step 127 ends at code 0 one period on.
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
end

if found = 129
  echo dnl_lsb = $&dnl
  echo monotonic = $&monotonic
  echo phase_slope_v_per_ns = $&slope
  echo steps from $&smin to $&smax ps
  let i = 0
  while i < 128
    let sp = step[i]*1e12
    echo step $&i $&sp
    let i = i + 1
  end
else
  echo interp_mismatch: only $&found of 129 edges found
end
.endc
.end
