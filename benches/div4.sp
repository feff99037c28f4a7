Divide-by-four clock at 600 MHz

.param per=1.6667n
.param tedge=40p
.param ten=5.1n
.csparam per={per}
.csparam ten={ten}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut1 vdd1 0 {vdd}
Vdut2 vdd2 0 {vdd}

* REFERENCE DRIVE
Vsrc src 0 PULSE(0 {vdd} 0.2n {tedge} {tedge} {per/2-tedge} {per})
Rsrc src ref_in 50
Cin ref_in 0 5f
XD1 ref1 ref_in vdd 0 sg13g2_inv_1
XD2 ref2 ref_in vdd 0 sg13g2_inv_1
Cw1 ref1 0 5f
Cw2 ref2 0 5f

* ENABLES
* en1 rises late in a ref high phase, so the first clock is a runt.
Ven1 en1 0 PWL(0 0 {ten} 0 {ten+50p} {vdd})
Ven2 en2 0 {vdd}

* DEVICES UNDER TEST
Xdut1 ref1 en1 clk1 vdd1 0 dll_div4
Xdut2 ref2 en2 clk2 vdd2 0 dll_div4

* CLOCK TREE LOADS
Ct1 clk1 0 20f
XB1 tree1 clk1 vdd 0 sg13g2_buf_4
Ct2 clk2 0 20f
XB2 tree2 clk2 vdd 0 sg13g2_buf_4
Ctr1 tree1 0 50f
Ctr2 tree2 0 50f

* INITIAL STATES
* Instance 1 starts against its reset, instance 2 in a state with every node at mid-rail.
.ic v(xdut1.a)=1.2 v(xdut1.b)=1.2 v(xdut1.a_bar)=0 v(xdut1.b_bar)=0
.ic v(xdut2.a)=0.6 v(xdut2.b)=0.6 v(xdut2.a_x)=0.6 v(xdut2.a_y)=0.6
.ic v(xdut2.b_x)=0.6 v(xdut2.b_y)=0.6 v(xdut2.a_bar)=0.6 v(xdut2.b_bar)=0.6

.control
set num_threads=1

* STANDBY
op
let sbna = -i(Vdut1)*1e9
set standby = "$&sbna"

let tstop = ten + 28*per
tran 2p $&tstop
let half = 0.5*v(vdd1)[0]

* HOLD
let tenx = ten
let hold = -1
meas tran hold MAX v(clk1) FROM=0.5n TO=$&tenx

* Instance 1: edges after en, period and duty from the 4th to 7th rising edges
let e1 = -1
let e2 = -1
let e3 = -1
let e4 = -1
let e5 = -1
let e6 = -1
let e7 = -1
let f5 = -1
meas tran e1 WHEN v(clk1)=$&half RISE=1 TD=$&tenx
meas tran e2 WHEN v(clk1)=$&half RISE=2 TD=$&tenx
meas tran e3 WHEN v(clk1)=$&half RISE=3 TD=$&tenx
meas tran e4 WHEN v(clk1)=$&half RISE=4 TD=$&tenx
meas tran e5 WHEN v(clk1)=$&half RISE=5 TD=$&tenx
meas tran e6 WHEN v(clk1)=$&half RISE=6 TD=$&tenx
meas tran e7 WHEN v(clk1)=$&half RISE=7 TD=$&tenx
meas tran f5 WHEN v(clk1)=$&half FALL=1 TD=$&e5
let r1 = -1
let r2 = -1
meas tran r1 WHEN v(ref1)=$&half RISE=1 TD=$&e4
meas tran r2 WHEN v(ref1)=$&half RISE=13 TD=$&e4
let iavg = 0
meas tran iavg AVG i(Vdut1) FROM=$&e4 TO=$&e7

* Instance 2: power-up with en high. The output may cross once while the mid-rail
* state resolves, so its edges are counted from 1 ns.
let g1 = -1
let g2 = -1
let g3 = -1
let g4 = -1
let g5 = -1
meas tran g1 WHEN v(clk2)=$&half RISE=1 TD=1n
meas tran g2 WHEN v(clk2)=$&half RISE=2 TD=1n
meas tran g3 WHEN v(clk2)=$&half RISE=3 TD=1n
meas tran g4 WHEN v(clk2)=$&half RISE=4 TD=1n
meas tran g5 WHEN v(clk2)=$&half RISE=5 TD=1n

let ok = 1
if hold < 0 | e7 <= 0 | f5 <= 0 | r2 <= 0 | iavg >= 0 | g5 <= 0
  let ok = 0
end
if ok > 0
  let tref = (r2 - r1)/12
  let tclk = (e7 - e4)/3
  let ratio = tclk/tref
  let duty = 100*(f5 - e5)/tclk
  let pw = -iavg*v(vdd1)[0]*1e6

* Start: held low while en is low, first edge within six reference periods of en,
* then every period within 2% of four reference periods.
  let start = 1
  if hold > 0.1*v(vdd1)[0]
    let start = 0
  end
  if e1 - tenx > 6*tref | g1 > 6*tref + 1n
    let start = 0
  end
  let d1 = abs((e2 - e1)/(4*tref) - 1)
  let d2 = abs((e3 - e2)/(4*tref) - 1)
  let d3 = abs((e4 - e3)/(4*tref) - 1)
  let d4 = abs((g2 - g1)/(4*tref) - 1)
  let d5 = abs((g3 - g2)/(4*tref) - 1)
  let d6 = abs((g4 - g3)/(4*tref) - 1)
  let d7 = abs((g5 - g4)/(4*tref) - 1)
  if d1 > 0.02 | d2 > 0.02 | d3 > 0.02 | d4 > 0.02 | d5 > 0.02 | d6 > 0.02 | d7 > 0.02
    let start = 0
  end

* Wake: from en crossing mid-rail to the first rising edge that opens a period of four
* reference periods.
  let tfirst = -1
  if d3 <= 0.02
    let tfirst = e3
  end
  if d2 <= 0.02
    let tfirst = e2
  end
  if d1 <= 0.02
    let tfirst = e1
  end
  let start_ns = (tfirst - tenx - 25e-12)*1e9
  if tfirst < 0
    let start = 0
    echo "div4 bench: no correct period within three edges of en"
  else
    echo start_ns = $&start_ns
  end

  echo ratio = $&ratio
  echo duty_pct = $&duty
  echo power_uw = $&pw
  echo start_ok = $&start
  echo standby_na = $standby
else
  echo div4 bench: measurement missing
end
.endc
.end
