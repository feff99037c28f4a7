Eight-phase spacing at 533 MHz, line set to half a period through the receiver

.include analog/dll_line.sp

.param per=1.876173n
.param duty=0.5
.param tedge=60p
.param vcmin=0.6
.param vswing=0.4

* SUPPLIES
Vdd vdd 0 {vdd}

* BIAS AND CONTROL VOLTAGE
* The setting run closes a bench loop on vctl. The line input delayed by exactly half a
* period in a matched lossless line is compared with ph4, only while ph2 is high, and the
* difference pumps vctl until ph4 rises half a period after the line input. It moves no
* charge once the two edges align, and it starts 15 ns into the run, once the line has
* woken. Vctl gives the operating point and the start through 1 Mohm, which leaks nothing
* over a run. The search runs start awake; the setting run wakes from standby at 1 ns
* (Vawake low), as the IP does.
Vawake awake 0 {vdd}
Vwake wake 0 PWL(0 0 1n 0 1.05n {vdd})
Ben en_src 0 V = {min(v(awake) + v(wake), vdd)}
Ren en_src en 1k
Vctl vctl_src 0 0.3
Rctl vctl_src vctl 1meg
Cctl vctl 0 20p
Vloop loop_on 0 0
Bline lref 0 V = {tanh((v(line_p) - v(line_n))/10m)}
Rline lref lsrc 1k
Tline lsrc 0 lhalf 0 z0=1k td={per/2}
Rhalf lhalf 0 1k
Bloop vctl 0 I = {1m*v(loop_on)*(time > 15n ? 1 : 0)*(1 + tanh((v(ph2_p) - v(ph2_n))/10m))*(2*v(lhalf) - tanh((v(ph4_p) - v(ph4_n))/10m))}
Xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias

* BAND
Vb0 bsrc0 0 0
Vb1 bsrc1 0 0
Vb2 bsrc2 0 0
Rb0 bsrc0 band0 1k
Rb1 bsrc1 band1 1k
Rb2 bsrc2 band2 1k

* CLOCK SOURCE
* Each side starts at its mean over a cycle, so the receiver's coupling capacitors begin
* charged as a running clock leaves them, also away from 50% duty.
.param t0=0.5n
.param thigh={duty*per}
.param vp_hi={vcmin+vswing/2}
.param vp_lo={vcmin-vswing/2}
.param vp_mean={vcmin+(2*duty-1)*vswing/2}
.param vn_mean={vcmin-(2*duty-1)*vswing/2}
Vp ckp_src 0 PWL(0 {vp_mean} {t0} {vp_mean} {t0+tedge/2} {vp_hi} {t0+thigh-tedge/2} {vp_hi}
+ {t0+thigh+tedge/2} {vp_lo} {t0+per-tedge/2} {vp_lo} {t0+per+tedge/2} {vp_hi}) r={t0+tedge/2}
Vn ckn_src 0 PWL(0 {vn_mean} {t0} {vn_mean} {t0+tedge/2} {vp_lo} {t0+thigh-tedge/2} {vp_lo}
+ {t0+thigh+tedge/2} {vp_hi} {t0+per-tedge/2} {vp_hi} {t0+per+tedge/2} {vp_lo}) r={t0+tedge/2}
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
XCw_ref_line ref_line 0 cap_cmim w=1.5u l=1.5u $ 3.4 fF, 20 um, as in dll_top
XG1 g1 ref_line vdd vdd vdd 0 sg13g2_dfrbpq_1
XG2 g2 ref_line vdd vdd vdd 0 sg13g2_dfrbpq_1
XG3 g3 ref_line vdd vdd vdd 0 sg13g2_dfrbpq_1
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

* PHASE LOADS
* Every phase drives one converter (guard or PFD) and two interpolator pairs.
Xconv1 ph1_p ph1_n vtail conv1 vdd 0 dll_c2c
Xconv2 ph2_p ph2_n vtail conv2 vdd 0 dll_c2c
Xconv3 ph3_p ph3_n vtail conv3 vdd 0 dll_c2c
Xconv4 ph4_p ph4_n vtail conv4 vdd 0 dll_c2c
Cconv1 conv1 0 5f
Cconv2 conv2 0 5f
Cconv3 conv3 0 5f
Cconv4 conv4 0 5f
Vcode code 0 0
Xpi ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n code code code code code code code en vtail dqs_clk vdd 0 dll_pi
Cdqs dqs_clk 0 30f

.control
set num_threads=1
* Every operating point here fails plain Newton and ends in gmin stepping, so go there at once.
option noopiter

* Vectors made before the first analysis sit in the constant plot and outlive every transient.
let per = 1.876173e-9
let half = per/2
let tmeas = 0.5e-9 + 3*per
let tstop = tmeas + 1.5*per
let periods = 34
let vsup = 0
let wlo = 0
let whi = 0
let vth = 0
let xth = 0
let xlock = 0
let vlock = 0
let band = 0
let ok = 1
let done = 0
let runs = 0
let fnow = 0
let delay = -1
let high = 0
let drift = 0
let tin = -1
let tinf = -1
let tine = -1
let tinfe = -1
let tfrom = 0
let tcross = -1
let found = 0
let need = 1
let xsearch = 0.7
let nsweep = 13
let vsweep = vector(13)
let xsweep = vector(13)
let own = vector(8)
let own_worst = 0
let place = vector(8)
let expect = vector(8)
let error = vector(8)
let hightime = vector(4)
let correction = vector(4)
let k = 0
while k < 8
  let expect[k] = (k + 1)*per/8
  let k = k + 1
end

* WINDOW AND x OVER IT
* One sweep of vctl over the window gives x, the slow share of stage 1's tail currents,
* at every setting: the search threshold comes from it and so does x at the setting.
op
let vsup = v(vdd)
let wlo = v(vlo)
let whi = v(vhi)
destroy
let vstep = (whi - wlo)/(nsweep - 1)
save @n.xline.xstage1.xm3t.nsg13_lv_nmos[ids] @n.xline.xstage1.xm4t.nsg13_lv_nmos[ids]
dc Vctl $&wlo $&whi $&vstep
let ifs = @n.xline.xstage1.xm3t.nsg13_lv_nmos[ids]
let isl = @n.xline.xstage1.xm4t.nsg13_lv_nmos[ids]
let xs = isl/(ifs + isl)
* The sweep may end one point short of whi by rounding.
let nsweep = length(xs)
let k = 0
while k < nsweep
  let xsweep[k] = xs[k]
  let vsweep[k] = wlo + k*vstep
  let k = k + 1
end
destroy

* SEARCH THRESHOLD
* vctl at x = xsearch, where the logic steps the band during its search.
let vth = whi
let xth = xsweep[nsweep - 1]
let k = nsweep - 1
while k > 0
  if (xsweep[k - 1] < xsearch) & (xsweep[k] >= xsearch)
    let vth = vsweep[k - 1] + (xsearch - xsweep[k - 1])*vstep/(xsweep[k] - xsweep[k - 1])
    let xth = xsearch
  end
  let k = k - 1
end

* Only the line input, the phases and vctl are kept.
save v(line_p) v(line_n) v(ph1_p) v(ph1_n) v(ph2_p) v(ph2_n) v(ph3_p) v(ph3_n) v(ph4_p) v(ph4_n) v(vctl)

* BAND SEARCH
* Band b is checked at the threshold from band 0 up, as the logic's search does: the first
* band in which ph4 rises at least half a period after the line input is kept.
alter Vctl dc = $&vth
while done = 0
  let b0 = vsup*(band % 2)
  let b1 = vsup*(floor(band/2) % 2)
  let b2 = vsup*(floor(band/4) % 2)
  alter Vb0 dc = $&b0
  alter Vb1 dc = $&b1
  alter Vb2 dc = $&b2
  tran 20p $&tstop
  let runs = runs + 1
  let ind = v(line_p) - v(line_n)
  let d4 = v(ph4_p) - v(ph4_n)
  let tin = -1
  let tcross = -1
  meas tran tin when ind=0 rise=1 from=$&tmeas
  if tin > tmeas
    let tfrom = tin + half - per/4
    meas tran tcross when d4=0 rise=1 from=$&tfrom
  end
  destroy
  if tcross < tin
    let ok = 0
    let done = 1
  else
    if tcross - tin >= half
      let done = 1
    else
      if band < 7
        let band = band + 1
      else
        let ok = 0
        let done = 1
      end
    end
  end
end

* SETTING RUN
* The bench loop sets vctl while the receiver's corrector settles after
* the wake. Every figure comes from the cycle after the last of these periods.
if ok
  let tmeas = 0.5e-9 + periods*per
  let tstop = tmeas + 1.5*per
  alter Vawake dc = 0
  alter Vloop dc = 1
  tran 20p $&tstop
  let runs = runs + 1
  let ind = v(line_p) - v(line_n)
  let d1 = v(ph1_p) - v(ph1_n)
  let d2 = v(ph2_p) - v(ph2_n)
  let d3 = v(ph3_p) - v(ph3_n)
  let d4 = v(ph4_p) - v(ph4_n)
  let found = 0
  let tin = -1
  let tinf = -1
  meas tran tin when ind=0 rise=1 from=$&tmeas
  if tin > tmeas
    meas tran tinf when ind=0 fall=1 from=$&tin
    let k = 0
    while k < 8
      let tfrom = tin + expect[k] - per/4
      let tcross = -1
      if k = 0
        meas tran tcross when d1=0 rise=1 from=$&tfrom
      end
      if k = 1
        meas tran tcross when d2=0 rise=1 from=$&tfrom
      end
      if k = 2
        meas tran tcross when d3=0 rise=1 from=$&tfrom
      end
      if k = 3
        meas tran tcross when d4=0 rise=1 from=$&tfrom
      end
      if k = 4
        meas tran tcross when d1=0 fall=1 from=$&tfrom
      end
      if k = 5
        meas tran tcross when d2=0 fall=1 from=$&tfrom
      end
      if k = 6
        meas tran tcross when d3=0 fall=1 from=$&tfrom
      end
      if k = 7
        meas tran tcross when d4=0 fall=1 from=$&tfrom
      end
      if tcross > tfrom
        let place[k] = tcross - tin
        let found = found + 1
      end
      let k = k + 1
    end

    * The line input's high time three periods earlier shows whether the corrector has settled.
    let tfrom = tin - 3*per - per/4
    let tine = -1
    let tinfe = -1
    meas tran tine when ind=0 rise=1 from=$&tfrom
    if tine > tfrom
      meas tran tinfe when ind=0 fall=1 from=$&tine
    end
    if tinfe > tine
      let drift = (tinf - tin - tinfe + tine)*1e12
    else
      let found = 0
    end

    let vlock = v(vctl)[length(v(vctl)) - 1]
  end
  destroy
  if (found < 8) | (tinf < tin)
    let ok = 0
  end
end

* x AT THE SETTING
if ok
  let k = 1
  let xlock = xsweep[0]
  while k < nsweep
    if (vsweep[k - 1] <= vlock) & (vsweep[k] > vlock)
      let xlock = xsweep[k - 1] + (vlock - vsweep[k - 1])*(xsweep[k] - xsweep[k - 1])/vstep
    end
    let k = k + 1
  end
end

* FIGURES
if ok
  let error = (place - expect)*1e12
  let worst = vecmax(abs(error))

  * The receiver's share: the line input's high time against T/2. Taking it out of the
  * complement phases leaves the line's own spacing error.
  let high = (tinf - tin - half)*1e12
  let own = error
  let k = 4
  while k < 8
    let own[k] = error[k] - high
    let k = k + 1
  end
  let own_worst = vecmax(abs(own))

  * A stage's high time: its complement phase less its true phase.
  let k = 0
  while k < 4
    let hightime[k] = (place[k + 4] - place[k] - half)*1e12
    let k = k + 1
  end
  let delay = place[3]
  let residual = (delay - half)*1e12
  let dline = delay*1e12
  echo band = $&band
  echo vctl_v = $&vlock
  echo x_lock = $&xlock
  echo x_search = $&xth
  echo search_runs = $&runs
  echo search_residual_ps = $&residual
  echo input_high_drift_ps = $&drift
  echo line_delay_ps = $&dline
  echo max_error_ps = $&worst
  echo input_high_error_ps = $&high
  echo line_max_error_ps = $&own_worst
  let e = error[0]
  echo error_ph1_ps = $&e
  let e = error[1]
  echo error_ph2_ps = $&e
  let e = error[2]
  echo error_ph3_ps = $&e
  let e = error[3]
  echo error_ph4_ps = $&e
  let e = error[4]
  echo error_ph1_n_ps = $&e
  let e = error[5]
  echo error_ph2_n_ps = $&e
  let e = error[6]
  echo error_ph3_n_ps = $&e
  let e = error[7]
  echo error_ph4_n_ps = $&e
  let e = hightime[0]
  echo stage1_high_error_ps = $&e
  let e = hightime[1]
  echo stage2_high_error_ps = $&e
  let e = hightime[2]
  echo stage3_high_error_ps = $&e
  let e = hightime[3]
  echo stage4_high_error_ps = $&e
else
  echo spacing bench: no setting found, band $&band, run $&runs
end
.endc
.end
