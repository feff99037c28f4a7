PFD reset width, gain sign and release pairing

.param per=1.876n
.param err=0
.param ten=0.2n
.param vhi={vdd}
.param vlo={vdd-0.4}
.param t0=0.3n

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd vtail 25u
XMB vtail vtail 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit diode sets vtail
Cbias vtail 0 1p

* LINE INPUT AT THE CML LEVEL
* line_n rises at t0, the falling edge of the line input that the PFD takes as its reference.
Vrp srp 0 PULSE({vlo} {vhi} {t0} 40p 40p {per/2-40p} {per})
Vrn srn 0 PULSE({vhi} {vlo} {t0} 40p 40p {per/2-40p} {per})
Rrp srp line_n 1.6k
Rrn srn line_p 1.6k
Crp line_n 0 5f
Crn line_p 0 5f

* PH4 AT THE CML LEVEL
Vpp spp 0 PULSE({vlo} {vhi} {t0+err} 40p 40p {per/2-40p} {per})
Vpn spn 0 PULSE({vhi} {vlo} {t0+err} 40p 40p {per/2-40p} {per})
Rpp spp ph4_p 1.6k
Rpn spn ph4_n 1.6k
Cpp ph4_p 0 5f
Cpn ph4_n 0 5f

* ENABLE
Ven sen 0 PULSE(0 {vdd} {ten} 50p 50p 1u 2u)
Ren sen en 1k
Cen en 0 5f

* DEVICE UNDER TEST
Xdut line_p line_n ph4_p ph4_n en vtail up dn vdd 0 dll_pfd

* PUMP SWITCH LOADS
Cup up 0 5f
Cdn dn 0 5f
Xlup upl up vdd 0 sg13g2_inv_1
Xldn dnl dn vdd 0 sg13g2_inv_1

.control
set num_threads=1
set complete = 1
set width = -1
set up_wins = 0
set dn_wins = 0
set early = 1
set late = 1

* ZERO ERROR: OVERLAP OF THE THIRD PULSES
alterparam per=1.876n
alterparam err=0
alterparam ten=0.2n
reset
tran 1p 10n
let half = 0.5*v(vdd)[0]
let ur = -1
let uf = -1
let dr = -1
let df = -1
meas tran ur WHEN v(up)=$&half RISE=3
meas tran uf WHEN v(up)=$&half FALL=3
meas tran dr WHEN v(dn)=$&half RISE=3
meas tran df WHEN v(dn)=$&half FALL=3
if ur > 0 & uf > 0 & dr > 0 & df > 0
  let start = ur
  if dr > ur
    let start = dr
  end
  let stop = uf
  if df < uf
    let stop = df
  end
  let overlap = (stop - start)*1e12
  set width = $&overlap
  let skew = (dr - ur)*1e12
  echo pfd zero-error dn minus up rise (ps): $&skew
else
  set complete = 0
end

* PH4 LAGGING AND LEADING BY 100 PS
foreach e 100p -100p
  alterparam err=$e
  reset
  tran 1p 10n
  let half = 0.5*v(vdd)[0]
  let ur = -1
  let uf = -1
  let dr = -1
  let df = -1
  meas tran ur WHEN v(up)=$&half RISE=3
  meas tran uf WHEN v(up)=$&half FALL=3
  meas tran dr WHEN v(dn)=$&half RISE=3
  meas tran df WHEN v(dn)=$&half FALL=3
  if ur > 0 & uf > 0 & dr > 0 & df > 0
    let excess = ((uf - ur) - (df - dr))*1e12
    echo pfd up minus dn width at $e (ps): $&excess
    let lag = $e
    if lag > 0 & excess < -50
      set dn_wins = 1
    end
    if lag < 0 & excess > 50
      set up_wins = 1
    end
  else
    set complete = 0
  end
end

* RELEASE: FIRST PULSE AFTER EN FOR PH4 150 PS EARLY AND LATE
foreach p 2.5n 1.876n 1.667n
  alterparam per=$p
  foreach f 0 0.25 0.5 0.75
    foreach e -150p 150p
      let period = $p
      let enable = 0.3n + (2 + $f)*period
      let stop = 0.3n + 6*period
      alterparam err=$e
      alterparam ten=$&enable
      reset
      tran 4p $&stop
      let half = 0.5*v(vdd)[0]
      let ur = -1
      let dr = -1
      meas tran ur WHEN v(up)=$&half RISE=1
      meas tran dr WHEN v(dn)=$&half RISE=1
      if ur > 0 & dr > 0
        let lead = (ur - dr)*1e12
        let lag = $e
        echo pfd release at period $p, en phase $f, error $e: up minus dn first rise (ps) $&lead
        if lag < 0 & lead > 0
          set early = 0
        end
        if lag > 0 & lead < 0
          set late = 0
        end
      else
        set complete = 0
      end
    end
  end
end

let gain = 0
if $up_wins = 1 & $dn_wins = 1
  let gain = 1
end
let overlap = $width
if $complete = 1 & overlap > 0
  echo reset_width_ps = $width
  echo gain_check = $&gain
  echo pair_early = $early
  echo pair_late = $late
else
  echo pfd bench: measurement missing
end
.endc
.end
