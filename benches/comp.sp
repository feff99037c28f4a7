Clocked comparator: decision, offset, kickback and power

* vhi_run = 1 runs only the decision at vhi (0.4575 of vdd, where dll_bias puts it).
.param vhi_run=0
.csparam vhi_run={vhi_run}

* SUPPLIES
* The bench clock inverter has its own supply, so that the power figure is the comparator's.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddck vddck 0 {vdd}

* CLOCK
* clk_ctrl at 133 MHz through a kit inverter, rising edges at 7.5 ns steps
Vck ckin 0 pulse({vdd} 0 3.75n 40p 40p 3.71n 7.5n)
Rck ckin ckr 100
Xckbuf clk ckr vddck vss sg13g2_inv_1
Cclk clk vss 5f

* ENABLE
Ven en_src 0 {vdd}
Ren en_src en 1k

* DAC TAP
* The tap comes through the ladder and tree, about 10 kohm.
Vdac dac_src 0 dc 0.4 pwl(0 0.25 60n 0.25 60.1n 0.4 120n 0.4 120.1n 0.55 180n 0.55)
Rdac dac_src dac 10k
Cdac dac vss 30f

* VCTL
* Driven through Rv onto the loop capacitor, except in the kickback run, where Rv opens.
Vctl vctl_src 0 dc 0.4 pwl(0 0.255 30n 0.255 30.1n 0.245 60n 0.245 60.1n 0.405 90n 0.405 90.1n 0.395 120n 0.395 120.1n 0.555 150n 0.555 150.1n 0.545 180n 0.545)
Rv vctl_src vctl 1k
XCloop vctl vss cap_cmim w=36.5u l=36.5u
Cvctl vctl vss 100f

* MISMATCH PROBE
* Two equal unit diodes on equal resistors differ only in a mismatch sample. They hang on
* the bench supply, out of the power figure.
Rpa vddck proba 20k
XPA proba proba vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Rpb vddck probb 20k
XPB probb probb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PRESET
* Held low, as while the controller tracks vctl.
Vpre pre_src 0 dc 0
Rpre pre_src preset 1k

* DEVICE UNDER TEST
Xcomp clk en preset dac vctl comp vdd vss dll_comp
* controller synchroniser input
Xsync sync_q comp vddck vss sg13g2_inv_1

.control
set num_threads=1
option reltol=1e-4
op
let vs = v(vdd)
set vsup = "$&vs"
let skew = abs(v(proba) - v(probb))
set skew = "$&skew"
setplot const
let vsup = $vsup
* A sample run measures only the offset, the figure of the sampled row.
let sample = $skew gt 1e-6

if vhi_run > 0

* DECISION AT VHI, +5 MV THEN -5 MV
let vhi = 0.4575*vsup
let vp = vhi + 0.005
let vm = vhi - 0.005
alter @vdac[pwl] = [ 0 $&vhi 1n $&vhi 2n $&vhi 3n $&vhi 4n $&vhi 5n $&vhi ]
alter @vctl[pwl] = [ 0 $&vp 30n $&vp 30.1n $&vm 60n $&vm 61n $&vm 62n $&vm 63n $&vm 64n $&vm 65n $&vm 66n $&vm 67n $&vm 68n $&vm ]
tran 20p 60n
meas tran v1 find v(comp) at=29n
meas tran v2 find v(comp) at=59n
let h = v(vdd)[0]/2
let ok = (v1 gt h) * (v2 lt h)
let tk = -1
let tq = -1
meas tran tk when v(clk)=$&h rise=1 td=30.2n
meas tran tq when v(comp)=$&h cross=1 td=30.2n
let tvhi = -1
if tk > 0 & tq > tk
  let tvhi = (tq - tk)*1e12
end
set ok = "$&ok"
set tvhi = "$&tvhi"
setplot const
echo "decision_at_vhi = $ok"
echo "decision_at_vhi_ps = $tvhi"

else

if const.sample = 0

* DECISION AT THREE COMMON MODES, +5 MV THEN -5 MV
tran 20p 180n
meas tran c1 find v(comp) at=29n
meas tran c2 find v(comp) at=59n
meas tran c3 find v(comp) at=89n
meas tran c4 find v(comp) at=119n
meas tran c5 find v(comp) at=149n
meas tran c6 find v(comp) at=179n
let h = v(vdd)[0]/2
let ok = (c1 gt h) * (c2 lt h) * (c3 gt h) * (c4 lt h) * (c5 gt h) * (c6 lt h)

* Decision time: from the first clk rising edge after vctl steps from 5 mV above the tap
* to 5 mV below it to comp crossing mid-rail, worst of the three common modes. The other
* two changes also step the common mode, which the preamplifier takes a cycle to follow.
let tdec = -1
let nchange = 0
foreach tc 30.2n 90.2n 150.2n
  let tk = -1
  let tq = -1
  meas tran tk when v(clk)=$&h rise=1 td=$tc
  meas tran tq when v(comp)=$&h cross=1 td=$tc
  if tk > 0 & tq > tk
    let tdec = max(tdec, tq - tk)
    let nchange = nchange + 1
  end
end
let tdec_ps = tdec*1e12
set ok = "$&ok"
set tdec_ps = "$&tdec_ps"
set nchange = "$&nchange"
setplot const
echo "decision_ok = $ok"
if $nchange = 3
  echo "decision_ps = $tdec_ps"
else
  echo "decision time: only $nchange of 3 output changes measured"
end

end

* OFFSET BY A SLOW RAMP AT 0.4 V
* vctl ramps 0.39 to 0.41 V and back, 0.5 mV a clock cycle. The first 30 ns after each
* turn are skipped, while the output latch still holds its earlier state.
* The altered waveforms keep the point counts of the netlist's own.
alter @vdac[pwl] = [ 0 0.4 1n 0.4 2n 0.4 3n 0.4 4n 0.4 5n 0.4 ]
alter @vctl[pwl] = [ 0 0.39 300n 0.41 600n 0.39 601n 0.39 602n 0.39 603n 0.39 604n 0.39 605n 0.39 606n 0.39 607n 0.39 608n 0.39 609n 0.39 ]
tran 20p 600n
let hv = v(vdd)[0]/2
let idx = vector(length(time))
let up = (v(comp) gt hv) * (time gt 30n) * (time lt 300n)
let dn = (v(comp) lt hv) * (time gt 330n)
let iup = vecmin(up*idx + (1 - up)*1e9)
let idn = vecmin(dn*idx + (1 - dn)*1e9)
let offup = -1
let offdn = -1
if iup < length(time) & idn < length(time)
  let offup = (v(vctl)[iup] - v(dac)[iup])*1000
  let offdn = (v(vctl)[idn] - v(dac)[idn])*1000
  let off = (offup + offdn)/2
  let hyst = offup - offdn
  set off = "$&off"
  set hyst = "$&hyst"
  setplot const
  echo "offset_mv = $off"
  echo "hysteresis_mv = $hyst"
end

if const.sample = 0

* KICKBACK AND POWER
* vctl floats on the loop capacitor at the tap voltage, held only through 1 Gohm (a time
* constant of 2 ms). The kick is the largest excursion from its mean over the last 20 cycles,
* where the supply current is also taken.
alter @vctl[pwl] = [ 0 0.4 1n 0.4 2n 0.4 3n 0.4 4n 0.4 5n 0.4 6n 0.4 7n 0.4 8n 0.4 9n 0.4 10n 0.4 11n 0.4 ]
alter rv = 1e9
tran 20p 200n
let after = time gt 50n
let vmean = mean(v(vctl)*after)/mean(after)
let kick = vecmax(abs(v(vctl) - vmean)*after)*1000
meas tran iavg avg i(vdd) from=50n to=200n
let pw = abs(iavg)*v(vdd)[0]*1e6
set kick = "$&kick"
set pw = "$&pw"
setplot const
echo "kickback_mv = $kick"
echo "power_uw = $pw"
end

end
.endc
.end
