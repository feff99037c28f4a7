model fit: settled line delay against the clock rate, at the low window end and the middle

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

* CML CLOCK, period per, through 2 kOhm like a stage output
* Balanced start as in the delay sweep, first step at the middle of the first high half
* period, then the edges of a pulse source of period per. From a static start the servos sat
* at their limits, and from a step at the edge the start's offset kicked them, so that ph4
* missed its crossings in bands 6 and 7 at vmid at 600 MHz at slow.
.param per=2.5n
vinp srcp 0 pwl(0 {vdd-0.2} {0.18n+per/4} {vdd-0.2} {0.22n+per/4} {vdd} {0.2n+per/2} {vdd} {0.24n+per/2} {vdd-0.4} {0.2n+per} {vdd-0.4} {0.24n+per} {vdd} {0.2n+1.5*per} {vdd} {0.24n+1.5*per} {vdd-0.4}) r={0.24n+per/2}
vinn srcn 0 pwl(0 {vdd-0.2} {0.18n+per/4} {vdd-0.2} {0.22n+per/4} {vdd-0.4} {0.2n+per/2} {vdd-0.4} {0.24n+per/2} {vdd} {0.2n+per} {vdd} {0.24n+per} {vdd-0.4} {0.2n+1.5*per} {vdd-0.4} {0.24n+1.5*per} {vdd}) r={0.24n+per/2}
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
set v0 = "$&vl"
set v1 = "$&vm"

* RATE SWEEP
* Delays of the second cycle, as in the delay sweep, which follows a whole half period at
* the rate, so the slow gates' swing has settled to it. The delay sweep's own points at vlo
* and vmid give the 400 MHz delays, so rate 0 is not run here.
* Each is the time to the next ph4 edge, so a delay beyond a period reads short by whole
* periods; the fit resolves that against the band's delay curve.
let b = @BANDS@
while b lt @BANDS_END@
  let b0 = $vsup * (b % 2)
  let b1 = $vsup * (floor(b / 2) % 2)
  let b2 = $vsup * (floor(b / 4) % 2)
  let point = 0
  while point lt 2
    let rate = 1
    while rate lt 3
      if rate eq 0
        alterparam per=2.5n
      end
      if rate eq 1
        alterparam per=1.875n
      end
      if rate eq 2
        alterparam per=1.6667n
      end
      reset
      alter vb0 dc = $&b0
      alter vb1 dc = $&b1
      alter vb2 dc = $&b2
      if point eq 0
        alter vctl_s dc = $v0
      end
      if point eq 1
        alter vctl_s dc = $v1
      end
      let k = 6 * b + 3 * point + rate
      set index = "$&k"
      let period = 2.5e-9
      if rate eq 1
        let period = 1.875e-9
      end
      if rate eq 2
        let period = 1.6667e-9
      end
      let stop = 0.2e-9 + 2.6 * period
      let from_rise = 0.1e-9 + period
      let from_fall = 0.1e-9 + 1.5 * period
      let from_next = 0.1e-9 + 2 * period
      set rise_td = "$&from_rise"
      set fall_td = "$&from_fall"
      set next_td = "$&from_next"
      * the delay sweep's step, so that its error cancels in the shift from 400 MHz
      tran 40p $&stop
      let ind = v(in_p) - v(in_n)
      let outd = v(ph4_p) - v(ph4_n)
      let xt = i(vms) / (i(vms) + i(vmf))
      let tr = -1
      let tf = -1
      let dr = -1
      let df = -1
      let xm = -1
      let t3 = -1
      meas tran tr when ind=0 rise=1 td=$rise_td
      meas tran tf when ind=0 fall=1 td=$fall_td
      meas tran t3 when ind=0 rise=1 td=$next_td
      meas tran dr when outd=0 rise=1 td=$&tr
      meas tran df when outd=0 fall=1 td=$&tf
      meas tran xm avg xt from=$&tf to=$&t3
      let rd = (dr - tr) * 1e12
      let fd = (df - tf) * 1e12
      if (tr lt 0) | (tf lt 0) | (dr lt 0) | (df lt 0) | (xm lt 0)
        let rd = -1
        let fd = -1
      end
      echo line.rate_rise_ps_$index = $&rd
      echo line.rate_fall_ps_$index = $&fd
      echo line.rate_x_$index = $&xm
      destroy
      let rate = rate + 1
    end
    let point = point + 1
  end
  let b = b + 1
end
echo line.done = 1
.endc
.end
