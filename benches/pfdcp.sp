PFD and charge pump testbench: overlap, zero-charge offset and release pairing

.param per=1.876n err=0 ten=0.3n t0=0.3n vic=0.4 rvc=1
.param chi={vdd} clo={vdd-0.4}
.param c0l=1 c1l=1 c2l=1

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vgnd vss 0 0
xbias vdd vctl ifast islow vmid vtail vcp vlo vhi vdd vss dll_bias
xladder vhi vlo vss rppd w=0.5u l=47u b=0
clh vhi vss 0.2p
cll vlo vss 0.2p
cif ifast vss 0.2p
cis islow vss 0.2p
cvt vtail vss 0.4p

* REFERENCE THROUGH THE RECEIVER CONVERTER
vrp srp 0 pulse({clo} {chi} {t0} 40p 40p {per/2-40p} {per})
vrn srn 0 pulse({chi} {clo} {t0} 40p 40p {per/2-40p} {per})
rrp srp refc_p 1.6k
rrn srn refc_n 1.6k
crp refc_p vss 5f
crn refc_n vss 5f
xrx refc_p refc_n vtail ref_n vdd vss dll_c2c
cref ref_n vss 2f

* PH4 AT THE CML LEVEL, ERR LATER THAN THE REFERENCE
vpp spp 0 pulse({clo} {chi} {t0+err} 40p 40p {per/2-40p} {per})
vpn spn 0 pulse({chi} {clo} {t0+err} 40p 40p {per/2-40p} {per})
rpp spp ph4_p 1.6k
rpn spn ph4_n 1.6k
cpp ph4_p vss 5f
cpn ph4_n vss 5f

* ENABLE AND PUMP CODE
ven sen 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
ren sen en 1k
cen en vss 5f
vcen scen 0 {vdd}
rcen scen cpen 1k
vc0 c0s 0 {c0l*vdd}
rc0 c0s icp0 1k
vc1 c1s 0 {c1l*vdd}
rc1 c1s icp1 1k
vc2 c2s 0 {c2l*vdd}
rc2 c2s icp2 1k
rbst boost vss 1k

xpfd ref_n ph4_p ph4_n en vtail up dn vdd vss dll_pfd
cup up vss 5f
cdn dn vss 5f
xcp up dn cpen icp0 icp1 icp2 boost vcp vctl vdd vss dll_cp

* VCTL LOAD AND FORCING SOURCE
* rvc is 1 ohm for the charge measurement and opened for the release runs
cvctl vctl vss 60f
vforce vfs 0 0.4
rforce vfs vctl {rvc}
.ic v(vctl)={vic}

.control
set num_threads=1
let ok = 1
let vwin = vector(3)
let offset = 0
let overlap = 0
let wrong = 0

op
let vlo = v(vlo)
let vmid = v(vmid)
let vhi = v(vhi)
set opplot = $curplot
setplot const
let vwin[0] = {$opplot}.vlo
let vwin[1] = {$opplot}.vmid
let vwin[2] = {$opplot}.vhi
destroy $opplot

* OVERLAP AND ZERO-CHARGE OFFSET
* vctl is held by the source, whose charge over cycles 4 to 9 gives the net pump charge per cycle.
* Two phase errors 20 ps apart give the slope and the zero crossing.
alterparam per=1.876n
alterparam ten=0.3n
foreach j 0 1 2
  let q = vector(2)
  foreach e 0 1
    let errv = -10e-12 + 20e-12*$e
    alterparam err = $&errv
    reset
    let vf = vwin[$j]
    alter vforce dc = $&vf
    tran 5p 17.5n
    let half = 0.5*v(vdd)[0]
    meas tran qnet integ i(vforce) from=7.804n to=17.184n
    meas tran ur when v(up)=$&half rise=5
    meas tran uf when v(up)=$&half fall=5
    meas tran dr when v(dn)=$&half rise=5
    meas tran df when v(dn)=$&half fall=5
    let ovr = (uf - ur) * 1e12
    if df - dr < uf - ur
      let ovr = (df - dr) * 1e12
    end
    let qraw = -qnet/5
    set tranplot = $curplot
    setplot const
    let qv = 1e9
    let ov = 1e9
    let qv = {$tranplot}.qraw
    let ov = {$tranplot}.ovr
    destroy $tranplot
    if qv = 1e9 or ov = 1e9
      let ok = 0
    else
      let q[$e] = qv
      if abs(ov) > overlap
        let overlap = abs(ov)
      end
    end
  end
  let slope = (q[1] - q[0])/20
  let zero = -10 - q[0]/slope
  echo "pfdcp charge per cycle at vctl index $j: $&q (C), zero at $&zero ps"
  if abs(zero) > abs(offset)
    let offset = zero
  end
end

* RELEASE SWEEP
* en rises at eight points over one reference period, ph4 150 ps early and late. The first ten
* cycles after release must move vctl towards the lock, down when ph4 is late.
alterparam rvc = 1e12
alterparam vic = 0.4
alterparam c0l = 0
alterparam c1l = 0
alterparam c2l = 0
foreach p 2.5n 1.876n 1.667n
  alterparam per = $p
  foreach f 0 1 2 3 4 5 6 7
    foreach e -150p 150p
      let period = $p
      let tenv = 0.3n + (2 + $f/8)*period
      let tstop = tenv + 11.5*period
      alterparam err = $e
      alterparam ten = $&tenv
      reset
      tran 20p $&tstop
      meas tran vstart find v(vctl) at=$&tenv
      meas tran vend find v(vctl) at=$&tstop
      let moveraw = (vend - vstart)*1000
      set tranplot = $curplot
      setplot const
      let move = 1e9
      let move = {$tranplot}.moveraw
      destroy $tranplot
      if move = 1e9
        let ok = 0
      else
        let lag = $e
        echo "pfdcp release period $p phase $f/8 error $e: vctl moved $&move mV"
        if lag*move > 0
          let wrong = wrong + 1
        end
      end
    end
  end
end

if ok = 1
  echo "pfdcp.offset_ps = $&offset"
  echo "pfdcp.overlap_ps = $&overlap"
  echo "pfdcp.release_wrong_sign = $&wrong"
else
  echo "pfdcp.failed: a measurement is missing"
end
.endc
.end
