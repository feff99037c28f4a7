PFD path zero-charge point with stage-output edges, band 0, pump code 2

.param per=1.876173n
.param t0=0.3n
.param shift=0
.param vic=0.376 $ spacing bench setting at slow, band 0, 533 MHz
.param band=0
.param tramp=150p

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS
* The stages and the pump share vctl, as in dll_top. The 1 Gohm path only sets the DC level.
Xbias vdd vctl ifast islow vmid vtail vcp vlo vhi vdd vss dll_bias
XLAD vhi vlo vss rppd w=1u l=81.9u b=0 $ the 63 unit segments of dll_dac in one
XCw_vctl vctl vss cap_cmim w=3.9u l=3.9u
Vforce vfs 0 {vic}
Rforce vfs vctl 1g
.ic v(vctl)={vic}

* BAND
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)}
Vb0 bsrc0 0 {b0*vdd}
Vb1 bsrc1 0 {b1*vdd}
Vb2 bsrc2 0 {b2*vdd}
Rb0 bsrc0 band0 1k
Rb1 bsrc1 band1 1k
Rb2 bsrc2 band2 1k

* RECEIVER OUTPUT
* The receiver's output gate switches 200 uA on 2 kOhm loads with fast edges.
Vrp srp 0 pulse({vdd-0.4} {vdd} {t0} 40p 40p {per/2-40p} {per})
Vrn srn 0 pulse({vdd} {vdd-0.4} {t0} 40p 40p {per/2-40p} {per})
Rrp srp rx_p 2k
Rrn srn rx_n 2k
XCw_rx_p rx_p vss cap_cmim w=2.14u l=2.14u
XCw_rx_n rx_n vss cap_cmim w=2.14u l=2.14u

* REFERENCE STAGE AND THE LOADS OF LINE_P AND LINE_N
Xstage0 rx_p rx_n ifast islow vtail band0 band1 band2 line_p line_n vdd vss dll_stage
Xstage1 line_p line_n ifast islow vtail band0 band1 band2 s1_p s1_n vdd vss dll_stage
XCw_s1_p s1_p vss cap_cmim w=3.82u l=3.82u
XCw_s1_n s1_n vss cap_cmim w=3.82u l=3.82u
XMLP vss line_p vss vss sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.19p as=2.38p pd=7.76u ps=15.52u
XMLN vss line_n vss vss sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.19p as=2.38p pd=7.76u ps=15.52u
XCw_line_p line_p vss cap_cmim w=3.82u l=3.82u
XCw_line_n line_n vss cap_cmim w=3.82u l=3.82u
* duty DAC at zero correction and two detector switches held off, as dll_line carries them
xduty0 vss vss vss vss vss vss vtail line_p line_n vdd vss dll_duty_dac
XS0P line_p vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS0N line_n vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT0P line_p vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT0N line_n vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xrefline line_p line_n vtail ref_line vdd vss dll_c2c
XCw_ref_line ref_line vss cap_cmim w=1.5u l=1.5u
* clock input devices of the guard's three samplers (sg13g2_dfrbpq_1)
XG1N g1 ref_line vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XG1P g1 ref_line vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XG2N g2 ref_line vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XG2P g2 ref_line vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XG3N g3 ref_line vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XG3P g3 ref_line vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* PH3
* A source through the stage's 1.33 kOhm output load, with the stage's own ramp, stands in
* for stage 3. ph3 carries what it carries in dll_top: stage 4, its wire, the guard's
* converter and two interpolator inputs. It rises half a period plus shift after rx_p.
Vp3 s3p 0 pulse({vdd-0.4} {vdd} {t0+per/2+shift} {tramp} {tramp} {per/2-tramp} {per})
Vn3 s3n 0 pulse({vdd} {vdd-0.4} {t0+per/2+shift} {tramp} {tramp} {per/2-tramp} {per})
Rp3 s3p ph3_p 1.33k
Rn3 s3n ph3_n 1.33k
XCw_ph3_p ph3_p vss cap_cmim w=3.82u l=3.82u
XCw_ph3_n ph3_n vss cap_cmim w=3.82u l=3.82u
* duty DAC at zero correction and two detector switches held off, as dll_line carries them
xduty3 vss vss vss vss vss vss vtail ph3_p ph3_n vdd vss dll_duty_dac
XS3P ph3_p vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS3N ph3_n vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT3P ph3_p vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT3N ph3_n vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xconv3 ph3_p ph3_n vtail conv3 vdd vss dll_c2c
Cconv3 conv3 vss 5f

* STAGE 4 AND THE LOADS OF PH4
Xstage4 ph3_p ph3_n ifast islow vtail band0 band1 band2 ph4_p ph4_n vdd vss dll_stage
XCw_ph4_p ph4_p vss cap_cmim w=3.82u l=3.82u
XCw_ph4_n ph4_n vss cap_cmim w=3.82u l=3.82u
* duty DAC at zero correction and two detector switches held off, as dll_line carries them
xduty4 vss vss vss vss vss vss vtail ph4_p ph4_n vdd vss dll_duty_dac
XS4P ph4_p vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS4N ph4_n vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT4P ph4_p vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT4N ph4_n vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* dummy stage input of dll_line
XMDP dum_n ph4_p dum_tail vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMDN dum_p ph4_n dum_tail vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMDT dum_tail vtail vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XRDP vdd dum_p vss rppd w=1u l=29.5u b=0
XRDN vdd dum_n vss rppd w=1u l=29.5u b=0

* INTERPOLATOR
* Code 0 steers the whole tail through the ph1 pair, so ph1 and ph2 are held still.
Vh hold_hi 0 {vdd}
Vl hold_lo 0 {vdd-0.4}
Rh1 hold_hi h1_p 1.33k
Rl1 hold_lo h1_n 1.33k
Rh2 hold_hi h2_p 1.33k
Rl2 hold_lo h2_n 1.33k
Vcode code_src 0 0
Rcode code_src code 1k
Ven pen_src 0 {vdd}
Rpen pen_src pen 1k
Xpi h1_p h1_n h2_p h2_n ph3_p ph3_n ph4_p ph4_n code code code code code code code pen vtail dqs_clk vdd vss dll_pi
Cdqs dqs_clk vss 30f

* PFD AND PUMP
* Pump code 2, the reset value for band 0, without boost.
Ven_pfd sen 0 pwl(0 0 {t0+0.75*per} 0 {t0+0.75*per+50p} {vdd})
Ren_pfd sen en 1k
Cen en vss 5f
Xpfd line_p line_n ph4_p ph4_n en vtail up dn vdd vss dll_pfd
XCw_up up vss cap_cmim w=1.85u l=1.85u
XCw_dn dn vss cap_cmim w=1.85u l=1.85u
Vc0 c0s 0 0
Vc1 c1s 0 {vdd}
Vc2 c2s 0 0
Vbst bsts 0 0
Rc0 c0s icp0 1k
Rc1 c1s icp1 1k
Rc2 c2s icp2 1k
Rbst bsts boost 1k
Xcp up dn vdd icp0 icp1 icp2 boost vcp vctl vdd vss dll_cp

* PUMP CYCLE MARKER
bany any 0 v = max(v(up), v(dn))

.control
set num_threads=1
let per = 1.876173e-9
let shifts = vector(3)
let errors = vector(3)
let changes = vector(3)
let skews = vector(3)
let widths = vector(3)
let shifts[0] = -100e-12
let shifts[1] = -60e-12
let slope4 = 0
let slopel = 0
let got = 0
let runs = 2
let zero = 0
let zerook = 0
let near = 0
let snow = 0
let last = 0
let other = 0
let fraction = 0

* RUNS
* Each shift runs from its own operating point. The pump releases at the first ref_n fall
* after en, pump cycle k then follows line edge k, cycles 1 and 2 settle and 3 to 5 are
* measured. The error of a cycle is the time from the line input's falling crossing to
* ph4's rising crossing, both differential, so the stages' own mismatch is in the edges
* and not in the figure. The first two shifts put ph4 about 20 ps either side of the
* nominal point. The pump's charge per cycle bends by about 10% over 40 ps, so when a
* sample's point lies more than 5 ps outside them, a third run is placed at that point and
* the figure comes from it and the nearer of the first two.
let i = 0
while i < runs
  let snow = shifts[i]
  alterparam shift = $&snow
  reset
  tran 5p 14.4n 0 20p
  let half = 0.5*v(vdd)[0]
  let ind = v(line_p) - v(line_n)
  let outd = v(ph4_p) - v(ph4_n)
  let m1 = -1
  let s3 = -1
  let s6 = -1
  meas tran m1 when v(any)=$&half rise=1
  meas tran s3 find v(vctl) when v(any)=$&half rise=3
  meas tran s6 find v(vctl) when v(any)=$&half rise=6
  let sum = 0
  let skew = 0
  let width = 0
  let edges = 0
  let conv4 = v(xpfd.ph4)
  let convref = v(xpfd.ref_n)
  foreach k 3 4 5
    let mk = -1
    let tl = -1
    let t4 = -1
    let tc4 = -1
    let tcr = -1
    let ur = -1
    let uf = -1
    let dr = -1
    let df = -1
    meas tran mk when v(any)=$&half rise=$k
    if mk > 0
      let from = mk - 0.45*per
      meas tran tl when ind=0 fall=1 td=$&from
      let from = mk - 10e-12
      meas tran ur when v(up)=$&half rise=1 td=$&from
      meas tran dr when v(dn)=$&half rise=1 td=$&from
    end
    if tl > 0 & tl < mk
      let from = tl - 0.4*per
      meas tran t4 when outd=0 rise=1 td=$&from
      meas tran tcr when convref=$&half rise=1 td=$&tl
    end
    if t4 > 0
      meas tran tc4 when conv4=$&half rise=1 td=$&t4
    end
    if ur > 0 & dr > 0
      meas tran uf when v(up)=$&half fall=1 td=$&ur
      meas tran df when v(dn)=$&half fall=1 td=$&dr
    end
    if t4 > 0 & t4 < tl + 0.6*per & tc4 > t4 & tcr > tl & uf > ur & df > dr
      let sum = sum + t4 - tl
      let skew = skew + (tc4 - t4) - (tcr - tl)
      let width = width + (uf - ur) - (df - dr)
      let edges = edges + 1
    end
  end

  * differential slopes over the middle half of the swing, for the record
  let r1 = -1
  let r2 = -1
  let f1 = -1
  let f2 = -1
  meas tran r1 when outd=-0.2 rise=3
  meas tran r2 when outd=0.2 rise=3
  meas tran f1 when ind=0.2 fall=3
  meas tran f2 when ind=-0.2 fall=3
  if r2 > r1 & r1 > 0 & f2 > f1 & f1 > 0
    let slope4 = 0.4e-9/(r2 - r1)
    let slopel = 0.4e-9/(f2 - f1)
  end

  if m1 > 0 & m1 < 0.3e-9 + 2.5*per & s3 > 0 & s6 > 0 & edges = 3
    let changes[i] = 1e6*(s6 - s3)/3
    let errors[i] = 1e12*sum/3
    let skews[i] = 1e12*skew/3
    let widths[i] = 1e12*width/3
    let got = got + 1
    let shown = snow*1e12
    let e = errors[i]
    let c = changes[i]
    let sk = skews[i]
    let wd = widths[i]
    echo pfd_mismatch run $&i shift $&shown ps: error $&e ps, vctl change $&c uV a cycle, converter skew $&sk ps, UP less DN width $&wd ps
  else
    echo pfd_mismatch run $&i: PFD not released on time, a pump cycle or an edge missing
  end

  * zero-charge point from the first two runs, and a third run where it lies outside them
  if i = 1 & got = 2 & changes[1] < changes[0]
    let zero = errors[0] + (errors[1] - errors[0])*changes[0]/(changes[0] - changes[1])
    let zerook = 1
    if zero < errors[0] - 5 | zero > errors[1] + 5
      if abs(zero - errors[1]) < abs(zero - errors[0])
        let near = 1
      end
      let shifts[2] = shifts[near] + 1e-12*(zero - errors[near])
      let runs = 3
    end
  end
  if i = 2 & got = 3
    let zerook = 0
    if changes[2] < changes[near] & errors[2] > errors[near]
      let zero = errors[near] + (errors[2] - errors[near])*changes[near]/(changes[near] - changes[2])
      let zerook = 1
    end
    if changes[2] > changes[near] & errors[2] < errors[near]
      let zero = errors[2] + (errors[near] - errors[2])*changes[2]/(changes[2] - changes[near])
      let zerook = 1
    end
  end
  destroy
  let i = i + 1
end

* FIGURES
* The figure splits into three parts that add up to it: the converters' skew (ph4 path
* less reference path, input crossing to output), the width by which UP outlasts DN at
* the zero-charge point, which the pump's current mismatch needs, and the PFD's edge
* cells and reset, which give the rest. Each part is given as its shift of the figure.
if zerook = 1 & got = runs & slope4 > 0
  let last = runs - 1
  let other = 0
  if runs = 3
    let other = near
  end
  let fraction = (zero - errors[other])/(errors[last] - errors[other])
  let skewzero = skews[other] + fraction*(skews[last] - skews[other])
  let widthzero = widths[other] + fraction*(widths[last] - widths[other])
  let convpart = -skewzero
  let pumppart = -widthzero
  let cellpart = zero - convpart - pumppart
  echo zero_charge_ps = $&zero
  echo converter_part_ps = $&convpart
  echo pump_part_ps = $&pumppart
  echo cell_part_ps = $&cellpart
  echo pfd_runs = $&runs
  echo ph4_slope_v_per_ns = $&slope4
  echo line_slope_v_per_ns = $&slopel
else
  echo pfd_mismatch: no zero-charge point, $&got of $&runs runs measured
end
.endc
.end
