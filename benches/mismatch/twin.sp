Twin converters on one stage-output edge, skew between their rising outputs

.param per=1.876173n
.param tramp=500p

* SUPPLIES AND BIAS
* Two unit diodes at 50 uA give vtail. Both converters share it, so its own offset
* moves them alike.
Vdd vdd 0 {vdd}
Ibias vdd vtail 50u
XMB1 vtail vtail 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMB2 vtail vtail 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cbias vtail 0 1p

* INPUT
* A source through the stage's 1.33 kOhm output load, with about 40 fF on each side,
* gives ph4's differential slope at slow (about 1.5 V/ns).
Vp sp 0 pulse({vdd-0.4} {vdd} 0.5n {tramp} {tramp} {per/2-tramp} {per})
Vn sn 0 pulse({vdd} {vdd-0.4} 0.5n {tramp} {tramp} {per/2-tramp} {per})
Rp sp in_p 1.33k
Rn sn in_n 1.33k
XCp in_p 0 cap_cmim w=5.16u l=5.16u
XCn in_n 0 cap_cmim w=5.16u l=5.16u

* CONVERTERS
* Each output carries the load of a PFD edge cell's clock input.
XA in_p in_n vtail out_a vdd 0 dll_c2c
XB in_p in_n vtail out_b vdd 0 dll_c2c
XLA1 la1 out_a vdd 0 sg13g2_inv_1
XLA2 la2 out_a vdd 0 sg13g2_inv_2
XLB1 lb1 out_b vdd 0 sg13g2_inv_1
XLB2 lb2 out_b vdd 0 sg13g2_inv_2

.control
set num_threads=1
tran 2p 4.5n
let half = 0.5*v(vdd)[0]
let ind = v(in_p) - v(in_n)
let ta = -1
let tb = -1
let tin = -1
let r1 = -1
let r2 = -1
meas tran tin when ind=0 rise=2
meas tran ta when v(out_a)=$&half rise=2
meas tran tb when v(out_b)=$&half rise=2
meas tran r1 when ind=-0.2 rise=2
meas tran r2 when ind=0.2 rise=2
if tin > 0 & ta > tin & tb > tin & r2 > r1 & r1 > 0
  let skew = (ta - tb)*1e12
  let delay = (ta - tin)*1e12
  let slope = 0.4e-9/(r2 - r1)
  echo skew_ps = $&skew
  echo delay_ps = $&delay
  echo input_slope_v_per_ns = $&slope
else
  echo twin: a crossing is missing
end
.endc
.end
