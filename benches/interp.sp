Phase interpolator over all 128 codes at 533 MHz, driven by the delay line

.include analog/dll_line.sp

.param per=1.876173n
.param band=2
.param vctl_set=0.4
.param tshift=1u

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vddut 0 {vdd}

* BIAS
Ven en_src 0 {vdd}
Ren en_src en 1k
Vctl vctl_src 0 {vctl_set}
Rctl vctl_src vctl 10k
Cctl vctl 0 2p
Xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias

* BAND
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)}
Vb0 bsrc0 0 {b0*vdd}
Vb1 bsrc1 0 {b1*vdd}
Vb2 bsrc2 0 {b2*vdd}
Rb0 bsrc0 band0 1k
Rb1 bsrc1 band1 1k
Rb2 bsrc2 band2 1k

* CML CLOCK
* 2 kOhm source, like the receiver's output.
Vinp srcp 0 PULSE({vdd-0.4} {vdd} 0.2n 40p 40p {per/2-40p} {per})
Vinn srcn 0 PULSE({vdd} {vdd-0.4} 0.2n 40p 40p {per/2-40p} {per})
Rsp srcp in_p 2k
Rsn srcn in_n 2k

* LINE
Xline in_p in_n ifast islow vtail band0 band1 band2 ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n vdd 0 dll_line

* PHASE DETECTOR AND GUARD CONVERTERS
* Every phase also drives one converter in the loop.
Xconv1 ph1_p ph1_n vtail conv1 vdd 0 dll_c2c
Xconv2 ph2_p ph2_n vtail conv2 vdd 0 dll_c2c
Xconv3 ph3_p ph3_n vtail conv3 vdd 0 dll_c2c
Xconv4 ph4_p ph4_n vtail conv4 vdd 0 dll_c2c
Cconv1 conv1 0 5f
Cconv2 conv2 0 5f
Cconv3 conv3 0 5f
Cconv4 conv4 0 5f

* CODE RAMP
* Code i is applied at tshift + i*(2T + T/128), so every code's output edge keeps the same place
* against its code change. tshift is set from an alignment run.
Vc0 src0 0 PWL(0 0 3.76700n 0 3.80700n {vdd} 7.53401n {vdd} 7.57401n 0 11.30101n 0 11.34101n {vdd}
+ 15.06801n {vdd} 15.10801n 0 18.83502n 0 18.87502n {vdd} 22.60202n {vdd} 22.64202n 0 26.36903n 0 26.40903n {vdd}
+ 30.13603n {vdd} 30.17603n 0 33.90303n 0 33.94303n {vdd} 37.67004n {vdd} 37.71004n 0 41.43704n 0 41.47704n {vdd}
+ 45.20404n {vdd} 45.24404n 0 48.97105n 0 49.01105n {vdd} 52.73805n {vdd} 52.77805n 0 56.50505n 0 56.54505n {vdd}
+ 60.27206n {vdd} 60.31206n 0 64.03906n 0 64.07906n {vdd} 67.80606n {vdd} 67.84606n 0 71.57307n 0 71.61307n {vdd}
+ 75.34007n {vdd} 75.38007n 0 79.10708n 0 79.14708n {vdd} 82.87408n {vdd} 82.91408n 0 86.64108n 0 86.68108n {vdd}
+ 90.40809n {vdd} 90.44809n 0 94.17509n 0 94.21509n {vdd} 97.94209n {vdd} 97.98209n 0 101.70910n 0 101.74910n {vdd}
+ 105.47610n {vdd} 105.51610n 0 109.24310n 0 109.28310n {vdd} 113.01011n {vdd} 113.05011n 0 116.77711n 0 116.81711n {vdd}
+ 120.54412n {vdd} 120.58412n 0 124.31112n 0 124.35112n {vdd} 128.07812n {vdd} 128.11812n 0 131.84513n 0 131.88513n {vdd}
+ 135.61213n {vdd} 135.65213n 0 139.37913n 0 139.41913n {vdd} 143.14614n {vdd} 143.18614n 0 146.91314n 0 146.95314n {vdd}
+ 150.68014n {vdd} 150.72014n 0 154.44715n 0 154.48715n {vdd} 158.21415n {vdd} 158.25415n 0 161.98115n 0 162.02115n {vdd}
+ 165.74816n {vdd} 165.78816n 0 169.51516n 0 169.55516n {vdd} 173.28217n {vdd} 173.32217n 0 177.04917n 0 177.08917n {vdd}
+ 180.81617n {vdd} 180.85617n 0 184.58318n 0 184.62318n {vdd} 188.35018n {vdd} 188.39018n 0 192.11718n 0 192.15718n {vdd}
+ 195.88419n {vdd} 195.92419n 0 199.65119n 0 199.69119n {vdd} 203.41819n {vdd} 203.45819n 0 207.18520n 0 207.22520n {vdd}
+ 210.95220n {vdd} 210.99220n 0 214.71921n 0 214.75921n {vdd} 218.48621n {vdd} 218.52621n 0 222.25321n 0 222.29321n {vdd}
+ 226.02022n {vdd} 226.06022n 0 229.78722n 0 229.82722n {vdd} 233.55422n {vdd} 233.59422n 0 237.32123n 0 237.36123n {vdd}
+ 241.08823n {vdd} 241.12823n 0 244.85523n 0 244.89523n {vdd} 248.62224n {vdd} 248.66224n 0 252.38924n 0 252.42924n {vdd}
+ 256.15624n {vdd} 256.19624n 0 259.92325n 0 259.96325n {vdd} 263.69025n {vdd} 263.73025n 0 267.45726n 0 267.49726n {vdd}
+ 271.22426n {vdd} 271.26426n 0 274.99126n 0 275.03126n {vdd} 278.75827n {vdd} 278.79827n 0 282.52527n 0 282.56527n {vdd}
+ 286.29227n {vdd} 286.33227n 0 290.05928n 0 290.09928n {vdd} 293.82628n {vdd} 293.86628n 0 297.59328n 0 297.63328n {vdd}
+ 301.36029n {vdd} 301.40029n 0 305.12729n 0 305.16729n {vdd} 308.89430n {vdd} 308.93430n 0 312.66130n 0 312.70130n {vdd}
+ 316.42830n {vdd} 316.46830n 0 320.19531n 0 320.23531n {vdd} 323.96231n {vdd} 324.00231n 0 327.72931n 0 327.76931n {vdd}
+ 331.49632n {vdd} 331.53632n 0 335.26332n 0 335.30332n {vdd} 339.03032n {vdd} 339.07032n 0 342.79733n 0 342.83733n {vdd}
+ 346.56433n {vdd} 346.60433n 0 350.33133n 0 350.37133n {vdd} 354.09834n {vdd} 354.13834n 0 357.86534n 0 357.90534n {vdd}
+ 361.63235n {vdd} 361.67235n 0 365.39935n 0 365.43935n {vdd} 369.16635n {vdd} 369.20635n 0 372.93336n 0 372.97336n {vdd}
+ 376.70036n {vdd} 376.74036n 0 380.46736n 0 380.50736n {vdd} 384.23437n {vdd} 384.27437n 0 388.00137n 0 388.04137n {vdd}
+ 391.76837n {vdd} 391.80837n 0 395.53538n 0 395.57538n {vdd} 399.30238n {vdd} 399.34238n 0 403.06939n 0 403.10939n {vdd}
+ 406.83639n {vdd} 406.87639n 0 410.60339n 0 410.64339n {vdd} 414.37040n {vdd} 414.41040n 0 418.13740n 0 418.17740n {vdd}
+ 421.90440n {vdd} 421.94440n 0 425.67141n 0 425.71141n {vdd} 429.43841n {vdd} 429.47841n 0 433.20541n 0 433.24541n {vdd}
+ 436.97242n {vdd} 437.01242n 0 440.73942n 0 440.77942n {vdd} 444.50642n {vdd} 444.54642n 0 448.27343n 0 448.31343n {vdd}
+ 452.04043n {vdd} 452.08043n 0 455.80744n 0 455.84744n {vdd} 459.57444n {vdd} 459.61444n 0 463.34144n 0 463.38144n {vdd}
+ 467.10845n {vdd} 467.14845n 0 470.87545n 0 470.91545n {vdd} 474.64245n {vdd} 474.68245n 0 478.40946n 0 478.44946n {vdd}) td={tshift}
Vc1 src1 0 PWL(0 0 7.53401n 0 7.57401n {vdd} 15.06801n {vdd} 15.10801n 0 22.60202n 0 22.64202n {vdd}
+ 30.13603n {vdd} 30.17603n 0 37.67004n 0 37.71004n {vdd} 45.20404n {vdd} 45.24404n 0 52.73805n 0 52.77805n {vdd}
+ 60.27206n {vdd} 60.31206n 0 67.80606n 0 67.84606n {vdd} 75.34007n {vdd} 75.38007n 0 82.87408n 0 82.91408n {vdd}
+ 90.40809n {vdd} 90.44809n 0 97.94209n 0 97.98209n {vdd} 105.47610n {vdd} 105.51610n 0 113.01011n 0 113.05011n {vdd}
+ 120.54412n {vdd} 120.58412n 0 128.07812n 0 128.11812n {vdd} 135.61213n {vdd} 135.65213n 0 143.14614n 0 143.18614n {vdd}
+ 150.68014n {vdd} 150.72014n 0 158.21415n 0 158.25415n {vdd} 165.74816n {vdd} 165.78816n 0 173.28217n 0 173.32217n {vdd}
+ 180.81617n {vdd} 180.85617n 0 188.35018n 0 188.39018n {vdd} 195.88419n {vdd} 195.92419n 0 203.41819n 0 203.45819n {vdd}
+ 210.95220n {vdd} 210.99220n 0 218.48621n 0 218.52621n {vdd} 226.02022n {vdd} 226.06022n 0 233.55422n 0 233.59422n {vdd}
+ 241.08823n {vdd} 241.12823n 0 248.62224n 0 248.66224n {vdd} 256.15624n {vdd} 256.19624n 0 263.69025n 0 263.73025n {vdd}
+ 271.22426n {vdd} 271.26426n 0 278.75827n 0 278.79827n {vdd} 286.29227n {vdd} 286.33227n 0 293.82628n 0 293.86628n {vdd}
+ 301.36029n {vdd} 301.40029n 0 308.89430n 0 308.93430n {vdd} 316.42830n {vdd} 316.46830n 0 323.96231n 0 324.00231n {vdd}
+ 331.49632n {vdd} 331.53632n 0 339.03032n 0 339.07032n {vdd} 346.56433n {vdd} 346.60433n 0 354.09834n 0 354.13834n {vdd}
+ 361.63235n {vdd} 361.67235n 0 369.16635n 0 369.20635n {vdd} 376.70036n {vdd} 376.74036n 0 384.23437n 0 384.27437n {vdd}
+ 391.76837n {vdd} 391.80837n 0 399.30238n 0 399.34238n {vdd} 406.83639n {vdd} 406.87639n 0 414.37040n 0 414.41040n {vdd}
+ 421.90440n {vdd} 421.94440n 0 429.43841n 0 429.47841n {vdd} 436.97242n {vdd} 437.01242n 0 444.50642n 0 444.54642n {vdd}
+ 452.04043n {vdd} 452.08043n 0 459.57444n 0 459.61444n {vdd} 467.10845n {vdd} 467.14845n 0 474.64245n 0 474.68245n {vdd}) td={tshift}
Vc2 src2 0 PWL(0 0 15.06801n 0 15.10801n {vdd} 30.13603n {vdd} 30.17603n 0 45.20404n 0 45.24404n {vdd}
+ 60.27206n {vdd} 60.31206n 0 75.34007n 0 75.38007n {vdd} 90.40809n {vdd} 90.44809n 0 105.47610n 0 105.51610n {vdd}
+ 120.54412n {vdd} 120.58412n 0 135.61213n 0 135.65213n {vdd} 150.68014n {vdd} 150.72014n 0 165.74816n 0 165.78816n {vdd}
+ 180.81617n {vdd} 180.85617n 0 195.88419n 0 195.92419n {vdd} 210.95220n {vdd} 210.99220n 0 226.02022n 0 226.06022n {vdd}
+ 241.08823n {vdd} 241.12823n 0 256.15624n 0 256.19624n {vdd} 271.22426n {vdd} 271.26426n 0 286.29227n 0 286.33227n {vdd}
+ 301.36029n {vdd} 301.40029n 0 316.42830n 0 316.46830n {vdd} 331.49632n {vdd} 331.53632n 0 346.56433n 0 346.60433n {vdd}
+ 361.63235n {vdd} 361.67235n 0 376.70036n 0 376.74036n {vdd} 391.76837n {vdd} 391.80837n 0 406.83639n 0 406.87639n {vdd}
+ 421.90440n {vdd} 421.94440n 0 436.97242n 0 437.01242n {vdd} 452.04043n {vdd} 452.08043n 0 467.10845n 0 467.14845n {vdd}) td={tshift}
Vc3 src3 0 PWL(0 0 30.13603n 0 30.17603n {vdd} 60.27206n {vdd} 60.31206n 0 90.40809n 0 90.44809n {vdd}
+ 120.54412n {vdd} 120.58412n 0 150.68014n 0 150.72014n {vdd} 180.81617n {vdd} 180.85617n 0 210.95220n 0 210.99220n {vdd}
+ 241.08823n {vdd} 241.12823n 0 271.22426n 0 271.26426n {vdd} 301.36029n {vdd} 301.40029n 0 331.49632n 0 331.53632n {vdd}
+ 361.63235n {vdd} 361.67235n 0 391.76837n 0 391.80837n {vdd} 421.90440n {vdd} 421.94440n 0 452.04043n 0 452.08043n {vdd}) td={tshift}
Vc4 src4 0 PWL(0 0 60.27206n 0 60.31206n {vdd} 120.54412n {vdd} 120.58412n 0 180.81617n 0 180.85617n {vdd}
+ 241.08823n {vdd} 241.12823n 0 301.36029n 0 301.40029n {vdd} 361.63235n {vdd} 361.67235n 0 421.90440n 0 421.94440n {vdd}) td={tshift}
Vc5 src5 0 PWL(0 0 120.54412n 0 120.58412n {vdd} 241.08823n {vdd} 241.12823n 0 361.63235n 0 361.67235n {vdd}) td={tshift}
Vc6 src6 0 PWL(0 0 241.08823n 0 241.12823n {vdd}) td={tshift}
Rc0 src0 code0 1k
Rc1 src1 code1 1k
Rc2 src2 code2 1k
Rc3 src3 code3 1k
Rc4 src4 code4 1k
Rc5 src5 code5 1k
Rc6 src6 code6 1k
Vpen pen_src 0 {vdd}
Rpen pen_src pen 1k

* DEVICE UNDER TEST
Xdut ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n code0 code1 code2 code3 code4 code5 code6 pen vtail dqs_clk vddut 0 dll_pi

* LOAD
Cwire dqs_clk 0 30f
Xload dqs_load dqs_clk vdd 0 sg13g2_buf_4

.control
set num_threads=1

* Vectors made before the first analysis sit in the constant plot and outlive every transient.
let per = 1.876173e-9
let lsb = per/128
let pitch = 2*per + lsb
let target = pitch - 0.15e-9
let vc = vector(2)
let dl = vector(2)
let tnext = 0
let dfinal = 0
let tfirst = -1
let tshift = 0
let tstop = 0

* LINE AT HALF A PERIOD
* Secant search on vctl for ph4 at T/2 behind the line input, mean of rising and falling edges
* in the fourth cycle. Two end points, then four secant steps.
op
let vc[0] = v(vlo)
let vc[1] = v(vhi)
destroy
let k = 0
while k < 6
  if k < 2
    let vnow = vc[k]
  else
    let vnow = tnext
  end
  alter Vctl dc = $&vnow
  tran 10p 8.2n
  let ind = v(in_p) - v(in_n)
  let outd = v(ph4_p) - v(ph4_n)
  let dr = -1
  let df = -1
  meas tran dr trig ind val=0 rise=4 targ outd val=0 rise=1 td=5.8n
  meas tran df trig ind val=0 fall=4 targ outd val=0 fall=1 td=6.7n
  if k < 2
    let dl[k] = (dr + df)/2
  else
    let tnext = vnow
    let dfinal = (dr + df)/2
  end
  destroy
  if k > 1
    let vc[0] = vc[1]
    let dl[0] = dl[1]
    let vc[1] = vnow
    let dl[1] = dfinal
  end
  let tnext = vc[1] + (per/2 - dl[1])*(vc[1] - vc[0])/(dl[1] - dl[0])
  let k = k + 1
end
let vfinal = vc[1]
let dline = dl[1]*1e12

* ALIGNMENT RUN
* Code 0 only. Its last rising edge before 14 ns fixes tshift so that every code's edge lands
* 0.15 ns before the next code change, 3.6 ns after its own.
alter Vctl dc = $&vfinal
tran 10p 14n
let half = 0.5*v(vddut)[0]
let tbeg = 14e-9 - per
meas tran tedge when v(dqs_clk)=$&half rise=last from=$&tbeg to=14e-9
let tfirst = tedge
destroy
let tshift = tfirst - target
let tstop = tshift + 128*pitch + 0.3e-9

* CODE RAMP RUN
alterparam vctl_set = $&vfinal
alterparam tshift = $&tshift
reset
tran 20p $&tstop
let half = 0.5*v(vddut)[0]
let place = vector(128)
let found = 0
let i = 0
while i < 128
  let tbeg = tshift + i*pitch + target - per/2
  let tend = tbeg + per
  let tedge = -1
  meas tran tedge when v(dqs_clk)=$&half rise=1 from=$&tbeg to=$&tend
  if tedge > tbeg
    let place[i] = tedge - tshift - i*pitch
    let found = found + 1
  end
  let i = i + 1
end

* STEPS
* Step i runs from code i to code i + 1, and step 127 wraps to code 0 one period later.
let step = vector(128)
let i = 0
while i < 128
  let j = i + 1
  if j > 127
    let j = 0
  end
  let s = place[j] - place[i] + lsb
  if s > per/2
    let s = s - per
  end
  if s < -per/2
    let s = s + per
  end
  let step[i] = s
  let i = i + 1
end
let error = abs(step/lsb - 1)
let dnl = vecmax(error)
let monotonic = 1
if vecmin(step) <= 0
  let monotonic = 0
end
let smin = vecmin(step)*1e12
let smax = vecmax(step)*1e12
let pmin = vecmin(place)*1e9
let pmax = vecmax(place)*1e9

echo line set to $&dline ps at vctl $&vfinal V
if found = 128
  echo monotonic = $&monotonic
  echo dnl_lsb = $&dnl
  echo steps from $&smin to $&smax ps, edges $&pmin to $&pmax ns after their code change
  let i = 0
  while i < 128
    let sp = step[i]*1e12
    echo step $&i $&sp
    let i = i + 1
  end
else
  echo interp bench: only $&found of 128 edges found
end
.endc
.end
