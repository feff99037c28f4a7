Phase interpolator at 533 MHz, bench phases

.param per=1.876173n
.param vhi={vdd}
.param vlo={vdd-0.4}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vdut vddut 0 {vdd}
Ibias vdd vtail 25u
XMB vtail vtail 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit diode sets vtail
Cbias vtail 0 1p

* EIGHT PHASES
* Phase k starts k*T/8 after ph1_p. The complements are the true sources inverted, so every
* pair is complementary from the first cycle.
V1p s1p 0 PULSE({vlo} {vhi} 0.2n 40p 40p {per/2-40p} {per})
V1n s1n 0 PULSE({vhi} {vlo} 0.2n 40p 40p {per/2-40p} {per})
V2p s2p 0 PULSE({vlo} {vhi} {0.2n+per/8} 40p 40p {per/2-40p} {per})
V2n s2n 0 PULSE({vhi} {vlo} {0.2n+per/8} 40p 40p {per/2-40p} {per})
V3p s3p 0 PULSE({vlo} {vhi} {0.2n+2*per/8} 40p 40p {per/2-40p} {per})
V3n s3n 0 PULSE({vhi} {vlo} {0.2n+2*per/8} 40p 40p {per/2-40p} {per})
V4p s4p 0 PULSE({vlo} {vhi} {0.2n+3*per/8} 40p 40p {per/2-40p} {per})
V4n s4n 0 PULSE({vhi} {vlo} {0.2n+3*per/8} 40p 40p {per/2-40p} {per})
R1p s1p ph1_p 1.6k
R1n s1n ph1_n 1.6k
R2p s2p ph2_p 1.6k
R2n s2n ph2_n 1.6k
R3p s3p ph3_p 1.6k
R3n s3n ph3_n 1.6k
R4p s4p ph4_p 1.6k
R4n s4n ph4_n 1.6k
C1p ph1_p 0 5f
C1n ph1_n 0 5f
C2p ph2_p 0 5f
C2n ph2_n 0 5f
C3p ph3_p 0 5f
C3n ph3_n 0 5f
C4p ph4_p 0 5f
C4n ph4_n 0 5f

* CODES 0 1 8 15 16 64 127, FOUR CYCLES EACH
Vc0 src0 0 PWL(0.0000n 0 11.7570n 0 11.7970n {vdd} 19.2617n {vdd} 19.3017n 0 26.7664n 0 26.8064n {vdd} 34.2711n {vdd} 34.3111n 0 49.2805n 0 49.3205n {vdd})
Vc1 src1 0 PWL(0.0000n 0 26.7664n 0 26.8064n {vdd} 34.2711n {vdd} 34.3111n 0 49.2805n 0 49.3205n {vdd})
Vc2 src2 0 PWL(0.0000n 0 26.7664n 0 26.8064n {vdd} 34.2711n {vdd} 34.3111n 0 49.2805n 0 49.3205n {vdd})
Vc3 src3 0 PWL(0.0000n 0 19.2617n 0 19.3017n {vdd} 34.2711n {vdd} 34.3111n 0 49.2805n 0 49.3205n {vdd})
Vc4 src4 0 PWL(0.0000n 0 34.2711n 0 34.3111n {vdd} 41.7758n {vdd} 41.8158n 0 49.2805n 0 49.3205n {vdd})
Vc5 src5 0 PWL(0.0000n 0 49.2805n 0 49.3205n {vdd})
Vc6 src6 0 PWL(0.0000n 0 41.7758n 0 41.8158n {vdd})
Rc0 src0 code0 1k
Rc1 src1 code1 1k
Rc2 src2 code2 1k
Rc3 src3 code3 1k
Rc4 src4 code4 1k
Rc5 src5 code5 1k
Rc6 src6 code6 1k
Ven en 0 {vdd}

* DEVICE UNDER TEST
Xdut ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n code0 code1 code2 code3 code4 code5 code6 en vtail dqs_clk vddut 0 dll_pi

* LOAD
Cwire dqs_clk 0 30f
Xload dqs_load dqs_clk vdd 0 sg13g2_buf_4

.control
set num_threads=1
tran 5p 56.8n
let half = 0.5*v(vddut)[0]
let per = 1.876173e-9

* Code i is held from 4.2505n + 4*i*T. Its edge is taken in the last cycle of the hold, after
* the reference edge 0.22n + (4*i + 5)*T.
let delay = vector(7)
let ok = 1
let i = 0
while i < 7
  let tref = 0.22e-9 + (4*i + 5)*per
  let tedge = -1
  meas tran tedge when v(dqs_clk)=$&half rise=1 from=$&tref
  if tedge > tref
    let delay[i] = tedge - tref
  else
    let ok = 0
  end
  let i = i + 1
end

let tp0 = 0.22e-9 + 5*per
let tp1 = tp0 + per
meas tran ipow avg i(Vdut) from=$&tp0 to=$&tp1

* OUTPUT POLE
* Three samples 0.25 ns apart on the summing node after a code 0 edge give its time constant
* without knowing where the node would settle.
let sumd = v(xdut.sum_p) - v(xdut.sum_n)
let ta = 0.2e-9 + 5*per + 0.1e-9
let tb = ta + 0.25e-9
let tc = tb + 0.25e-9
let sa = 0
let sb = 0
let sc = 0
meas tran sa find sumd at=$&ta
meas tran sb find sumd at=$&tb
meas tran sc find sumd at=$&tc
let tau = 0
if (sb - sa)*(sc - sb) > 0
  let tau = 0.25e-9/ln((sb - sa)/(sc - sb))
end

if ok > 0 & ipow < 0 & tau > 0
  let step01 = (delay[1] - delay[0])*1e12
  if step01 < -500
    let step01 = step01 + per*1e12
  end
  let d0 = delay[0]*1e12
  let pmw = -ipow*v(vddut)[0]*1e3
  echo step_ps_code0_1 = $&step01
  let taups = tau*1e12
  echo power_mw = $&pmw
  echo tau_out_ps = $&taups
  echo delay_code0_ps = $&d0
  let i = 0
  while i < 7
    let dps = delay[i]*1e12
    echo delay $&i $&dps
    let i = i + 1
  end
else
  echo pi bench: measurement missing
end
.endc
.end
