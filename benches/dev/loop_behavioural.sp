Behavioural DLL loop at 533 MHz, bench-only development aid
* Ideal elements throughout: this deck never enters the IP. It fixes the loop's
* arithmetic (first order, per-cycle gain near 0.094) before the transistor loop.

.param fref=533.33e6 period={1/fref}
.param d13=80p d2=192p kx=2.67 vmid=0.375 cloop=2p icp=92u
.param cst=10f vth=0.6

* REFERENCE
Vck ck 0 pulse(0 1.2 0 40p 40p {period/2-40p} {period})
Bref_n ref_n 0 v=1.2-v(ck)

* LINE: four stages of d1 + x d2 + d3, each an RC with a restoring tanh
Bx x 0 v=max(0.02, min(0.98, 0.5+kx*(v(vctl)-vmid)))
Bdel dstage 0 v=d13+v(x)*d2
B1 n1 0 i=-(v(ck)-v(n1))*cst/(v(dstage)/0.693)
C1 n1 0 {cst}
Bs1 s1 0 v=0.6+0.6*tanh((v(n1)-vth)*40)
B2 n2 0 i=-(v(s1)-v(n2))*cst/(v(dstage)/0.693)
C2 n2 0 {cst}
Bs2 s2 0 v=0.6+0.6*tanh((v(n2)-vth)*40)
B3 n3 0 i=-(v(s2)-v(n3))*cst/(v(dstage)/0.693)
C3 n3 0 {cst}
Bs3 s3 0 v=0.6+0.6*tanh((v(n3)-vth)*40)
B4 n4 0 i=-(v(s3)-v(n4))*cst/(v(dstage)/0.693)
C4 n4 0 {cst}
Bs4 ph4 0 v=0.6+0.6*tanh((v(n4)-vth)*40)

* PFD: two flip-flops with a delayed reset, released on ref_n
Aadc [ref_n ph4] [dref dph4] adc1
.model adc1 adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
Ahi [one_in] [one] adchi
Vone one_in 0 1.2
.model adchi adc_bridge(in_low=0.5 in_high=0.7)
Aup one dph4 zero rst up upb dff1
Adn one dref zero rst dn dnb dff1
.model dff1 d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p ic=0)
Aand [up dn] both and1
.model and1 d_and(rise_delay=150p fall_delay=20p)
Aor [both nrel] rst or1
.model or1 d_or(rise_delay=10p fall_delay=10p)
Arel one dref zero zero rel relb dff1
Ainv rel nrel inv1
.model inv1 d_inverter(rise_delay=10p fall_delay=10p)
Azero [zero_in] [zero] adclo
Vzero zero_in 0 0
.model adclo adc_bridge(in_low=0.5 in_high=0.7)
Adac [up dn] [vup vdn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* PUMP AND LOOP CAPACITOR
Bcp vctl 0 i=-icp*(v(vup)-v(vdn))
Cl vctl 0 {cloop}
* preset: start 150 ps of line delay short of T/2
.ic v(vctl)=0.416

.control
set num_threads=1
option method=trap
tran 2p 280n uic
meas tran tph4 when v(ph4)=0.6 rise=140
meas tran tck when v(ck)=0.6 fall=140
let err = (tph4 - tck)*1e12
echo "behavioural.phase_error_ps = $&err"
wrdata loop_behavioural.txt v(ck) v(ph4) v(vctl)
.endc
.end
