PFD and charge pump testbench: overlap, zero-charge offset and release pairing

.param per=1.876n t0=0.3n vic=0.4
.param ea=-20p eb=0 ec=20p tab=1u tbc=1u
.param te0=0.3n tf0=1u te1=1.1u tf1=1.2u te2=1.3u tf2=1.4u te3=1.5u
.param chi={vdd} clo={vdd-0.4}
.param c0l=1 c1l=1 c2l=1 bstl=0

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

* LINE INPUT AT THE CML LEVEL
* line_n rises at t0, the falling edge of the line input that the PFD takes as its reference.
vrp srp 0 pulse({clo} {chi} {t0} 40p 40p {per/2-40p} {per})
vrn srn 0 pulse({chi} {clo} {t0} 40p 40p {per/2-40p} {per})
rrp srp line_n 1.6k
rrn srn line_p 1.6k
crp line_n vss 5f
crn line_p vss 5f

* PH4 AT THE CML LEVEL
* Three copies of ph4 at errors ea, eb and ec (positive is later than the reference). The selector
* moves from one to the next at tab and tbc, a quarter period after an edge, where all three are high.
vpa spa 0 pulse({clo} {chi} {t0+ea} 40p 40p {per/2-40p} {per})
vna sna 0 pulse({chi} {clo} {t0+ea} 40p 40p {per/2-40p} {per})
vpb spb 0 pulse({clo} {chi} {t0+eb} 40p 40p {per/2-40p} {per})
vnb snb 0 pulse({chi} {clo} {t0+eb} 40p 40p {per/2-40p} {per})
vpc spc 0 pulse({clo} {chi} {t0+ec} 40p 40p {per/2-40p} {per})
vnc snc 0 pulse({chi} {clo} {t0+ec} 40p 40p {per/2-40p} {per})
bpp spp 0 v = time < tab ? v(spa) : (time < tbc ? v(spb) : v(spc))
bpn spn 0 v = time < tab ? v(sna) : (time < tbc ? v(snb) : v(snc))
rpp spp ph4_p 1.6k
rpn spn ph4_n 1.6k
cpp ph4_p vss 5f
cpn ph4_n vss 5f

* PFD ENABLE, UP TO FOUR RELEASES
ven sen 0 pwl(0 0 {te0} 0 {te0+50p} {vdd} {tf0} {vdd} {tf0+50p} 0 {te1} 0 {te1+50p} {vdd} {tf1} {vdd}
+ {tf1+50p} 0 {te2} 0 {te2+50p} {vdd} {tf2} {vdd} {tf2+50p} 0 {te3} 0 {te3+50p} {vdd})
ren sen en 1k
cen en vss 5f

* PUMP ENABLE AND CODE
vcen scen 0 {vdd}
rcen scen cpen 1k
vc0 c0s 0 {c0l*vdd}
rc0 c0s icp0 1k
vc1 c1s 0 {c1l*vdd}
rc1 c1s icp1 1k
vc2 c2s 0 {c2l*vdd}
rc2 c2s icp2 1k
vbst bsts 0 {bstl*vdd}
rbst bsts boost 1k

* DEVICES UNDER TEST
xpfd line_p line_n ph4_p ph4_n en vtail up dn vdd vss dll_pfd
cup up vss 5f
cdn dn vss 5f
xcp up dn cpen icp0 icp1 icp2 boost vcp vctl vdd vss dll_cp

* VCTL
* vctl floats on the pump's own capacitor. The 1 Gohm path only sets the DC level, far too weak to
* hold vctl within a run.
cvctl vctl vss 60f
vforce vfs 0 {vic}
rforce vfs vctl 1g
.ic v(vctl)={vic}

* PUMP CYCLE MARKER
* Rises with whichever of UP and DN comes first. vctl is sampled there, before the cycle's steering
* switches move and after the previous cycle has settled, so differences cover whole cycles.
bany any 0 v = max(v(up), v(dn))

.control
set num_threads=1
set complete = 1

* WINDOW FROM THE BIAS
op
let lo = v(vlo)
let mid = v(vmid)
let hi = v(vhi)
set vlo = $&lo
set vmid = $&mid
set vhi = $&hi
echo "pfdcp window (V): vlo $vlo, vmid $vmid, vhi $vhi"

* ZERO-CHARGE OFFSET AND OVERLAP AT 533 MHZ
* Every error runs from its own reset, because the dummy follower's lag after earlier cycles
* at another error moved the figure by up to 6 ps. Released at the first ref_n fall, pump
* cycle k follows reference edge k. Cycles 1 and 2 settle and cycles 3 to 5 are measured,
* with ph4 at -20 ps in one run and at +20 ps in the other. The zero-charge error lies on the
* line through the two changes per cycle. Overlap is the time both UP and DN are high, which
* the reset path sets whatever the error.
alterparam per = 1.876n
alterparam tab = 1u
alterparam tbc = 1u
set overlap = 0
set good0 = 0
set good1 = 0
set good2 = 0
foreach point 0 1 2
  set vstart = $vlo
  if $point = 1
    set vstart = $vmid
  end
  if $point = 2
    set vstart = $vhi
  end
  alterparam vic = $vstart
  set gotearly = 0
  set gotlate = 0
  foreach e -20p 20p
    alterparam ea = $e
    alterparam eb = $e
    alterparam ec = $e
    reset
    tran 5p 12.2n 0 20p
    let half = 0.5*v(vdd)[0]

    let p1 = -1
    meas tran p1 when v(any)=$&half rise=1
    let s3 = -1
    let s6 = -1
    meas tran s3 find v(vctl) when v(any)=$&half rise=3
    meas tran s6 find v(vctl) when v(any)=$&half rise=6

    let width = 0
    let widths = 0
    foreach k 3 4 5
      let ur = -1
      let uf = -1
      let dr = -1
      let df = -1
      meas tran ur when v(up)=$&half rise=$k
      meas tran uf when v(up)=$&half fall=$k
      meas tran dr when v(dn)=$&half rise=$k
      meas tran df when v(dn)=$&half fall=$k
      if ur > 0 & uf > 0 & dr > 0 & df > 0
        let start = ur
        if dr > ur
          let start = dr
        end
        let stop = uf
        if df < uf
          let stop = df
        end
        let width = width + stop - start
        let widths = widths + 1
      end
    end

    if p1 > 1.238e-9 & p1 < 3.114e-9 & s3 > 0 & s6 > 0 & widths = 3
      let change = 1e6*(s6 - s3)/3
      let ovl = 1e12*width/3
      let first = 1e9*p1
      echo "pfdcp at vctl $vstart V, ph4 at $e: first pump cycle at $&first ns, change per cycle $&change uV, overlap $&ovl ps"
      if ovl > $overlap
        set overlap = $&ovl
      end
      if $e = -20p
        set early = $&change
        set gotearly = 1
      else
        set late = $&change
        set gotlate = 1
      end
    else
      echo "pfdcp at vctl $vstart V, ph4 at $e: PFD not released on time or a pump cycle missing"
      set complete = 0
    end
  end
  if $gotearly = 1 & $gotlate = 1
    if ($late) < ($early)
      let cross = -20 + 40*($early)/(($early) - ($late))
      set offset$point = $&cross
      set good$point = 1
    else
      echo "pfdcp at vctl $vstart V: vctl does not fall as ph4 moves later, no offset"
    end
  end
end

* RELEASE SWEEP
* Only the sign of each vctl move counts here, so the internal step is capped at a twentieth
* of the period.
* One run for each rate and sign, with all three ph4 copies at the same error, so that their
* edges add no time points of their own. en rises four times, at 0, 0.75, 0.25 and 0.5 of a period after
* a reference edge, and falls again after the fourth pump cycle. vctl starts at vmid and the pump
* runs at code 7 with boost, as after a wake.
alterparam tab = 1u
alterparam tbc = 1u
alterparam vic = $vmid
alterparam bstl = 1
set cases = 0
set wrong = 0
foreach p 2.5n 1.876n 1.667n
  foreach e -150p 150p
    let period = $p
    let rise0 = 0.3e-9
    let fall0 = 0.3e-9 + 4.45*period
    let rise1 = 0.3e-9 + 4.75*period
    let fall1 = 0.3e-9 + 9.45*period
    let rise2 = 0.3e-9 + 10.25*period
    let fall2 = 0.3e-9 + 14.45*period
    let rise3 = 0.3e-9 + 15.5*period
    let tend = 0.3e-9 + 20.45*period
    alterparam per = $p
    alterparam ea = $e
    alterparam eb = $e
    alterparam ec = $e
    alterparam te0 = $&rise0
    alterparam tf0 = $&fall0
    alterparam te1 = $&rise1
    alterparam tf1 = $&fall1
    alterparam te2 = $&rise2
    alterparam tf2 = $&fall2
    alterparam te3 = $&rise3
    let step = period/100
    let most = period/20
    reset
    tran $&step $&tend 0 $&most
    let half = 0.5*v(vdd)[0]
    let period = $p
    let lag = $e
    foreach j 0 1 2 3
      let from = 0.3e-9 + 4.75*period
      let until = 0.3e-9 + 9.45*period
      if $j = 0
        let from = 0.3e-9
        let until = 0.3e-9 + 4.45*period
      end
      if $j = 2
        let from = 0.3e-9 + 10.25*period
        let until = 0.3e-9 + 14.45*period
      end
      if $j = 3
        let from = 0.3e-9 + 15.5*period
        let until = 0.3e-9 + 20.45*period
      end
      let v1 = -1
      let v2 = -1
      let v3 = -1
      let v4 = -1
      let t4 = -1
      let ur = -1
      let dr = -1
      meas tran v1 find v(vctl) when v(any)=$&half td=$&from rise=1
      meas tran v2 find v(vctl) when v(any)=$&half td=$&from rise=2
      meas tran v3 find v(vctl) when v(any)=$&half td=$&from rise=3
      meas tran v4 find v(vctl) when v(any)=$&half td=$&from rise=4
      meas tran t4 when v(any)=$&half td=$&from rise=4
      meas tran ur when v(up)=$&half td=$&from rise=1
      meas tran dr when v(dn)=$&half td=$&from rise=1
      let bad = 1
      if v1 > 0 & v2 > 0 & v3 > 0 & v4 > 0 & t4 > 0 & t4 < until & ur > 0 & dr > 0
        let m1 = 1e6*(v2 - v1)
        let m2 = 1e6*(v3 - v2)
        let m3 = 1e6*(v4 - v3)
        let lead = 1e12*(dr - ur)
        let bad = 0
        if lag < 0 & (m1 <= 0 or m2 <= 0 or m3 <= 0)
          let bad = 1
        end
        if lag > 0 & (m1 >= 0 or m2 >= 0 or m3 >= 0)
          let bad = 1
        end
        echo "pfdcp release period $p error $e event $j: UP leads DN by $&lead ps, vctl moves (uV) $&m1 $&m2 $&m3"
      else
        echo "pfdcp release period $p error $e event $j: fewer than four pump cycles before en fell"
      end
      let count = $cases + 1
      set cases = $&count
      if bad = 1
        let count = $wrong + 1
        set wrong = $&count
      end
    end
  end
end

* FIGURES
if $complete = 1
  echo "overlap_ps = $overlap"
end
if $good0 = 1 & $good1 = 1 & $good2 = 1
  let worst = $offset0
  if abs($offset1) > abs(worst)
    let worst = $offset1
  end
  if abs($offset2) > abs(worst)
    let worst = $offset2
  end
  echo "offset_ps = $&worst"
end
if $good0 = 1
  echo "offset_vlo_ps = $offset0"
end
if $good1 = 1
  echo "offset_vmid_ps = $offset1"
end
if $good2 = 1
  echo "offset_vhi_ps = $offset2"
end
echo "release_wrong_sign = $wrong"
echo "release_cases = $cases"
.endc
.end
