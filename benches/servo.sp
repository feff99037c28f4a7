Duty servos of the line at 533 MHz: wake at fixed vctl, phases after the relock budget, range

.include analog/dll_line.sp

.param per=1.876173n
.param ten=2n
.param tedge=60p
.param iforce=60u
.param cycles=64

* SUPPLIES
Vdd vdd 0 {vdd}

* STANDBY, BIAS AND CONTROL VOLTAGE
* The setting run starts awake and closes the spacing bench's loop on vctl (line rising
* against ph4 falling while ph2 is low). The wake run holds vctl at the value it found and
* raises en at ten.
Vawake awake 0 {vdd}
Vwake wake 0 PWL(0 0 {ten} 0 {ten+50p} {vdd})
Ben sen 0 V = {min(v(awake) + v(wake), vdd)}
Ren sen en 1k
Cen en 0 5f
Vctl vctl_src 0 0.42
Rctl vctl_src vctl 1meg
Cctl vctl 0 20p
Vloop loop_on 0 0
Bline lref 0 V = {tanh((v(line_p) - v(line_n))/10m)}
Rline lref lsrc 1k
Tline lsrc 0 lhalf 0 z0=1k td={per/2}
Rhalf lhalf 0 1k
Bloop vctl 0 I = {1m*v(loop_on)*(time > 3n ? 1 : 0)*(1 + tanh((v(ph2_p) - v(ph2_n))/10m))*(2*v(lhalf) - tanh((v(ph4_p) - v(ph4_n))/10m))}
Xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias

* BAND
* Band 1, or band 0 when the setting run finds band 1 too slow.
Vb0 band0 0 {vdd}
Vb1 band1 0 0
Vb2 band2 0 0

* LINE INPUT
* A CML clock through 2 kohm drives the reference stage, so the line sees a stage's edges.
* Both sides start at their mean, so the operating point leaves every stage balanced.
.param t0=0.5n
Vinp srcp 0 PWL(0 {vdd-0.2} {t0} {vdd-0.2} {t0+tedge/2} {vdd} {t0+per/2-tedge/2} {vdd}
+ {t0+per/2+tedge/2} {vdd-0.4} {t0+per-tedge/2} {vdd-0.4} {t0+per+tedge/2} {vdd}) r={t0+tedge/2}
Vinn srcn 0 PWL(0 {vdd-0.2} {t0} {vdd-0.2} {t0+tedge/2} {vdd-0.4} {t0+per/2-tedge/2} {vdd-0.4}
+ {t0+per/2+tedge/2} {vdd} {t0+per-tedge/2} {vdd} {t0+per+tedge/2} {vdd-0.4}) r={t0+tedge/2}
Rsp srcp in_p 2k
Rsn srcn in_n 2k
Xstage0 in_p in_n ifast islow vtail band0 band1 band2 line_p line_n vdd 0 dll_stage
Xconvpfd line_n line_p vtail conv0 vdd 0 dll_c2c
Cconv0 conv0 0 5f
XCw_line_p line_p 0 cap_cmim w=1.5u l=1.5u
XCw_line_n line_n 0 cap_cmim w=1.5u l=1.5u

* LINE
Xline line_p line_n ifast islow vtail band0 band1 band2 ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n vdd 0 dll_line

* PHASE LOADS
Xconv1 ph1_p ph1_n vtail conv1 vdd 0 dll_c2c
Xconv2 ph2_p ph2_n vtail conv2 vdd 0 dll_c2c
Xconv3 ph3_p ph3_n vtail conv3 vdd 0 dll_c2c
Xconv4 ph4_p ph4_n vtail conv4 vdd 0 dll_c2c
Cconv1 conv1 0 5f
Cconv2 conv2 0 5f
Cconv3 conv3 0 5f
Cconv4 conv4 0 5f
* Gates of the interpolator's two input pairs on each phase.
XMI1P 0 ph1_p 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMI1N 0 ph1_n 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMI2P 0 ph2_p 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMI2N 0 ph2_n 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMI3P 0 ph3_p 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMI3N 0 ph3_n 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMI4P 0 ph4_p 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMI4N 0 ph4_n 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* FORCED OFFSET
* After the timed cycle a known current is drawn from line_p, which shortens stage 1's input
* high time by more than servo 1 can return, so its largest correction shows in stage 1's
* high time less its input's.
Iforce line_p 0 PWL(0 0 {ten+(cycles+2)*per} 0 {ten+(cycles+2)*per+1n} {iforce})

.control
set num_threads=1
* Every operating point here fails plain Newton and ends in gmin stepping, so go there at once.
option noopiter

let per = 1.876173e-9
let half = per/2
let ten = 2e-9
let cycles = 64
let tforce = ten + (cycles + 2)*per
let trange = tforce + 16*per
let tset = 1e-9 + 36*per
let ok = 1
let vstart = 0
let last = -1
let kk = 0
let vlock = 0
let band = 1
let vlow = 0
let tries = 0
let tfall = -1
let xlock = 0
let tin = -1
let tinf = -1
let tfrom = 0
let tcross = -1
let found = 0
let settle = -1
let final = 0
let e0 = 0
let e3 = 0
let d0 = 0
let d3 = 0
let range = 0
let high = vector(64)
let trise = vector(64)
let place = vector(8)
let expect = vector(8)
let error = vector(8)
let k = 0
while k < 8
  let expect[k] = (k + 1)*per/8
  let k = k + 1
end

* SETTING RUN
* From the middle of the window, awake from the operating point. Band 1 first, and band 0
* when band 1 would need a vctl below vlo.
op
let vstart = v(vmid)
let vlow = v(vlo)
destroy
let tries = 0
while tries < 2
  alter Vctl dc = $&vstart
  save v(line_p) v(line_n) v(ph2_p) v(ph2_n) v(ph4_p) v(ph4_n) v(vctl)
  alter Vloop dc = 1
  tran 20p $&tset
  let ind = v(line_p) - v(line_n)
  let d4 = v(ph4_p) - v(ph4_n)
  let tin = -1
  let tcross = -1
  let tfrom = tset - 2.5*per
  meas tran tin when ind=0 rise=1 from=$&tfrom
  if tin > tfrom
    let tfrom = tin + half - per/4
    meas tran tcross when d4=0 rise=1 from=$&tfrom
  end
  let vlock = v(vctl)[length(v(vctl)) - 1]
  destroy
  let tries = tries + 1
  if (vlock < vlow) & (tries < 2)
    alter Vb0 dc = 0
    let band = 0
  else
    let tries = 2
  end
end
if tcross < tin
  let ok = 0
end
let residual = (tcross - tin - half)*1e12

* WAKE RUN
if ok
  alter Vawake dc = 0
  alter Vloop dc = 0
  alter Vctl dc = $&vlock
  save v(line_p) v(line_n) v(ph1_p) v(ph1_n) v(ph2_p) v(ph2_n) v(ph3_p) v(ph3_n) v(ph4_p) v(ph4_n)
  save @n.xline.xservo1.xc1.nsg13_lv_nmos[ids] @n.xline.xservo1.xc2.nsg13_lv_nmos[ids]
  let tstop = trange + 1.5*per
  tran 20p $&tstop
  let ind = v(line_p) - v(line_n)
  let d1 = v(ph1_p) - v(ph1_n)
  let d2 = v(ph2_p) - v(ph2_n)
  let d3 = v(ph3_p) - v(ph3_n)
  let d4 = v(ph4_p) - v(ph4_n)
  let ic1 = (@n.xline.xservo1.xc1.nsg13_lv_nmos[ids] - @n.xline.xservo1.xc2.nsg13_lv_nmos[ids])/2

  * SETTLING
  * ph4's high time against T/2 in each cycle after en, the last taken as its final value.
  * The servos start at zero correction, because standby leaves every node at vdd.
  let k = 0
  let tfrom = ten
  while k < cycles
    let tcross = -1
    let tinf = -1
    meas tran tcross when d4=0 rise=1 from=$&tfrom
    if tcross > tfrom
      meas tran tinf when d4=0 fall=1 from=$&tcross
    end
    if tinf > tcross
      let high[k] = (tinf - tcross - half)*1e12
      let trise[k] = tcross
      let tfrom = tcross + per/2
    else
      let high[k] = 1e6
      let tfrom = tfrom + per
    end
    let k = k + 1
  end
  let final = high[cycles - 1]
  let k = cycles - 1
  let last = -1
  while k >= 0
    if (last < 0) & (abs(high[k] - final) > 1)
      let last = k
    end
    let k = k - 1
  end

  * PHASES AFTER THE RELOCK BUDGET
  let tfrom = ten + cycles*per
  let tin = -1
  let tinf = -1
  meas tran tin when ind=0 rise=1 from=$&tfrom
  if tin > tfrom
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

    * Stage 1's high time, less its input's, and servo 1's half differential current
    * before the force.
    let e0 = (place[4] - place[0] - (tinf - tin))*1e12
    let tto = tin + per
    let d0 = 1
    meas tran d0 avg ic1 from=$&tin to=$&tto
  end

  * RANGE
  * Servo 1 saturates against the forced input error, so the change of its correction
  * (stage 1's high time less its input's) scaled to its full current is its range.
  let tfrom = trange
  let tin = -1
  let tinf = -1
  let tcross = -1
  let tfall = -1
  let d3 = 1
  meas tran tin when ind=0 rise=1 from=$&tfrom
  if tin > tfrom
    meas tran tinf when ind=0 fall=1 from=$&tin
    meas tran tcross when d1=0 rise=1 from=$&tin
  end
  if tcross > tin
    meas tran tfall when d1=0 fall=1 from=$&tcross
    let tto = tcross + per
    meas tran d3 avg ic1 from=$&tcross to=$&tto
  end
  destroy
  if (found < 8) | (tinf < tin) | (tfall < tcross) | (d0 = 1) | (d3 = 1) | (last >= cycles - 1)
    let ok = 0
  else
    let e3 = (tfall - tcross - (tinf - tin))*1e12
    let range = abs((e3 - e0)*d3/(d3 - d0))
    let kk = last + 1
    let settle = (trise[kk] - ten)*1e9
  end
end

* FIGURES
if ok
  let error = (place - expect)*1e12
  let worst = vecmax(abs(error))
  echo vctl_v = $&vlock
  echo band = $&band
  echo setting_residual_ps = $&residual
  echo settle_ns = $&settle
  echo ph4_high_error_ps = $&final
  echo phase_error_ps = $&worst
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
  echo stage1_correction_ps = $&e0
  echo stage1_forced_correction_ps = $&e3
  let e = d3*1e6
  echo servo1_full_current_ua = $&e
  echo range_ps = $&range
else
  echo servo bench: no figures, setting residual $&residual ps
end
.endc
.end
