dll_bias testbench: vctl sweep with four stages of tail mirrors, and the enable transient

* SUPPLIES
Vsup vdd 0 {vdd}
Vdut vddb vdd 0
Ven en_s 0 pwl(0 0 10n 0 10.1n {vdd})
Venh en_h en_s dc 0
Ren en_h en 100
Vctl vc_s 0 dc {0.3*vdd}
Rctl vc_s vctl 1k

XDUT en vctl ifast islow vmid vtail vcp vlo vhi vddb 0 dll_bias

* DAC LADDER
XLAD vhi vlo 0 rppd w=0.5u l=47u b=0
CLH vhi 0 0.2p
CLL vlo 0 0.2p

* TAIL LOADS
* One tail of each kind carries an ammeter.
.include benches/tail_loads.sp
Vat vdd at 0
Vaf vdd af 0
Vas vdd as 0
Vap vdd ap 0
Xloads vdd at af as ap vtail ifast islow vcp ip_tail_loads

* STAGE AT THE REPLICA'S BIAS
* A line stage with its fast gate held switched (in_p at vdd, in_n a third of vdd lower) on
* buffered copies of vtail, ifast and islow, so that it adds no load to the bias under test.
Estv stv 0 vtail 0 1
Rstv stv vtail_st 1k
Estf stf 0 ifast 0 1
Rstf stf ifast_st 1k
Ests sts 0 islow 0 1
Rsts sts islow_st 1k
Vsti sti 0 {vdd*2/3}
Rsti sti in_n_st 1k
Rstp vdd in_p_st 1k
Xstage in_p_st in_n_st ifast_st islow_st vtail_st 0 0 0 out_p_st out_n_st vdd 0 dll_stage

.control
set num_threads=1

* ENABLE TRANSIENT
tran 20p 80n
let iu_t = i(vat)/4
let iu_f = i(vaf)/4
let iu_s = i(vas)/4
let last = length(time) - 1
let ft = iu_t[last]
let ff = iu_f[last]
let fs = iu_s[last]
let bad = (abs(iu_t - ft) gt 0.01*abs(ft)) + (abs(iu_f - ff) gt 0.01*abs(ff)) + (abs(iu_s - fs) gt 0.01*abs(fs))
let late = (bad gt 0)*time
let settle_ns = (vecmax(late) - 10.05n)*1e9
if vecmax(late) gt 79n
  echo "error: enable transient not settled by the end of the run"
  let settle_ns = 999
end
set settle = "$&settle_ns"
let vt_final = v(vtail)[last]
let after = time gt 10.05n
let overshoot_pct = (vecmax(after*v(vtail)) - vt_final)/vt_final*100
let idd_standby = 1
meas tran idd_standby find i(vdut) at=9n
if idd_standby eq 1
  echo "error: standby current not measured"
end
let standby_ua = -idd_standby*1e6
set overshoot = "$&overshoot_pct"
set standby = "$&standby_ua"

* VCTL SWEEP
let vsupply = v(vdd)[0]
alter venh dc = $&vsupply
dc vctl 0.1 0.75 0.0025
let iu_t = i(vat)/4
let iu_f = i(vaf)/4
let iu_s = i(vas)/4
let x = iu_s/(iu_f + iu_s)
let vc = v(vctl)
let vlo_v = v(vlo)[0]
let vmid_v = v(vmid)[0]
let vhi_v = v(vhi)[0]
let unit_ua = iu_t[0]*1e6
let power_mw = -i(vdut)[0]*v(vdd)[0]*1e3
let inwin = (vc ge vlo_v)*(vc le vhi_v)
let sum_error_pct = vecmax(inwin*abs(iu_f + iu_s - iu_t)/iu_t)*100
let vm_lo = vmid_v - 0.01
let vm_hi = vmid_v + 0.01
* A failed meas keeps the old value, so each one starts from -1 and is checked.
let x_at_vlo = -1
let x_at_vmid = -1
let x_at_vhi = -1
let x_mlo = -1
let x_mhi = -1
meas dc x_at_vlo find x at=$&vlo_v
meas dc x_at_vmid find x at=$&vmid_v
meas dc x_at_vhi find x at=$&vhi_v
meas dc x_mlo find x at=$&vm_lo
meas dc x_mhi find x at=$&vm_hi
let dx_dvctl_per_v = (x_mhi - x_mlo)/0.02

* SWING OF THE REPLICA AND OF A STAGE
* At vctl = vmid. A gate's swing here is the drop of both its sides from vdd, its whole tail
* current in one load, which is what the replica copies. The fast and slow gates run on vtail
* alone, as the replica does, and the row takes the worse of the two. The output's swing
* also carries the steering sum's error, and the differential swing loses twice what the
* off side still conducts.
let swing_rep = -1
let swing_fast = -1
let swing_slow = -1
let swing_out = -1
let swing_diff = -1
let dvrep = v(vdd) - v(xdut.rep)
let dvfast = 2*v(vdd) - v(xstage.fast_n) - v(xstage.fast_p)
let dvslow = 2*v(vdd) - v(xstage.slow_n) - v(xstage.slow_p)
let dvout = 2*v(vdd) - v(out_n_st) - v(out_p_st)
let dvdiff = v(xstage.fast_p) - v(xstage.fast_n)
meas dc swing_rep find dvrep at=$&vmid_v
meas dc swing_fast find dvfast at=$&vmid_v
meas dc swing_slow find dvslow at=$&vmid_v
meas dc swing_out find dvout at=$&vmid_v
meas dc swing_diff find dvdiff at=$&vmid_v
if (swing_rep le 0) or (swing_fast le 0) or (swing_slow le 0) or (swing_out le 0) or (swing_diff le 0)
  echo "error: a swing was not measured"
end
let fast_error_pct = 100*(swing_fast - swing_rep)/swing_rep
let slow_error_pct = 100*(swing_slow - swing_rep)/swing_rep
let out_error_pct = 100*(swing_out - swing_rep)/swing_rep
let swing_error_pct = abs(fast_error_pct)
if abs(slow_error_pct) gt swing_error_pct
  let swing_error_pct = abs(slow_error_pct)
end
if (x_at_vlo lt 0) or (x_at_vmid lt 0) or (x_at_vhi lt 0) or (x_mlo lt 0) or (x_mhi lt 0)
  echo "error: x not measured at a window point"
end

echo "x_at_vlo = $&x_at_vlo"
echo "x_at_vmid = $&x_at_vmid"
echo "x_at_vhi = $&x_at_vhi"
echo "sum_error_pct = $&sum_error_pct"
echo "dx_dvctl_per_v = $&dx_dvctl_per_v"
echo "vlo_v = $&vlo_v"
echo "vmid_v = $&vmid_v"
echo "vhi_v = $&vhi_v"
echo "unit_ua = $&unit_ua"
echo "replica_swing_v = $&swing_rep"
echo "stage_fast_swing_v = $&swing_fast"
echo "stage_slow_swing_v = $&swing_slow"
echo "stage_out_swing_v = $&swing_out"
echo "stage_fast_diff_swing_v = $&swing_diff"
echo "stage_fast_error_pct = $&fast_error_pct"
echo "stage_slow_error_pct = $&slow_error_pct"
echo "stage_out_error_pct = $&out_error_pct"
echo "swing_error_pct = $&swing_error_pct"
echo "power_mw = $&power_mw"
echo "settle_ns = $settle"
echo "overshoot_pct = $overshoot"
echo "standby_ua = $standby"
.endc

.end
