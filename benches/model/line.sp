model fit: line delay in a range of bands at the window ends and middle, 400 MHz

.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/dll_line.sp
.include @ROOT@/benches/phase_loads.sp

* SUPPLIES
vsup vdd 0 {vdd}

* BIAS
ven en_s 0 {vdd}
ren en_s en 1k
vctl_s ctl_s 0 {0.32*vdd}
rctl ctl_s vctl 1k
xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias

* BAND CODE
vb0 bsrc0 0 0
vb1 bsrc1 0 0
vb2 bsrc2 0 0
rb0 bsrc0 band0 1k
rb1 bsrc1 band1 1k
rb2 bsrc2 band2 1k

* CML CLOCK, 400 MHz, through 2 kOhm like a stage output
* Both sides start at their mean, so the operating point leaves every stage balanced and the
* duty servos start at zero correction (from a static start every servo sits at its limit).
* The first step is to the high level at the middle of the first high half period, where the
* running integral of the clock crosses its mean, so the first cycles carry no DC offset into
* the line. A step at the first edge itself read band 7 at slow up to 217 ps short of its
* settled delay in the second cycle. The balanced start wanders about zero, so the timed edges
* (rising at 2.72 ns, falling at 3.97 ns) are found by time, not by count.
vinp srcp 0 pwl(0 {vdd-0.2} 0.805n {vdd-0.2} 0.845n {vdd} 1.45n {vdd} 1.49n {vdd-0.4} 2.7n {vdd-0.4} 2.74n {vdd} 3.95n {vdd} 3.99n {vdd-0.4}) r=1.49n
vinn srcn 0 pwl(0 {vdd-0.2} 0.805n {vdd-0.2} 0.845n {vdd-0.4} 1.45n {vdd-0.4} 1.49n {vdd} 2.7n {vdd} 2.74n {vdd-0.4} 3.95n {vdd-0.4} 3.99n {vdd}) r=1.49n
rsp srcp in_p 2k
rsn srcn in_n 2k

* LINE
xline in_p in_n ifast islow vtail band0 band1 band2 ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n
+ dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz dz
+ doff doff doff doff doff doff doff doff det_p det_n vdd 0 dll_line

* DUTY CODES AT ZERO CORRECTION, DETECTOR SWITCHES OFF
vdz dz_s 0 0
rdz dz_s dz 1k
vdoff doff_s 0 {vdd}
rdoff doff_s doff 1k

* PHASE LOADS
* The converters and interpolator inputs that dll_top hangs on each phase
Xphase ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n vtail vdd 0 phase_loads

* STEERING PROBES
* Unit tail devices on ifast and islow, drains at a stage tail's voltage, as in the bias deck
vdrain tail_d 0 0.45
vmf tail_d dfast 0
vms tail_d dslow 0
XMF dfast ifast 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS dslow islow 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.control
set num_threads=1
op
let vs = v(vdd)
set vsup = "$&vs"
let vl = v(vlo)
let vm = v(vmid)
let vh = v(vhi)
set v0 = "$&vl"
set v1 = "$&vm"
set v2 = "$&vh"

* DELAY SWEEP
* Mean of the rising and falling in-to-ph4 delays of the second cycle, with x at that vctl.
* A 40 ps step reads the delays 0.1 to 1.8 ps longer than a 20 ps step (slow, bands 0 and 7)
* and saves about 15% of the deck's time.
let b = @BANDS@
while b lt @BANDS_END@
  let b0 = $vsup * (b % 2)
  let b1 = $vsup * (floor(b / 2) % 2)
  let b2 = $vsup * (floor(b / 4) % 2)
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  let point = 0
  while point lt 3
    if point eq 0
      alter vctl_s dc = $v0
    end
    if point eq 1
      alter vctl_s dc = $v1
    end
    if point eq 2
      alter vctl_s dc = $v2
    end
    let k = 3 * b + point
    set index = "$&k"
    tran 40p 6.0n
    let ind = v(in_p) - v(in_n)
    let outd = v(ph4_p) - v(ph4_n)
    let xt = i(vms) / (i(vms) + i(vmf))
    let dr = -1
    let df = -1
    let xm = -1
    meas tran dr trig ind val=0 rise=1 td=2.6n targ outd val=0 rise=1 td=2.74n
    meas tran df trig ind val=0 fall=1 td=3.85n targ outd val=0 fall=1 td=3.99n
    meas tran xm avg xt from=2.7n to=5.2n
    if (dr gt 0) & (df gt 0)
      let dl = (dr + df) / 2 * 1e12
    else
      let dl = -1
    end
    echo line.delay_ps_$index = $&dl
    echo line.x_$index = $&xm
    destroy
    let point = point + 1
  end
  let b = b + 1
end
echo line.done = 1
.endc
.end
