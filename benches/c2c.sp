CML-to-CMOS converter at 533 MHz

.param per=1.876n
.param vhi={vdd}
.param vlo={vdd-0.4}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vdut vddut 0 {vdd}
Ibias vdd vtail 25u
XMB vtail vtail 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit diode sets vtail
Cbias vtail 0 1p

* CML DRIVE
Vp srcp 0 PULSE({vlo} {vhi} 0.2n 40p 40p {per/2-40p} {per})
Vn srcn 0 PULSE({vhi} {vlo} 0.2n 40p 40p {per/2-40p} {per})
Rp srcp in_p 1.6k
Rn srcn in_n 1.6k
Cwp in_p 0 5f
Cwn in_n 0 5f

* DEVICE UNDER TEST
Xdut in_p in_n vtail out vddut 0 dll_c2c

* LOAD
Cwo out 0 5f
Xload q qn out qn vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
tran 1p 12n
let vd = v(in_p) - v(in_n)
let half = 0.5*v(vddut)[0]

let tr = -1
let tf = -1
let pw = -1
meas tran tr TRIG vd VAL=0 RISE=4 TARG v(out) VAL=$&half RISE=4
meas tran tf TRIG vd VAL=0 FALL=4 TARG v(out) VAL=$&half FALL=4
meas tran iavg AVG i(Vdut) FROM=5.828n TO=11.456n
let pw = -iavg*v(vddut)[0]

if tr > 0 & tf > 0 & pw > 0
  let trps = tr*1e12
  let tfps = tf*1e12
  let pwuw = pw*1e6
  echo delay_rise_ps = $&trps
  echo delay_fall_ps = $&tfps
  echo power_uw = $&pwuw
else
  echo c2c bench: measurement missing
end
.endc
.end
