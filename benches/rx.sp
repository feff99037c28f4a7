Clock receiver at 400, 533 and 600 MHz: line input duty, wake and levels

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
* The corrector senses the line input after the reference stage, as in dll_top.
Xdut ck_p ck_n en vtail line_p line_n out_p out_n ref vddut 0 dll_rx
XCw_out_p out_p 0 cap_cmim w=2u l=2u
XCw_out_n out_n 0 cap_cmim w=2u l=2u
Xstage0 out_p out_n ifast islow vtail 0 0 0 line_p line_n vdd 0 dll_stage

* LINE INPUT LOADS
* First line stage, the PFD's and the guard's converters, the dummy gates and the wire,
* as dll_top puts them on line_p and line_n.
Xstage1 line_p line_n ifast islow vtail 0 0 0 ph1_p ph1_n vdd 0 dll_stage
Cph1p ph1_p 0 20f
Cph1n ph1_n 0 20f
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

* REFERENCE LOADS
XCw_ref ref 0 cap_cmim w=2u l=2u
Xdiv ref en clk_ctrl vdd 0 dll_div4
Cclk clk_ctrl 0 24f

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

* DUTY AND WAKE AT THE LINE INPUT
* Nine runs, 47, 50 and 53% input duty at 400, 533 and 600 MHz, each from standby with the
* clock running and en rising at ten. A cycle's duty is its high time at the differential
* crossing of line_p and line_n over its period, and the settled duty is the mean of the last
* five cycles. The line input is awake from the end of the last cycle more than 0.5% from it.
* The wake figure is the worst of the 533 MHz runs, the others are printed only.
let ten = 2n
let tail = 5
foreach period 2.5n 1.876173n 1.666667n
  alterparam per = $period
  foreach input 0.47 0.5 0.53
    alterparam run_duty = $input
    reset
    let per_now = $period
    * The corrector is slowest at 400 MHz, where its loop gain is lowest.
    let settle = 30n
    if per_now > 2n
      let settle = 36n
    end
    if per_now < 1.7n
      let settle = 28n
    end
    let tstop = ten + settle + (tail + 1)*per_now
    * A 30 ps step cap moved the settled duty by at most 0.02% against 20 ps and saves about a
    * fifth of the time.
    tran 5p $&tstop 0 30p
    let vline = v(line_p) - v(line_n)
    let vck = v(ck_p) - v(ck_n)
    let tstart = ten + 50p
    let rate = 1e-6/per_now

    let ckr = -1
    let ckf = -1
    let ckn = -1
    let ckfrom = tstop - 3*per_now
    meas tran ckr WHEN vck=0 RISE=1 TD=$&ckfrom
    meas tran ckf WHEN vck=0 FALL=1 TD=$&ckr
    meas tran ckn WHEN vck=0 RISE=1 TD=$&ckf
    let d = 100*(ckf - ckr)/(ckn - ckr)

    let duty_of = vector(100)
    let end_of = vector(100)
    let tr = -1
    meas tran tr WHEN vline=0 RISE=1 TD=$&tstart
    let k = 0
    let tries = 0
    while k < 100 & tries < 200
      let tries = tries + 1
      if tr < 0 | tr + 1.3*per_now > tstop
        break
      end
      let tf = -1
      let tn = -1
      let tdf = tr + 10p
      meas tran tf WHEN vline=0 FALL=1 TD=$&tdf
      if tf > 0
        let tdn = tf + 10p
        meas tran tn WHEN vline=0 RISE=1 TD=$&tdn
      end
      if tn < 0
        break
      end

      * While line_p and line_n still sit together after en, a measure can return a crossing
      * ahead of its start time. Such a cycle is dropped and the count goes on from the next
      * rising crossing.
      if tf < tdf | tn < tdn
        let tdr = tr + 0.25*per_now
        let tr = -1
        meas tran tr WHEN vline=0 RISE=1 TD=$&tdr
      else
        let duty_of[k] = 100*(tf - tr)/(tn - tr)
        let end_of[k] = tn
        let tr = tn
        let k = k + 1
      end
    end

    if k > tail + 4
      let final = mean(duty_of[k-tail,k-1])
      let error = abs(final - 50)
      let last_bad = -1
      let j = 0
      while j < k
        if abs(duty_of[j] - final) > 0.5
          let last_bad = end_of[j]
        end
        let j = j + 1
      end
      let wake_ns = 0
      if last_bad > 0
        let wake_ns = (last_bad - ten)*1e9
      end
      echo "rx at $&rate MHz, input duty $&d %: line input duty $&final %, within 0.5 % of it after $&wake_ns ns"
      if last_bad > end_of[k-tail-1]
        echo "rx at $&rate MHz, input duty $&d %: duty not settled within the run"
        set complete = 0
      end
      if error > $worst
        set worst = $&error
      end
      if wake_ns > $wake & per_now > 1.8n & per_now < 1.9n
        set wake = $&wake_ns
      end
    else
      echo "rx at $&rate MHz, input duty $&d %: line input stopped after $&k cycles"
      set complete = 0
    end

    * RECEIVER LEVELS, DELAY, REFERENCE AND POWER, 533 MHz AND 50%
    if per_now > 1.8n & per_now < 1.9n & $input = 0.5
      set out_duty = $&final
      let vout = v(out_p) - v(out_n)
      let half = 0.5*v(vddut)[0]
      let tfrom = tstop - 4*per_now
      let tckr = -1
      let tckf = -1
      let toutr = -1
      let toutf = -1
      let trefr = -1
      let treff = -1
      let trefn = -1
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
      meas tran iavg AVG i(Vdut) FROM=$&tfrom TO=$&tstop
      meas tran peak MAX v(out_p) FROM=$&tfrom TO=$&tstop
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
