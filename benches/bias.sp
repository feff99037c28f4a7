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
* Eight 4-unit tails on vtail, four each on ifast and islow, four on vcp,
* each under a switched-on input device and its rppd load, as in a CML gate. One of each kind carries an ammeter.
Vat vdd at 0
XRT1 at t1 0 rppd w=2u l=31.2u b=0
XIT1 t1 vdd t1x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMT1 t1x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRT2 vdd t2 0 rppd w=2u l=31.2u b=0
XIT2 t2 vdd t2x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMT2 t2x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRT3 vdd t3 0 rppd w=2u l=31.2u b=0
XIT3 t3 vdd t3x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMT3 t3x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRT4 vdd t4 0 rppd w=2u l=31.2u b=0
XIT4 t4 vdd t4x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMT4 t4x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRT5 vdd t5 0 rppd w=2u l=31.2u b=0
XIT5 t5 vdd t5x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMT5 t5x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRT6 vdd t6 0 rppd w=2u l=31.2u b=0
XIT6 t6 vdd t6x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMT6 t6x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRT7 vdd t7 0 rppd w=2u l=31.2u b=0
XIT7 t7 vdd t7x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMT7 t7x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRT8 vdd t8 0 rppd w=2u l=31.2u b=0
XIT8 t8 vdd t8x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMT8 t8x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u

Vaf vdd af 0
XRF1 af f1 0 rppd w=2u l=31.2u b=0
XIF1 f1 vdd f1x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMF1 f1x ifast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRF2 vdd f2 0 rppd w=2u l=31.2u b=0
XIF2 f2 vdd f2x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMF2 f2x ifast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRF3 vdd f3 0 rppd w=2u l=31.2u b=0
XIF3 f3 vdd f3x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMF3 f3x ifast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRF4 vdd f4 0 rppd w=2u l=31.2u b=0
XIF4 f4 vdd f4x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMF4 f4x ifast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u

Vas vdd as 0
XRS1 as s1 0 rppd w=2u l=31.2u b=0
XIS1 s1 vdd s1x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMS1 s1x islow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRS2 vdd s2 0 rppd w=2u l=31.2u b=0
XIS2 s2 vdd s2x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMS2 s2x islow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRS3 vdd s3 0 rppd w=2u l=31.2u b=0
XIS3 s3 vdd s3x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMS3 s3x islow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRS4 vdd s4 0 rppd w=2u l=31.2u b=0
XIS4 s4 vdd s4x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMS4 s4x islow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u

Vap vdd ap 0
XRP1 ap p1 0 rppd w=2u l=31.2u b=0
XIP1 p1 vdd p1x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMP1 p1x vcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRP2 vdd p2 0 rppd w=2u l=31.2u b=0
XIP2 p2 vdd p2x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMP2 p2x vcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRP3 vdd p3 0 rppd w=2u l=31.2u b=0
XIP3 p3 vdd p3x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMP3 p3x vcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRP4 vdd p4 0 rppd w=2u l=31.2u b=0
XIP4 p4 vdd p4x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XMP4 p4x vcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u

* WHOLE-IP GATE LOAD
* The rest of the IP as lumped tails of 32 units under their input device and load:
* four on vtail (stage, interpolator and converter tails), one each on ifast and islow.
XRV1 vdd v1 0 rppd w=16u l=31.2u b=0
XIV1 v1 vdd v1x 0 sg13_lv_nmos w=128u l=0.13u ng=32 ad=43.52p as=43.52p pd=277.76u ps=277.76u
XMV1 v1x vtail 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
XRV2 vdd v2 0 rppd w=16u l=31.2u b=0
XIV2 v2 vdd v2x 0 sg13_lv_nmos w=128u l=0.13u ng=32 ad=43.52p as=43.52p pd=277.76u ps=277.76u
XMV2 v2x vtail 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
XRV3 vdd v3 0 rppd w=16u l=31.2u b=0
XIV3 v3 vdd v3x 0 sg13_lv_nmos w=128u l=0.13u ng=32 ad=43.52p as=43.52p pd=277.76u ps=277.76u
XMV3 v3x vtail 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
XRV4 vdd v4 0 rppd w=16u l=31.2u b=0
XIV4 v4 vdd v4x 0 sg13_lv_nmos w=128u l=0.13u ng=32 ad=43.52p as=43.52p pd=277.76u ps=277.76u
XMV4 v4x vtail 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
XRV5 vdd v5 0 rppd w=16u l=31.2u b=0
XIV5 v5 vdd v5x 0 sg13_lv_nmos w=128u l=0.13u ng=32 ad=43.52p as=43.52p pd=277.76u ps=277.76u
XMV5 v5x ifast 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
XRV6 vdd v6 0 rppd w=16u l=31.2u b=0
XIV6 v6 vdd v6x 0 sg13_lv_nmos w=128u l=0.13u ng=32 ad=43.52p as=43.52p pd=277.76u ps=277.76u
XMV6 v6x islow 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u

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
echo "power_mw = $&power_mw"
echo "settle_ns = $settle"
echo "overshoot_pct = $overshoot"
echo "standby_ua = $standby"
.endc

.end
