DAC ladder, selection tree and preset follower

.param vinit=0
* vhi_run = 1 runs only the rise to code 63, with the window ends where dll_bias puts them
* (0.182 and 0.4575 of vdd), for the row at vhi.
.param vhi_run=0
.csparam vhi_run={vhi_run}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* WINDOW ENDS
* Bench sources stand in for dll_bias, through an output resistance like its own.
Vlo vlo_src 0 {vhi_run ? 0.182*vdd : 0.25}
Rlo vlo_src vlo 1k
Vhi vhi_src 0 {vhi_run ? 0.4575*vdd : 0.55}
Rhi vhi_src vhi 1k

* CODE, ENABLE AND PRESET
* Vcount runs 0 to 63 in the tap sweep, and each B source adds that count's bit to its code
* source, so that one DC sweep steps every code from the last solution.
Vcount count 0 dc 0
Vc0 c0s 0 dc 0
Vc1 c1s 0 dc 0
Vc2 c2s 0 dc 0
Vc3 c3s 0 dc 0
Vc4 c4s 0 dc 0
Vc5 c5r 0 dc 0
* Zero until the ripple run, which steps bit 5 with preset low.
Vstep c5s c5r pulse(0 0 1n 40p 40p 1u 2u)
Bc0 c0 c0s v = {vdd}*(floor(v(count)/1 + 0.01) - 2*floor(v(count)/2 + 0.01))
Bc1 c1 c1s v = {vdd}*(floor(v(count)/2 + 0.01) - 2*floor(v(count)/4 + 0.01))
Bc2 c2 c2s v = {vdd}*(floor(v(count)/4 + 0.01) - 2*floor(v(count)/8 + 0.01))
Bc3 c3 c3s v = {vdd}*(floor(v(count)/8 + 0.01) - 2*floor(v(count)/16 + 0.01))
Bc4 c4 c4s v = {vdd}*(floor(v(count)/16 + 0.01) - 2*floor(v(count)/32 + 0.01))
Bc5 c5 c5s v = {vdd}*(floor(v(count)/32 + 0.01) - 2*floor(v(count)/64 + 0.01))
Rc0 c0 code0 1k
Rc1 c1 code1 1k
Rc2 c2 code2 1k
Rc3 c3 code3 1k
Rc4 c4 code4 1k
Rc5 c5 code5 1k
Ven en_src 0 dc {vdd}
Ren en_src en 1k
Vpre pre_src 0 pulse(0 {vdd} 2n 40p 40p 1u 2u)
Rpre pre_src preset 1k

* DEVICE UNDER TEST
Xdac code0 code1 code2 code3 code4 code5 en preset vlo vhi dac vctl vdd vss dll_dac

* CONTROL CLOCK
* clk_ctrl at a quarter of 533 MHz with a kit cell's edges, through a source resistance,
* on the wire that dll_top gives it.
Vclk clk_src 0 pulse(0 {vdd} 3n 60p 60p 3.69n 7.5n)
Rclk clk_src clk_ctrl 1k
XCw_clk clk_ctrl vss cap_cmim w=3.9u l=3.9u

* LOADS
* Loop capacitor, plus estimates of the pump output, the steering pair gate and the wiring.
* The tap carries the comparator, clocked, enabled and preset with the DAC, and the tap's
* wire, as in dll_top. The comparator has a supply of its own so that the DAC's currents
* stay its own.
XCloop vctl vss cap_cmim w=36.5u l=36.5u
Cvctl vctl vss 100f
Vcdd cvdd 0 {vdd}
Xcomp clk_ctrl en preset dac vctl comp cvdd vss dll_comp
XCw_dac dac vss cap_cmim w=1.5u l=1.5u
* Leakage runs hold vctl through a small Rforce. Other runs leave it at 1 Tohm.
Vforce vf 0 dc 0.5
Rforce vf vctl 1e12

* WAKE FROM STANDBY
* A second DAC on its own supply, with dll_bias driving the window ends, vctl starting at
* a rail and one enable net for both blocks. Only the wake run raises wake, so the other runs
* see this circuit in standby.
.param wake=0
Vwdd wvdd 0 {vdd}
Vwen wen_src 0 pulse(0 {wake*vdd} 2n 40p 40p 1u 2u)
Rwen wen_src wen 100
Vwpre wpre_src 0 dc {vdd}
Rwpre wpre_src wpre 1k
Vwlow wlow 0 dc 0
Rw0 wlow wcode0 1k
Rw1 wlow wcode1 1k
Rw2 wlow wcode2 1k
Rw3 wlow wcode3 1k
Rw4 wlow wcode4 1k
Rw5 wvdd wcode5 1k
Xwbias wen wvctl wfast wslow wvmid wtail wcp wvlo wvhi wvdd vss dll_bias
Xwdac wcode0 wcode1 wcode2 wcode3 wcode4 wcode5 wen wpre wvlo wvhi wdac wvctl wvdd vss dll_dac
XWCloop wvctl vss cap_cmim w=36.5u l=36.5u
Cwvctl wvctl vss 100f
Xwcomp clk_ctrl wen wpre wdac wvctl wcomp cvdd vss dll_comp
XWCw_dac wdac vss cap_cmim w=1.5u l=1.5u

* Stage, pump and interpolator tails on the bias outputs, as in the bias testbench.
VWat wvdd wat 0
XWRT1 wat wt1 0 rppd w=2u l=31.2u b=0
XWIT1 wt1 wvdd wt1x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMT1 wt1x wtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRT2 wvdd wt2 0 rppd w=2u l=31.2u b=0
XWIT2 wt2 wvdd wt2x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMT2 wt2x wtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRT3 wvdd wt3 0 rppd w=2u l=31.2u b=0
XWIT3 wt3 wvdd wt3x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMT3 wt3x wtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRT4 wvdd wt4 0 rppd w=2u l=31.2u b=0
XWIT4 wt4 wvdd wt4x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMT4 wt4x wtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRT5 wvdd wt5 0 rppd w=2u l=31.2u b=0
XWIT5 wt5 wvdd wt5x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMT5 wt5x wtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRT6 wvdd wt6 0 rppd w=2u l=31.2u b=0
XWIT6 wt6 wvdd wt6x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMT6 wt6x wtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRT7 wvdd wt7 0 rppd w=2u l=31.2u b=0
XWIT7 wt7 wvdd wt7x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMT7 wt7x wtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRT8 wvdd wt8 0 rppd w=2u l=31.2u b=0
XWIT8 wt8 wvdd wt8x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMT8 wt8x wtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
VWaf wvdd waf 0
XWRF1 waf wf1 0 rppd w=2u l=31.2u b=0
XWIF1 wf1 wvdd wf1x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMF1 wf1x wfast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRF2 wvdd wf2 0 rppd w=2u l=31.2u b=0
XWIF2 wf2 wvdd wf2x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMF2 wf2x wfast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRF3 wvdd wf3 0 rppd w=2u l=31.2u b=0
XWIF3 wf3 wvdd wf3x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMF3 wf3x wfast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRF4 wvdd wf4 0 rppd w=2u l=31.2u b=0
XWIF4 wf4 wvdd wf4x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMF4 wf4x wfast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
VWas wvdd was 0
XWRS1 was ws1 0 rppd w=2u l=31.2u b=0
XWIS1 ws1 wvdd ws1x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMS1 ws1x wslow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRS2 wvdd ws2 0 rppd w=2u l=31.2u b=0
XWIS2 ws2 wvdd ws2x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMS2 ws2x wslow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRS3 wvdd ws3 0 rppd w=2u l=31.2u b=0
XWIS3 ws3 wvdd ws3x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMS3 ws3x wslow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRS4 wvdd ws4 0 rppd w=2u l=31.2u b=0
XWIS4 ws4 wvdd ws4x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMS4 ws4x wslow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
VWap wvdd wap 0
XWRP1 wap wp1 0 rppd w=2u l=31.2u b=0
XWIP1 wp1 wvdd wp1x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMP1 wp1x wcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRP2 wvdd wp2 0 rppd w=2u l=31.2u b=0
XWIP2 wp2 wvdd wp2x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMP2 wp2x wcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRP3 wvdd wp3 0 rppd w=2u l=31.2u b=0
XWIP3 wp3 wvdd wp3x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMP3 wp3x wcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRP4 wvdd wp4 0 rppd w=2u l=31.2u b=0
XWIP4 wp4 wvdd wp4x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XWMP4 wp4x wcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XWRV1 wvdd wv1 0 rppd w=16u l=31.2u b=0
XWIV1 wv1 wvdd wv1x 0 sg13_lv_nmos w=128u l=0.13u ng=32 ad=43.52p as=43.52p pd=277.76u ps=277.76u
XWMV1 wv1x wtail 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
XWRV2 wvdd wv2 0 rppd w=16u l=31.2u b=0
XWIV2 wv2 wvdd wv2x 0 sg13_lv_nmos w=128u l=0.13u ng=32 ad=43.52p as=43.52p pd=277.76u ps=277.76u
XWMV2 wv2x wtail 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
XWRV3 wvdd wv3 0 rppd w=16u l=31.2u b=0
XWIV3 wv3 wvdd wv3x 0 sg13_lv_nmos w=128u l=0.13u ng=32 ad=43.52p as=43.52p pd=277.76u ps=277.76u
XWMV3 wv3x wtail 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
XWRV4 wvdd wv4 0 rppd w=16u l=31.2u b=0
XWIV4 wv4 wvdd wv4x 0 sg13_lv_nmos w=128u l=0.13u ng=32 ad=43.52p as=43.52p pd=277.76u ps=277.76u
XWMV4 wv4x wtail 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
XWRV5 wvdd wv5 0 rppd w=16u l=31.2u b=0
XWIV5 wv5 wvdd wv5x 0 sg13_lv_nmos w=128u l=0.13u ng=32 ad=43.52p as=43.52p pd=277.76u ps=277.76u
XWMV5 wv5x wfast 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
XWRV6 wvdd wv6 0 rppd w=16u l=31.2u b=0
XWIV6 wv6 wvdd wv6x 0 sg13_lv_nmos w=128u l=0.13u ng=32 ad=43.52p as=43.52p pd=277.76u ps=277.76u
XWMV6 wv6x wslow 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
.param wvinit=0
.ic v(vctl)={vinit*vdd} v(wvctl)={wvinit*vdd}

.control
set num_threads=1
* Every operating point here fails plain Newton and ends in gmin stepping, so go there at once.
option reltol=1e-4 noopiter
* Scalars live in the const plot, so that they outlast each analysis.
op
let vs = v(vdd)
set vsup = "$&vs"
* While en is high and preset low, the amplifier idles on an eighth of its tail with its
* output stage cut off.
let iidle = abs(i(vdd))*1e6
set iidle = "$&iidle"
let wlsb = (v(vhi) - v(vlo))/63
set wlsb = "$&wlsb"
setplot const
let vsup = $vsup
let wlsb = $wlsb

if vhi_run > 0

* RISE TO CODE 63 AT VHI
let bit = 0
while bit < 6
  alter vc$&bit dc = $&vsup
  let bit = bit + 1
end
tran 50p 30n
let n = length(time) - 1
let tgt = v(dac)[n]
let off = (v(vctl)[n] - tgt)*1000
let miss = abs(v(vctl) - tgt) - const.wlsb
let bad = miss gt 0
let idx = vector(length(time))
let last = vecmax(bad*idx)
let t = (time[n] - 2.02e-9)*1e9
if last < n
  let t = (time[last] + (time[last+1] - time[last])*miss[last]/(miss[last] - miss[last+1]) - 2.02e-9)*1e9
end
let vtop = v(dac)[n]
set off = "$&off"
set t = "$&t"
set vtop = "$&vtop"
setplot const
echo "top_tap_v = $vtop"
echo "offset_at_vhi_mv = $off"
echo "settle_at_vhi_ns = $t"

else

* TAPS THROUGH THE TREE
* en is low here, so the follower is off and each point sees only the ladder and tree.
* Separate operating points for the 64 codes took about 60% of the bench's time.
alter ven dc = 0
dc vcount 0 63 1
let taps = v(dac)
let lsb = (taps[63] - taps[0])/63
let dnl = 0
let inl = 0
let mono = 1
let k = 1
while k < 64
  let step = abs((taps[k] - taps[k-1])/lsb - 1)
  if step > dnl
    let dnl = step
  end
  if taps[k] <= taps[k-1]
    let mono = 0
  end
  let dev = abs((taps[k] - taps[0])/lsb - k)
  if dev > inl
    let inl = dev
  end
  let k = k + 1
end
let lsb_mv = lsb*1000
echo "lsb_mv = $&lsb_mv"
echo "monotonic = $&mono"
echo "dnl_lsb = $&dnl"
echo "inl_lsb = $&inl"
set lsb = "$&lsb"
setplot const
let lsb = $lsb
alter ven dc = $&vsup

* STANDBY AND LEAKAGE
alter rforce = 1
let leak = 0
foreach vf 0.2 0.5 0.75
  alter vforce dc = $vf
  op
  let il = abs(i(vforce))
  set il = "$&il"
  setplot const
  let leak = max(leak, $il)
end
let leak_na = leak*1e9
echo "leak_na = $&leak_na"
alter ven dc = 0
op
let ib = abs(i(vdd))*1e9
set ib = "$&ib"
setplot const
echo "standby_na = $ib"
alter ven dc = $&vsup
alter rforce = 1e12

* SETTLING FROM 0 V TO CODE 63
let bit = 0
while bit < 6
  alter vc$&bit dc = $&vsup
  let bit = bit + 1
end
tran 50p 30n
let n = length(time) - 1
let tgt = v(dac)[n]
let off = (v(vctl)[n] - tgt)*1000
let miss = abs(v(vctl) - tgt) - const.lsb
let bad = miss gt 0
let idx = vector(length(time))
let last = vecmax(bad*idx)
let t = (time[n] - 2.02e-9)*1e9
if last < n
  let t = (time[last] + (time[last+1] - time[last])*miss[last]/(miss[last] - miss[last+1]) - 2.02e-9)*1e9
end
* A failed meas keeps the old value. The supply current is negative, so a positive
* start value marks a failure.
let ipre = 1
meas tran ipre avg i(vdd) from=25n to=30n
if ipre < 0
  let ipre = abs(ipre)*1e6
else
  let ipre = -1
end
set off = "$&off"
set t = "$&t"
set ipre = "$&ipre"
setplot const
let off63 = $off
let settle_up = $t
let ipre_ua = $ipre

* SETTLING FROM VDD TO CODE 0
alterparam vinit=1
reset
let bit = 0
while bit < 6
  alter vc$&bit dc = 0
  let bit = bit + 1
end
tran 50p 30n
let n = length(time) - 1
let tgt = v(dac)[n]
let off = (v(vctl)[n] - tgt)*1000
let miss = abs(v(vctl) - tgt) - const.lsb
let bad = miss gt 0
let idx = vector(length(time))
let last = vecmax(bad*idx)
let t = (time[n] - 2.02e-9)*1e9
if last < n
  let t = (time[last] + (time[last+1] - time[last])*miss[last]/(miss[last] - miss[last+1]) - 2.02e-9)*1e9
end
set off = "$&off"
set t = "$&t"
setplot const
let off0 = $off
let settle_down = $t

* OFFSET AT CODE 32
alterparam vinit=0.33
reset
alter vc5 dc = $&vsup
tran 50p 30n
let n = length(time) - 1
let off = (v(vctl)[n] - v(dac)[n])*1000
set off = "$&off"
setplot const
let off32 = $off

let offset = max(abs(off0), max(abs(off32), abs(off63)))
let settle = max(settle_up, settle_down)
echo "offset_code0_mv = $&off0"
echo "offset_code32_mv = $&off32"
echo "offset_code63_mv = $&off63"
echo "offset_mv = $&offset"
echo "settle_up_ns = $&settle_up"
echo "settle_down_ns = $&settle_down"
echo "settle_ns = $&settle"
echo "preset_ua = $&ipre_ua"
echo "idle_ua = $iidle"
if ipre_ua < 0
  echo "preset current not measured"
end

* TAP RIPPLE WITH PRESET LOW
* Code 15 steps to 47 at 1 ns with preset held low, as in tracking. The ladder and tree
* settle within about 15 ns, so the window from 20 ns holds only what the follower adds.
alterparam vinit=0.33
reset
alter @vpre[pulse] = [ 0 0 2n 40p 40p 1u 2u ]
let bit = 0
while bit < 6
  let vb = (bit lt 4)*vsup
  alter vc$&bit dc = $&vb
  let bit = bit + 1
end
alter @vstep[pulse] = [ 0 $&vsup 1n 40p 40p 1u 2u ]
tran 50p 40n
let after = time gt 20n
let vmax = vecmax(v(dac)*after)
let vmin = vecmin(v(dac)*after + (1 - after)*10)
let ripple = (vmax - vmin)/const.lsb
set ripple = "$&ripple"
setplot const
echo "tap_ripple_lsb = $ripple"
alter @vstep[pulse] = [ 0 0 1n 40p 40p 1u 2u ]

* WAKE WITH THE BIAS, CODE 32, FROM EACH RAIL
* 60 ns covers the slow corner's wake (38 ns) with room to spare.
let wake_lo = -1
let wake_hi = -1
foreach start 0 1
  alterparam vinit=0.33
  alterparam wake=1
  alterparam wvinit=$start
  reset
* The first DAC shares no net with the wake circuit, so it rests in standby here.
  alter ven dc = 0
  tran 50p 60n
  let n = length(time) - 1
  let tgt = v(wdac)[n]
  let wlsb = (v(wvhi)[n] - v(wvlo)[n])/63
  let miss = abs(v(wvctl) - tgt) - wlsb
  let bad = miss gt 0
  let idx = vector(length(time))
  let last = vecmax(bad*idx)
* A run that never comes within 1 LSB, or is still outside at the end, leaves -1.
  if last >= n
    let t = -1
  else
    let t = (time[last] + (time[last+1] - time[last])*miss[last]/(miss[last] - miss[last+1]) - 2.02e-9)*1e9
  end
  set t = "$&t"
  setplot const
  if $start = 0
    let wake_lo = $t
  else
    let wake_hi = $t
  end
end
if wake_lo > 0 & wake_hi > 0
  let wake = max(wake_lo, wake_hi)
  echo "wake_from_0_ns = $&wake_lo"
  echo "wake_from_vdd_ns = $&wake_hi"
  echo "wake_ns = $&wake"
else
  echo "wake: vctl not within 1 LSB of the tap by 60 ns"
end

end
.endc
.end
