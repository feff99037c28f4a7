Clock receiver at 533 MHz

.param per=1.876n
.param tedge=60p
.param vcmin=0.6
.param vswing=0.4

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vdut vddut 0 {vdd}
Ven en 0 {vdd}
Rctl vmid vctl 1k
Xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias

* CLOCK SOURCE
* Both sides start at the common mode, so the coupling capacitors begin charged to it.
.param t0=0.5n
.param hp={per/2}
Vp ckp_src 0 PWL(0 {vcmin} {t0} {vcmin} {t0+tedge/2} {vcmin+vswing/2} {t0+hp-tedge/2} {vcmin+vswing/2}
+ {t0+hp+tedge/2} {vcmin-vswing/2} {t0+per-tedge/2} {vcmin-vswing/2} {t0+per+tedge/2} {vcmin+vswing/2}) r={t0+tedge/2}
Vn ckn_src 0 PWL(0 {vcmin} {t0} {vcmin} {t0+tedge/2} {vcmin-vswing/2} {t0+hp-tedge/2} {vcmin-vswing/2}
+ {t0+hp+tedge/2} {vcmin+vswing/2} {t0+per-tedge/2} {vcmin+vswing/2} {t0+per+tedge/2} {vcmin-vswing/2}) r={t0+tedge/2}
Rsp ckp_src ck_p 50
Rsn ckn_src ck_n 50
Cpp ck_p 0 50f
Cpn ck_n 0 50f

* DEVICE UNDER TEST
Xdut ck_p ck_n en vtail out_p out_n ref ref_n vddut 0 dll_rx

* CML LOAD
Cwp out_p 0 10f
Cwn out_n 0 10f
Xstage out_p out_n ifast islow vtail 0 0 0 so_p so_n vdd 0 dll_stage
Csp so_p 0 20f
Csn so_n 0 20f

* REFERENCE LOADS
Cwr ref 0 10f
XG1 g1q g1qn ref g1qn vdd vdd 0 sg13g2_dfrbp_1
XG2 g2q g2qn ref g2qn vdd vdd 0 sg13g2_dfrbp_1
XG3 g3q g3qn ref g3qn vdd vdd 0 sg13g2_dfrbp_1
Xdiv ref en clk_ctrl vdd 0 dll_div4
Ccc clk_ctrl 0 20f
Cwrn ref_n 0 5f
XP1 p1q p1qn ref_n p1qn vdd vdd 0 sg13g2_dfrbp_1
XP2 p2q p2qn ref_n p2qn vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
tran 2p 24n
let vck = v(ck_p) - v(ck_n)
let vout = v(out_p) - v(out_n)
let half = 0.5*v(vddut)[0]
let tstart = 0.5n + 8*1.876n + 0.3n
let tstop = tstart + 4*1.876n

* Each edge is found after the previous one, so glitches before tstart are ignored.
let tckr = -1
let tckf = -1
let toutr = -1
let toutf = -1
let trefr = -1
let treff = -1
let trefnr = -1
let hi = -1
let lo = -1
let iavg = 0
meas tran tckr WHEN vck=0 RISE=1 TD=$&tstart
meas tran tckf WHEN vck=0 FALL=1 TD=$&tckr
meas tran toutr WHEN vout=0 RISE=1 TD=$&tckr
meas tran toutf WHEN vout=0 FALL=1 TD=$&tckf
meas tran trefr WHEN v(ref)=$&half RISE=1 TD=$&tckr
meas tran treff WHEN v(ref)=$&half FALL=1 TD=$&trefr
meas tran trefnr WHEN v(ref_n)=$&half RISE=1 TD=$&tckf
meas tran hi MAX v(out_p) FROM=$&tstart TO=$&tstop
meas tran lo MIN v(out_p) FROM=$&tstart TO=$&tstop
meas tran iavg AVG i(Vdut) FROM=$&tstart TO=$&tstop

let ok = 1
if tckr <= 0 | tckf <= 0 | toutr <= 0 | toutf <= 0 | trefr <= 0 | treff <= 0 | trefnr <= 0
  let ok = 0
end
if hi <= 0 | lo <= 0 | iavg >= 0
  let ok = 0
end
if ok > 0
  let swing = (hi - lo)*1e3
  let delay = 0.5*(toutr - tckr + toutf - tckf)*1e12
  let dnps = (trefnr - tckf)*1e12
  let cnps = (trefnr - toutf)*1e12
  let duty = 100*(treff - trefr)/1.876n
  let pw = -iavg*v(vddut)[0]*1e3
  echo swing_mv = $&swing
  echo delay_ps = $&delay
  echo ref_n_delay_ps = $&dnps
  echo out_to_ref_n_ps = $&cnps
  echo duty_pct = $&duty
  echo power_mw = $&pw
else
  echo rx bench: measurement missing
end

* STANDBY
alter Ven dc=0
op
let isb = -i(Vdut)*1e6
echo standby_ua = $&isb
.endc
.end
