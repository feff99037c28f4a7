dll_line delay over bands and the vctl window at 400 MHz, biased by dll_bias

.include analog/dll_line.sp
.include benches/phase_loads.sp

* SUPPLIES
vsup vdd 0 {vdd}

* BIAS
ven en_s 0 {vdd}
ren en_s en 1k
vctl_s ctl_s 0 {0.32*vdd}
rctl ctl_s vctl 1k
xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias

* DAC LADDER
XLAD vhi vlo 0 rppd w=1u l=81.9u b=0 $ the 63 unit segments of dll_dac in one

* BAND CODE
vb0 bsrc0 0 0
vb1 bsrc1 0 0
vb2 bsrc2 0 0
rb0 bsrc0 band0 1k
rb1 bsrc1 band1 1k
rb2 bsrc2 band2 1k

* CML CLOCK, 400 MHz, 2 kOhm source like a stage output
vinp srcp 0 pulse({vdd-0.4} {vdd} 0.2n 40p 40p 1.21n 2.5n)
vinn srcn 0 pulse({vdd} {vdd-0.4} 0.2n 40p 40p 1.21n 2.5n)
rsp srcp in_p 2k
rsn srcn in_n 2k

* LINE
xline in_p in_n ifast islow vtail band0 band1 band2 ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n
+ dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz
+ doff doff doff doff doff doff doff doff det_p det_n vdd 0 dll_line

* DUTY CODES AT ZERO CORRECTION, DETECTOR SWITCHES OFF
vdz dz_s 0 0
rdz dz_s dz 1k
vdoff doff_s 0 {vdd}
rdoff doff_s doff 1k

* PHASE LOADS
* The converters and interpolator inputs that dll_top hangs on each phase
Xphase ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n vtail vdd 0 phase_loads

.control
set num_threads=1

* Results live in the constant plot so that every analysis sees them.
* The window points are vlo, halfway to vmid, vmid, halfway to vhi, vhi, and
* vmid less and plus 25 mV for the gain. Delay points 0 to 15 are band b at vlo
* and vhi (index 2 b + j), points 16 to 18 are band 7 at the three inner window
* points, and points 19 to 34 are band b on either side of vmid (index 19 + 2 b + j).
let npoint = 35
let bs = vector(35)
let wp = vector(35)
let dl = vector(35)
let k = 0
while k lt 16
  let bs[k] = floor(k / 2)
  let wp[k] = 4 * (k % 2)
  let bs[19 + k] = floor(k / 2)
  let wp[19 + k] = 5 + (k % 2)
  let k = k + 1
end
let bs[16] = 7
let bs[17] = 7
let bs[18] = 7
let wp[16] = 1
let wp[17] = 2
let wp[18] = 3
let vw = vector(7)
let xw = vector(7)
let vsup = 0
let dv = 0.025

* WINDOW
op
let vsup = v(vdd)
let vw[0] = v(vlo)
let vw[2] = v(vmid)
let vw[4] = v(vhi)
let vw[1] = (vw[0] + vw[2]) / 2
let vw[3] = (vw[2] + vw[4]) / 2
let vw[5] = vw[2] - dv
let vw[6] = vw[2] + dv
destroy

* x AT THE WINDOW POINTS
* Taken from the fast and slow tail devices of stage 1, so x includes the
* mirror error at the real tail drain voltage.
let k = 0
while k lt 7
  let vk = vw[k]
  alter vctl_s dc = $&vk
  op
  let ifs = @n.xline.xstage1.xm3t.nsg13_lv_nmos[ids]
  let isl = @n.xline.xstage1.xm4t.nsg13_lv_nmos[ids]
  let xw[k] = isl / (ifs + isl)
  destroy
  let k = k + 1
end

* DELAY SWEEP
* Each point runs two clock cycles and keeps the mean of the rising and falling
* in to ph4 delays of the second cycle, or -1 when a crossing is missing.
* The 5 ps step moves the delays by less than 0.1 ps against a 2 ps step.
let k = 0
while k lt npoint
  let vk = vw[wp[k]]
  alter vctl_s dc = $&vk
  let b0 = vsup * (bs[k] % 2)
  let b1 = vsup * (floor(bs[k] / 2) % 2)
  let b2 = vsup * (floor(bs[k] / 4) % 2)
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  tran 5p 6.4n
  let ind = v(in_p) - v(in_n)
  let outd = v(ph4_p) - v(ph4_n)
  let dr = -1
  let df = -1
  meas tran dr trig ind val=0 rise=2 targ outd val=0 rise=1 td=2.7n
  meas tran df trig ind val=0 fall=2 targ outd val=0 fall=1 td=3.95n
  if (dr gt 0) & (df gt 0)
    let dl[k] = (dr + df) / 2 * 1e12
  else
    let dl[k] = -1
  end
  destroy
  let k = k + 1
end

* FIGURES
let xlo = xw[0]
let xmid = xw[2]
let xhi = xw[4]
let vlo = vw[0]
let vhi = vw[4]
echo x_at_vlo = $&xlo
echo x_at_vmid = $&xmid
echo x_at_vhi = $&xhi
echo vlo_v = $&vlo
echo vhi_v = $&vhi

let ok = 1
let k = 0
while k lt npoint
  if dl[k] le 0
    let ok = 0
  end
  let k = k + 1
end

if ok
  let fmin = 1e6 / (2 * dl[15])
  let fmax = 1e6 / (2 * dl[0])
  echo f_min_mhz = $&fmin
  echo f_max_mhz = $&fmax

  let worst = 1e9
  let b = 0
  while b lt 7
    let span_low = dl[2 * b + 1] - dl[2 * b]
    let span_high = dl[2 * b + 3] - dl[2 * b + 2]
    let share = (dl[2 * b + 1] - dl[2 * b + 2]) / min(span_low, span_high) * 100
    if share lt worst
      let worst = share
    end
    let b = b + 1
  end
  echo band_overlap_pct = $&worst

  * Band 7 at 1.25 ns, piecewise linear between the window points, and
  * printed only when the window brackets it.
  let dp = vector(5)
  let dp[0] = dl[14]
  let dp[1] = dl[16]
  let dp[2] = dl[17]
  let dp[3] = dl[18]
  let dp[4] = dl[15]
  let j = 0
  while (j lt 3) & (dp[j + 1] lt 1250)
    let j = j + 1
  end
  if (dp[j] le 1250) & (dp[j + 1] ge 1250)
    let frac = (1250 - dp[j]) / (dp[j + 1] - dp[j])
    let v400 = vw[j] + frac * (vw[j + 1] - vw[j])
    let x400 = xw[j] + frac * (xw[j + 1] - xw[j])
    echo vctl_400mhz_band7_v = $&v400
    echo x_400mhz_band7 = $&x400
  end

  let b = 0
  while b lt 8
    let dlow = dl[2 * b]
    let dhigh = dl[2 * b + 1]
    echo band{$&b}_lo_ps = $&dlow
    echo band{$&b}_hi_ps = $&dhigh
    let b = b + 1
  end

  * Line gain and dx/dvctl by a central difference at vmid, for the pump table
  let dxdv = (xw[6] - xw[5]) / (2 * dv)
  echo dx_dvctl_per_v = $&dxdv
  let b = 0
  while b lt 8
    let gain = (dl[20 + 2 * b] - dl[19 + 2 * b]) / (2 * dv) * 1e-3
    echo band{$&b}_gain_ns_per_v = $&gain
    let b = b + 1
  end
end
.endc
.end
