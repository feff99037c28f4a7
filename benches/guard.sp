Harmonic-lock guard patterns at 533 MHz

.param per=1.876n
.param stage={per/8}
.param vhi={vdd}
.param vlo={vdd-0.4}
.param t0=0.3n

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd vtail 25u
XMB vtail vtail 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit diode sets vtail
Cbias vtail 0 1p

* REFERENCE THROUGH THE RECEIVER CONVERTER
Vrp srp 0 PULSE({vlo} {vhi} {t0} 40p 40p {per/2-40p} {per})
Vrn srn 0 PULSE({vhi} {vlo} {t0} 40p 40p {per/2-40p} {per})
Rrp srp refc_p 1.6k
Rrn srn refc_n 1.6k
Crp refc_p 0 5f
Crn refc_n 0 5f
Xrx refc_p refc_n vtail ref vdd 0 dll_c2c
Cref ref 0 5f

* LINE PHASES AT THE CML LEVEL
V1p s1p 0 PULSE({vlo} {vhi} {t0+stage} 40p 40p {per/2-40p} {per})
V1n s1n 0 PULSE({vhi} {vlo} {t0+stage} 40p 40p {per/2-40p} {per})
V2p s2p 0 PULSE({vlo} {vhi} {t0+2*stage} 40p 40p {per/2-40p} {per})
V2n s2n 0 PULSE({vhi} {vlo} {t0+2*stage} 40p 40p {per/2-40p} {per})
V3p s3p 0 PULSE({vlo} {vhi} {t0+3*stage} 40p 40p {per/2-40p} {per})
V3n s3n 0 PULSE({vhi} {vlo} {t0+3*stage} 40p 40p {per/2-40p} {per})
R1p s1p ph1_p 1.6k
R1n s1n ph1_n 1.6k
R2p s2p ph2_p 1.6k
R2n s2n ph2_n 1.6k
R3p s3p ph3_p 1.6k
R3n s3n ph3_n 1.6k
C1p ph1_p 0 5f
C1n ph1_n 0 5f
C2p ph2_p 0 5f
C2n ph2_n 0 5f
C3p ph3_p 0 5f
C3n ph3_n 0 5f

* DEVICE UNDER TEST
Xdut ref ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n vtail guard0 guard1 guard2 vdd 0 dll_guard

* SYNCHRONISER LOADS
Cg0 guard0 0 5f
Cg1 guard1 0 5f
Cg2 guard2 0 5f
Xs0 q0 clk guard0 vdd vdd 0 sg13g2_dfrbpq_1
Xs1 q1 clk guard1 vdd vdd 0 sg13g2_dfrbpq_1
Xs2 q2 clk guard2 vdd vdd 0 sg13g2_dfrbpq_1
Rclk clk 0 1k $ synchroniser clock held low, only its D load matters

.control
set num_threads=1
set correct = -1
set false = -1

* LINE AT T/2, THEN AT 3T/2
foreach d 234.5p 703.5p
  alterparam stage=$d
  reset
  tran 1p 9n
  let half = 0.5*v(vdd)[0]
  let probe = 0.3n + 3.5*1.876n
  let g0 = -1
  let g1 = -1
  let g2 = -1
  meas tran g0 FIND v(guard0) AT=$&probe
  meas tran g1 FIND v(guard1) AT=$&probe
  meas tran g2 FIND v(guard2) AT=$&probe
  if g0 > -0.5 & g1 > -0.5 & g2 > -0.5
    let pattern = (g0 gt half) + 2*(g1 gt half) + 4*(g2 gt half)
    let stage = $d
    if stage < 0.5n
      set correct = $&pattern
    else
      set false = $&pattern
    end
  end
end

let c = $correct
let f = $false
if c >= 0 & f >= 0
  echo correct_lock_pattern = $correct
  echo false_lock_pattern = $false
else
  echo guard bench: measurement missing
end
.endc
.end
