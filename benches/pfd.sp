PFD reset width, gain sign, release pairing and tracking at 600 MHz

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
* The first inverter and the always-on pass gate of each of the pump's switch drivers, and
* the wire to the pump.
XUAP ua up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XUAN ua up 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XUGN up vdd ug 0 sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u
XUGP up 0 ug vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.24u ps=3.24u
XUCP uc ug vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XUCN uc ug 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XDAP da dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDAN da dn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDGN dn vdd dg 0 sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u
XDGP dn 0 dg vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.24u ps=3.24u
XDCP dc dg vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XDCN dc dg 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
Cup up 0 10f
Cdn dn 0 10f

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

* TRACKING AT 600 MHZ: NET PULSE WIDTH OVER FOUR CYCLES FOR PH4 350 PS LATE AND EARLY
* Every cycle after the release must pair ph4 with its own ref_n edge, so the net width is
* close to the error with the error's sign; a missed edge gives a period's width of the
* wrong sign.
set track = 1
alterparam per=1.6667n
alterparam ten=1.1n
foreach e 350p -350p
  alterparam err=$e
  reset
  tran 2p 14n
  meas tran upw INTEG v(up) from=6.3n to=12.967n
  meas tran dnw INTEG v(dn) from=6.3n to=12.967n
  let net = (upw - dnw)/v(vdd)[0]/4*1e12
  echo pfd net up minus dn width at 600 MHz, error $e (ps): $&net
  let lag = $e
  let expect = -lag*1e12
  if net/expect < 0.5 | net/expect > 2
    set track = 0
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
  echo track_600 = $track
else
  echo pfd bench: measurement missing
end
.endc
.end
