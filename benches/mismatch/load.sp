Phase load of the converters and interpolator pairs, band 0 at vlo at 400 MHz

.include analog/dll_line.sp

.param per=2.5n

* SUPPLIES
Vdd vdd 0 {vdd}

* BIAS
Ven en_s 0 {vdd}
Ren en_s en 1k
Vctl ctl_s 0 {0.32*vdd}
Rctl ctl_s vctl 1k
Xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias
XLAD vhi vlo 0 rppd w=1u l=81.9u b=0 $ the 63 unit segments of dll_dac in one

* BAND 0
Rb0 band0 0 1k
Rb1 band1 0 1k
Rb2 band2 0 1k

* CML CLOCK
* Each line has its own 2 kOhm source like a stage output, as in the line bench.
Vinp srcp 0 pulse({vdd-0.4} {vdd} 0.2n 40p 40p {per/2-40p} {per})
Vinn srcn 0 pulse({vdd} {vdd-0.4} 0.2n 40p 40p {per/2-40p} {per})
Rlp srcp in_p 2k
Rln srcn in_n 2k
Rbp srcp bin_p 2k
Rbn srcn bin_n 2k

* LINE WITH THE TOP'S PHASE LOADS
* Every pair drives one converter (guard or PFD) and every phase two interpolator inputs.
* The converters and the interpolator hang on ph1_p through a 0 V source that counts
* their charge. Code 0 puts the whole interpolator tail on the ph1 pair, the heaviest state
* of a phase's two interpolator inputs.
Xline in_p in_n ifast islow vtail band0 band1 band2 ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n vdd 0 dll_line
Vcount ph1_p ph1_p_load 0
Xconv1 ph1_p_load ph1_n vtail conv1 vdd 0 dll_c2c
Xconv2 ph2_p ph2_n vtail conv2 vdd 0 dll_c2c
Xconv3 ph3_p ph3_n vtail conv3 vdd 0 dll_c2c
Xconv4 ph4_p ph4_n vtail conv4 vdd 0 dll_c2c
Cconv1 conv1 0 5f
Cconv2 conv2 0 5f
Cconv3 conv3 0 5f
Cconv4 conv4 0 5f
Vcode code 0 0
Xpi ph1_p_load ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n code code code code code code code en vtail dqs_clk vdd 0 dll_pi
Cdqs dqs_clk 0 30f

* BARE LINE
* The same line with its wires and stage inputs only.
Xbare bin_p bin_n ifast islow vtail band0 band1 band2 b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n vdd 0 dll_line

.control
set num_threads=1
let per = 2.5e-9
let wlo = 0
let delay = -1
let bare = -1
let cload = -1

* WINDOW
op
let wlo = v(vlo)
destroy
alter Vctl dc = $&wlo

* DELAYS AND CHARGE
* Each line's delay is the mean of the rising and falling in to ph4 delays of the second
* cycle, as in the line bench. The charge into the loads of ph1_p over its rising edge of
* the second cycle, from a quarter period before its crossing to a quarter period after,
* over the voltage step in that window gives their mean capacitance over the edge.
tran 5p 6.4n
let ind = v(in_p) - v(in_n)
let outd = v(ph4_p) - v(ph4_n)
let bind = v(bin_p) - v(bin_n)
let boutd = v(b4_p) - v(b4_n)
let dr = -1
let df = -1
let br = -1
let bf = -1
meas tran dr trig ind val=0 rise=2 targ outd val=0 rise=1 td=2.7n
meas tran df trig ind val=0 fall=2 targ outd val=0 fall=1 td=3.95n
meas tran br trig bind val=0 rise=2 targ boutd val=0 rise=1 td=2.7n
meas tran bf trig bind val=0 fall=2 targ boutd val=0 fall=1 td=3.95n
let d1 = v(ph1_p) - v(ph1_n)
let t1 = -1
meas tran t1 when d1=0 rise=1 td=2.7n
if t1 > 0
  let ta = t1 - per/4
  let tb = t1 + per/4
  let q = -1
  let va = -1
  let vb = -1
  meas tran q integ i(Vcount) from=$&ta to=$&tb
  meas tran va find v(ph1_p) at=$&ta
  meas tran vb find v(ph1_p) at=$&tb
  if vb > va + 0.3
    let cload = 1e15*q/(vb - va)
  end
end
if dr > 0 & df > 0 & br > 0 & bf > 0 & cload > 0
  let delay = (dr + df)/2*1e12
  let bare = (br + bf)/2*1e12
  let cost = delay - bare
  echo band0_vlo_ps = $&delay
  echo band0_vlo_bare_ps = $&bare
  echo load_delay_ps = $&cost
  echo phase_load_ff = $&cload
else
  echo phase_load: a crossing or the charge window is missing
end
.endc
.end
