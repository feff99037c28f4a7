charge pump testbench: UP and DN currents over the vctl window, zero-charge offset and net-charge transients

.param upl=0 dnl=0 enl=1 c0l=0 c1l=0 c2l=0 bstl=0 vic=0.4
.param period=1.875n width=0.46n wup={width} wdn={width}

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0
vsupb vddb 0 {vdd}

* BIAS
* dll_bias makes vcp and the window ends, on its own supply so that the pump power reads alone.
xbias vddb vctl ifast islow vmid vtail vcp vlo vhi vddb vss dll_bias
xladder vhi vlo vss rppd w=0.5u l=47u b=0
clh vhi vss 0.2p
cll vlo vss 0.2p
cif ifast vss 0.2p
cis islow vss 0.2p
cvt vtail vss 0.4p
cvcp vcp vss 50f

* CONTROL INPUTS
ven ens 0 {enl*vdd}
ren ens en 1k
vc0 c0s 0 {c0l*vdd}
rc0 c0s icp0 1k
vc1 c1s 0 {c1l*vdd}
rc1 c1s icp1 1k
vc2 c2s 0 {c2l*vdd}
rc2 c2s icp2 1k
vbst bsts 0 {bstl*vdd}
rbst bsts boost 1k

* UP AND DN
* Inverted pulses with 40 ps edges into kit inverters, as from the PFD, both from the same instant
vup ups 0 pulse({(1-upl)*vdd} 0 1n 40p 40p {wup-40p} {period})
rup ups upb 100
xiup up upb vdd vss sg13g2_inv_2
cup up vss 5f
vdn dns 0 pulse({(1-dnl)*vdd} 0 1n 40p 40p {wdn-40p} {period})
rdn dns dnb 100
xidn dn dnb vdd vss sg13g2_inv_2
cdn dn vss 5f

xdut up dn en icp0 icp1 icp2 boost vcp vctl vdd vss dll_cp

* VCTL LOAD AND FORCING SOURCE
* DAC follower and comparator inputs with the vctl wire, estimated
cvctl vctl vss 60f
vforce vfs 0 0.4 ac 1
rforce vfs vctl 1
.ic v(vctl)={vic}

.control
set num_threads=1
let ok = 1
let mismatch = 0
let mismatchwide = 0
let boostratio = 2
let enleak = 0
let sweep = 0.2 + 0.02*vector(28)
let iu = vector(28)
let id = vector(28)
let iupmid = vector(16)
let iupwin = vector(48)
let idnwin = vector(48)
let vwin = vector(3)

* WINDOW FROM THE BIAS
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
let inwin = (sweep ge vwin[0] - 0.0101) * (sweep le vwin[2] + 0.0101)
let iwin = floor((vwin - 0.2)/0.02 + 0.5)
let ihi = ceil((vwin[2] - 0.2)/0.02 - 1e-6)
let mismatchhi = 0

* DC SWEEPS, EVERY CODE AND BOOST
foreach bst 0 1
  foreach code 0 1 2 3 4 5 6 7
    let b0 = $code - 2*floor($code/2)
    let b1 = floor($code/2) - 2*floor($code/4)
    let b2 = floor($code/4)
    alterparam c0l = $&b0
    alterparam c1l = $&b1
    alterparam c2l = $&b2
    alterparam bstl = $bst
    alterparam upl = 1
    alterparam dnl = 0
    reset
    dc vforce 0.2 0.74 0.02
    let iraw = i(vforce)
    set upplot = $curplot
    alterparam upl = 0
    alterparam dnl = 1
    reset
    dc vforce 0.2 0.74 0.02
    let iraw = -i(vforce)
    set dnplot = $curplot
    setplot const
    let iu = {$upplot}.iraw
    let id = {$dnplot}.iraw
    destroy $upplot $dnplot
    if length(iu) <> 28 or length(id) <> 28
      let ok = 0
    end
    let k = $code + 8*$bst
    let iupmid[$&k] = iu[iwin[1]]
    foreach j 0 1 2
      let k3 = 3*k + $j
      let iupwin[$&k3] = iu[iwin[$j]]
      let idnwin[$&k3] = id[iwin[$j]]
    end
    let mm = 200*abs(iu - id)/(iu + id)
    if vecmax(mm*inwin) > mismatch
      let mismatch = vecmax(mm*inwin)
    end
    if vecmax(mm) > mismatchwide
      let mismatchwide = vecmax(mm)
    end
    if mm[ihi] > mismatchhi
      let mismatchhi = mm[ihi]
    end
  end
end

let boostdev = 0
foreach code 0 1 2 3 4 5 6 7
  let ratio = iupmid[$code + 8]/iupmid[$code]
  if abs(ratio - 2) > boostdev
    let boostdev = abs(ratio - 2)
    let boostratio = ratio
  end
end

* EN LOW, UP OR DN HELD
alterparam c0l = 1
alterparam c1l = 1
alterparam c2l = 1
alterparam bstl = 1
alterparam enl = 0
foreach side 0 1
  alterparam upl = $side
  alterparam dnl = 1 - $side
  reset
  dc vforce 0.2 0.75 0.05
  let iraw = vecmax(abs(i(vforce)))
  set dcplot = $curplot
  setplot const
  let iraw = {$dcplot}.iraw
  destroy $dcplot
  if iraw > enleak
    let enleak = iraw
  end
end

* IDLE SUPPLY POWER
alterparam enl = 1
alterparam upl = 0
alterparam dnl = 0
alterparam bstl = 0
foreach code 0 7
  let b = floor($code/4)
  alterparam c0l = $&b
  alterparam c1l = $&b
  alterparam c2l = $&b
  reset
  alter vforce dc = 0.4
  op
  let praw = -i(vsup)*v(vdd)
  set opplot = $curplot
  setplot const
  let pidle$code = {$opplot}.praw
  destroy $opplot
end

* ZERO-CHARGE OFFSET
* UP and DN pulse together with equal widths while vctl is held by the forcing source, at codes
* 0 and 7 and at vlo, vmid and vhi. The charge into vctl over cycles 3 and 4 gives the UP minus DN
* width that moves no charge, -Q/Iup, because a wider UP adds Iup per unit width.
let offset = 0
let offsetmax = 0
let qzero = vector(6)
let offsets = vector(6)
foreach run 0 1 2 3 4 5
  let code = 7*floor($run/3)
  let jw = $run - 3*floor($run/3)
  let wu = 0.46e-9
  let b = floor(code/4)
  alterparam c0l = $&b
  alterparam c1l = $&b
  alterparam c2l = $&b
  alterparam wup = $&wu
  alterparam wdn = 0.46e-9
  let vstart = vwin[jw]
  alterparam vic = $&vstart
  reset
  alter rforce = 1
  alter vforce dc = $&vstart
  tran 5p 8.6n
  meas tran qraw integ i(vforce) from=4.825n to=8.575n
  set tranplot = $curplot
  setplot const
  let q = 1e9
  let q = {$tranplot}.qraw/2
  destroy $tranplot
  if q = 1e9
    let ok = 0
  else
    let iup = iupwin[3*code + jw]
    let qzero[$run] = q
    let offsets[$run] = -q/iup
    if abs(offsets[$run]) > offsetmax
      let offsetmax = abs(offsets[$run])
      let offset = offsets[$run]
    end
  end
end

* NET-CHARGE TRANSIENT
* As in the loop during acquisition: UP 520 ps and DN 377 ps wide, rising together, at code 0 with
* vctl floating on the pump's own capacitor. Runs 0 to 2 take vlo, vmid and vhi with UP wider,
* and runs 3 to 5 repeat them with the widths swapped. The gain is the worst of the six.
* The vctl capacitance comes from an AC run at the start voltage, so the gain compares charge
* with charge and the cap_cmim corner drops out. Samples fall 100 ps before the edges of cycles
* 3, 10 and 11, and ripple is the excursion within cycle 10 beyond its net step.
alterparam c0l = 0
alterparam c1l = 0
alterparam c2l = 0
alterparam bstl = 0
alterparam upl = 0
alterparam dnl = 0
let gain = 1
let gains = vector(6)
let ripple = 0
let cvctl = 0
foreach run 0 1 2 3 4 5
  let jw = $run
  let wu = 0.52e-9
  let wd = 0.377e-9
  if $run > 2
    let jw = $run - 3
    let wu = 0.377e-9
    let wd = 0.52e-9
  end
  let vstart = vwin[jw]
  alterparam vic = $&vstart
  alterparam wup = $&wu
  alterparam wdn = $&wd
  reset
  alter rforce = 1
  alter vforce dc = $&vstart
  ac lin 1 100meg 100meg
  let craw = -imag(i(vforce))/(2*pi*100e6)
  set acplot = $curplot
  setplot const
  let cnow = 0
  let cnow = {$acplot}.craw
  destroy $acplot
  if cnow = 0
    let ok = 0
  end
  if cnow > cvctl
    let cvctl = cnow
  end

  * The two runs that move outward (UP wider at vhi, DN wider at vlo) start inside the window
  * by their expected travel, so that their measured cycles end at the window point instead
  * of 50 mV beyond it.
  let vrun = vstart
  let dvcycle = (iupwin[jw]*wu - idnwin[jw]*wd)/cnow
  if $run = 2
    let vrun = vstart - 10.5*dvcycle
  end
  if $run = 3
    let vrun = vstart - 10.5*dvcycle
  end
  alterparam vic = $&vrun
  reset
  alter rforce = 1e12
  tran 5p 19.8n
  let half = v(vdd)[0]/2
  meas tran wupm trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
  meas tran wdnm trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
  meas tran v3 find v(vctl) at=4.65n
  meas tran v10 find v(vctl) at=17.775n
  meas tran v11 find v(vctl) at=19.65n
  meas tran vmax max v(vctl) from=17.775n to=19.65n
  meas tran vmin min v(vctl) from=17.775n to=19.65n
  let qraw = iupwin[3*0 + jw]*wupm - idnwin[3*0 + jw]*wdnm
  let graw = cnow*(v11 - v3)/(8*qraw)
  let rraw = 1000*(vmax - vmin - abs(v11 - v10))
  set tranplot = $curplot
  setplot const
  let g = 1e9
  let r = 1e9
  let g = {$tranplot}.graw
  let r = {$tranplot}.rraw
  destroy $tranplot
  if g = 1e9 or r = 1e9
    let ok = 0
  else
    let gains[$run] = g
    if abs(g - 1) > abs(gain - 1)
      let gain = g
    end
    if r > ripple
      let ripple = r
    end
  end
end

* FIGURES
if ok = 1
  let x = mismatch
  echo "mismatch_pct = $&x"
  let x = mismatchwide
  echo "mismatch_wide_pct = $&x"
  let x = mismatchhi
  echo "mismatch_at_vhi_pct = $&x"
  let x = 1e6*iupmid[0]
  echo "iup_ua_code0 = $&x"
  let x = 1e6*iupmid[7]
  echo "iup_ua_code7 = $&x"
  let x = boostratio
  echo "boost_ratio = $&x"
  let x = 1e12*offset
  echo "offset_ps = $&x"
  let x = 1e12*offsets[0]
  echo "offset_ps_vlo_k0 = $&x"
  let x = 1e15*qzero[0]
  echo "zero_charge_fc_vlo_k0 = $&x"
  let x = 1e12*offsets[1]
  echo "offset_ps_vmid_k0 = $&x"
  let x = 1e15*qzero[1]
  echo "zero_charge_fc_vmid_k0 = $&x"
  let x = 1e12*offsets[2]
  echo "offset_ps_vhi_k0 = $&x"
  let x = 1e15*qzero[2]
  echo "zero_charge_fc_vhi_k0 = $&x"
  let x = 1e12*offsets[3]
  echo "offset_ps_vlo_k7 = $&x"
  let x = 1e15*qzero[3]
  echo "zero_charge_fc_vlo_k7 = $&x"
  let x = 1e12*offsets[4]
  echo "offset_ps_vmid_k7 = $&x"
  let x = 1e15*qzero[4]
  echo "zero_charge_fc_vmid_k7 = $&x"
  let x = 1e12*offsets[5]
  echo "offset_ps_vhi_k7 = $&x"
  let x = 1e15*qzero[5]
  echo "zero_charge_fc_vhi_k7 = $&x"
  let x = gain
  echo "charge_gain = $&x"
  let x = gains[0]
  echo "charge_gain_vlo_up = $&x"
  let x = gains[1]
  echo "charge_gain_vmid_up = $&x"
  let x = gains[2]
  echo "charge_gain_vhi_up = $&x"
  let x = gains[3]
  echo "charge_gain_vlo_dn = $&x"
  let x = gains[4]
  echo "charge_gain_vmid_dn = $&x"
  let x = gains[5]
  echo "charge_gain_vhi_dn = $&x"
  let x = ripple
  echo "ripple_mv = $&x"
  let x = 1e12*cvctl
  echo "vctl_cap_pf = $&x"
  let x = 1e9*enleak
  echo "en_low_leak_na = $&x"
  let x = 1e6*pidle0
  echo "idle_power_uw_code0 = $&x"
  let x = 1e6*pidle7
  echo "idle_power_uw_code7 = $&x"
  let x = vwin[0]
  echo "vlo_v = $&x"
  let x = vwin[1]
  echo "vmid_v = $&x"
  let x = vwin[2]
  echo "vhi_v = $&x"
  foreach k 0 7 15
    let x = 1e6*iupwin[3*$k]
    echo "cp.iup_ua_vlo_k$k = $&x"
    let x = 1e6*idnwin[3*$k]
    echo "cp.idn_ua_vlo_k$k = $&x"
    let x = 1e6*iupwin[3*$k+1]
    echo "cp.iup_ua_vmid_k$k = $&x"
    let x = 1e6*idnwin[3*$k+1]
    echo "cp.idn_ua_vmid_k$k = $&x"
    let x = 1e6*iupwin[3*$k+2]
    echo "cp.iup_ua_vhi_k$k = $&x"
    let x = 1e6*idnwin[3*$k+2]
    echo "cp.idn_ua_vhi_k$k = $&x"
  end
  foreach k 1 2 3 4 5 6 8 9 10 11 12 13 14
    let x = 1e6*iupmid[$k]
    echo "cp.iup_ua_vmid_k$k = $&x"
  end
else
  echo "cp.failed: a sweep or measurement is missing"
end
.endc
.end
