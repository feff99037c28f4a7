Clock receiver at 533 MHz: duty correction, wake and levels

.param per=1.876n
.param duty=0.5
.param run_duty={duty}
.param tedge=60p
.param vcmin=0.6
.param vswing=0.4
.param ten=2n

* SUPPLIES AND BIAS
* The bias stays on, so the wake figure is the receiver's own (coupling and corrector).
Vdd vdd 0 {vdd}
Vdut vddut 0 {vdd}
Vbias_en bias_en 0 {vdd}
Ven sen 0 PWL(0 0 {ten} 0 {ten+50p} {vdd})
Ren sen en 1k
Cen en 0 5f
Rctl vmid vctl 1k
Xbias bias_en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias

* CLOCK SOURCE
* High for run_duty of the period. Both sides start at the common mode, so the coupling
* capacitors begin charged to it, as a running clock would leave them.
.param t0=0.5n
.param hp={run_duty*per}
Vp ckp_src 0 PWL(0 {vcmin} {t0} {vcmin} {t0+tedge/2} {vcmin+vswing/2} {t0+hp-tedge/2} {vcmin+vswing/2}
+ {t0+hp+tedge/2} {vcmin-vswing/2} {t0+per-tedge/2} {vcmin-vswing/2} {t0+per+tedge/2} {vcmin+vswing/2}) r={t0+tedge/2}
Vn ckn_src 0 PWL(0 {vcmin} {t0} {vcmin} {t0+tedge/2} {vcmin-vswing/2} {t0+hp-tedge/2} {vcmin-vswing/2}
+ {t0+hp+tedge/2} {vcmin+vswing/2} {t0+per-tedge/2} {vcmin+vswing/2} {t0+per+tedge/2} {vcmin-vswing/2}) r={t0+tedge/2}
Rsp ckp_src ck_p 50
Rsn ckn_src ck_n 50
Cpp ck_p 0 50f
Cpn ck_n 0 50f

* DEVICE UNDER TEST
Xdut ck_p ck_n en vtail out_p out_n ref vddut 0 dll_rx

* LINE INPUT LOAD
* First stage, the PFD's reference converter and the route to both.
Cwp out_p 0 9f
Cwn out_n 0 9f
Xstage out_p out_n ifast islow vtail 0 0 0 so_p so_n vdd 0 dll_stage
Csp so_p 0 20f
Csn so_n 0 20f
Xconv out_n out_p vtail refn vdd 0 dll_c2c
XP1 p1q p1qn refn p1qn vdd vdd 0 sg13g2_dfrbp_1
XP2 p2q p2qn refn p2qn vdd vdd 0 sg13g2_dfrbp_1

* REFERENCE LOADS
Cwr ref 0 14f
XG1 g1q g1qn ref g1qn vdd vdd 0 sg13g2_dfrbp_1
XG2 g2q g2qn ref g2qn vdd vdd 0 sg13g2_dfrbp_1
XG3 g3q g3qn ref g3qn vdd vdd 0 sg13g2_dfrbp_1
Xdiv ref en clk_ctrl vdd 0 dll_div4
Ccc clk_ctrl 0 20f

.control
set num_threads=1
set complete = 1
set out_duty = -1
set ref_duty = -1
set wake = 0
set worst = 0
set swing = -1
set delay = -1
set power = -1
set overshoot = -1

* WAKE AT THE DECK'S DUTY AND AT BOTH ENDS OF THE RANGE
* Each run starts in standby with the clock running and en rising at ten. A cycle's duty is
* its high time at the differential crossing over its period. The receiver is awake from
* the end of the last cycle more than 0.5% from the settled duty, the mean of the last eight.
let cycles = 64
foreach run 0 1 2
  if $run = 1
    alterparam run_duty = 0.47
  end
  if $run = 2
    alterparam run_duty = 0.53
  end
  reset
  tran 5p 125n 0 20p
  let vout = v(out_p) - v(out_n)
  let vck = v(ck_p) - v(ck_n)
  let half = 0.5*v(vddut)[0]
  let tstart = 2n + 50p

  let ckr = -1
  let ckf = -1
  let ckn = -1
  meas tran ckr WHEN vck=0 RISE=1 TD=100n
  meas tran ckf WHEN vck=0 FALL=1 TD=$&ckr
  meas tran ckn WHEN vck=0 RISE=1 TD=$&ckf
  let d = 100*(ckf - ckr)/(ckn - ckr)

  let duty_of = vector(cycles)
  let end_of = vector(cycles)
  let tr = -1
  meas tran tr WHEN vout=0 RISE=1 TD=$&tstart
  let k = 0
  while k < cycles
    let tf = -1
    let tn = -1
    if tr > 0
      meas tran tf WHEN vout=0 FALL=1 TD=$&tr
    end
    if tf > 0
      meas tran tn WHEN vout=0 RISE=1 TD=$&tf
    end
    if tn < 0
      break
    end
    let duty_of[k] = 100*(tf - tr)/(tn - tr)
    let end_of[k] = tn
    let tr = tn
    let k = k + 1
  end

  if k = cycles
    let final = mean(duty_of[cycles-8,cycles-1])
    let error = abs(final - 50)
    let last_bad = -1
    let j = 0
    while j < cycles
      if abs(duty_of[j] - final) > 0.5
        let last_bad = end_of[j]
      end
      let j = j + 1
    end
    let wake_ns = 0
    if last_bad > 0
      let wake_ns = (last_bad - 2n)*1e9
    end
    echo "rx at input duty $&d %: settled output duty $&final %, within 0.5 % of it after $&wake_ns ns"
    if last_bad > end_of[cycles-9]
      echo "rx at input duty $&d %: duty not settled within the run"
      set complete = 0
    end
    if error > $worst
      set worst = $&error
    end
    if wake_ns > $wake
      set wake = $&wake_ns
    end
    if $run = 0
      set out_duty = $&final

      * LEVELS, DELAY, REFERENCE AND POWER ON THE LAST CYCLES
      let tfrom = 125n - 4*1.876n
      let tckr = -1
      let tckf = -1
      let toutr = -1
      let toutf = -1
      let trefr = -1
      let treff = -1
      let trefn = -1
      let mid_hi = -1
      let mid_lo = -1
      let hi = -1
      let lo = -1
      let iavg = 0
      let peak = -1
      meas tran tckr WHEN vck=0 RISE=1 TD=$&tfrom
      meas tran tckf WHEN vck=0 FALL=1 TD=$&tckr
      meas tran toutr WHEN vout=0 RISE=1 TD=$&tckr
      meas tran toutf WHEN vout=0 FALL=1 TD=$&tckf
      meas tran trefr WHEN v(ref)=$&half RISE=1 TD=$&tckr
      meas tran treff WHEN v(ref)=$&half FALL=1 TD=$&trefr
      meas tran trefn WHEN v(ref)=$&half RISE=1 TD=$&treff
      let mid_hi = toutr + 0.47n
      let mid_lo = toutf + 0.47n
      meas tran hi FIND v(out_p) AT=$&mid_hi
      meas tran lo FIND v(out_p) AT=$&mid_lo
      meas tran iavg AVG i(Vdut) FROM=$&tfrom TO=125n
      meas tran peak MAX v(out_p) FROM=$&tfrom TO=125n
      if tckr > 0 & tckf > 0 & toutr > 0 & toutf > 0 & trefr > 0 & treff > 0 & trefn > 0 & hi > 0 & lo > 0 & iavg < 0
        let value = (hi - lo)*1e3
        set swing = $&value
        let value = 0.5*(toutr - tckr + toutf - tckf)*1e12
        set delay = $&value
        let value = 100*(treff - trefr)/(trefn - trefr)
        set ref_duty = $&value
        let value = -iavg*v(vddut)[0]*1e3
        set power = $&value
        let value = (peak - v(vddut)[0])*1e3
        set overshoot = $&value
      else
        set complete = 0
      end
    end
  else
    echo "rx at input duty $&d %: output stopped after $&k cycles"
    set complete = 0
  end
end

* FIGURES
if $complete = 1
  echo out_duty_pct = $out_duty
  echo duty_error_pct = $worst
  echo wake_ns = $wake
  echo ref_duty_pct = $ref_duty
  echo swing_mv = $swing
  echo delay_ps = $delay
  echo power_mw = $power
  echo overshoot_mv = $overshoot
else
  echo rx bench: measurement missing
end

* STANDBY
* en is low at time zero, so the operating point is the standby state.
op
let isb = -i(Vdut)*1e6
echo standby_ua = $&isb
.endc
.end
