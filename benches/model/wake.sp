model fit: wake from standby at 600 MHz, bias, receiver and divider

.include @HEADER@
.include @NETLIST@

.param per=1.6667n ten=2n tedge=60p vcmin=0.6 vswing=0.4 hp={per/2}
.csparam per={per}
.csparam ten={ten}

* SUPPLIES
vsup vdd 0 {vdd}

* CLOCK
* Differential clock through 50 Ohm, running through standby
vp ckp_src 0 pulse({vcmin-vswing/2} {vcmin+vswing/2} 0.5n {tedge} {tedge} {hp-tedge} {per})
vn ckn_src 0 pulse({vcmin+vswing/2} {vcmin-vswing/2} 0.5n {tedge} {tedge} {hp-tedge} {per})
rsp ckp_src ck_p 50
rsn ckn_src ck_n 50
cpp ck_p 0 50f
cpn ck_n 0 50f

* WAKE
ven en_s 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
ren en_s en 100

* BLOCKS
xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias
@RX@
xdiv ref en clk_ctrl vdd 0 dll_div4

* LOADS
* First stage input on the receiver, loop capacitor and its wiring on vctl, logic clock tree.
XMLP l_n line_p l_t 0 sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMLN l_p line_n l_t 0 sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMLT l_t vtail 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
rlp vdd l_p 8k
rln vdd l_n 8k
XCL vctl 0 cap_cmim w=36.5u l=36.5u
cvctl vctl 0 84f
cclk clk_ctrl 0 30f
cref ref 0 20f

* TAIL PROBES
* One unit device on each bias output, drains at a stage tail's voltage
vdrain tail_d 0 0.45
vmt tail_d dtail 0
vmf tail_d dfast 0
vms tail_d dslow 0
XMT dtail vtail 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMF dfast ifast 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS dslow islow 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* VCTL
* The DAC follower holds vctl at a ladder tap near vmid, and vmid drives nothing outside
* the bias. An ideal buffer copies vmid so that the loop capacitor does not load the string.
evctl vbuf 0 vmid 0 1
rvctl vbuf vctl 1k

* DAC LADDER
XLAD vhi vlo 0 rppd w=0.5u l=47u b=0
CLH vhi 0 0.2p
CLL vlo 0 0.2p

* WHOLE-IP GATE LOAD
* As in bench bias: eight 4-unit tails on vtail, four each on ifast, islow and vcp, and the
* rest of the IP as 32-unit tails, four on vtail and one each on ifast and islow.
XRL1 vdd l1 0 rppd w=2u l=31.2u b=0
XIL1 l1 vdd l1x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML1 l1x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL2 vdd l2 0 rppd w=2u l=31.2u b=0
XIL2 l2 vdd l2x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML2 l2x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL3 vdd l3 0 rppd w=2u l=31.2u b=0
XIL3 l3 vdd l3x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML3 l3x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL4 vdd l4 0 rppd w=2u l=31.2u b=0
XIL4 l4 vdd l4x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML4 l4x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL5 vdd l5 0 rppd w=2u l=31.2u b=0
XIL5 l5 vdd l5x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML5 l5x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL6 vdd l6 0 rppd w=2u l=31.2u b=0
XIL6 l6 vdd l6x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML6 l6x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL7 vdd l7 0 rppd w=2u l=31.2u b=0
XIL7 l7 vdd l7x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML7 l7x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL8 vdd l8 0 rppd w=2u l=31.2u b=0
XIL8 l8 vdd l8x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML8 l8x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL9 vdd l9 0 rppd w=2u l=31.2u b=0
XIL9 l9 vdd l9x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML9 l9x ifast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL10 vdd l10 0 rppd w=2u l=31.2u b=0
XIL10 l10 vdd l10x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML10 l10x ifast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL11 vdd l11 0 rppd w=2u l=31.2u b=0
XIL11 l11 vdd l11x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML11 l11x ifast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL12 vdd l12 0 rppd w=2u l=31.2u b=0
XIL12 l12 vdd l12x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML12 l12x ifast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL13 vdd l13 0 rppd w=2u l=31.2u b=0
XIL13 l13 vdd l13x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML13 l13x islow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL14 vdd l14 0 rppd w=2u l=31.2u b=0
XIL14 l14 vdd l14x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML14 l14x islow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL15 vdd l15 0 rppd w=2u l=31.2u b=0
XIL15 l15 vdd l15x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML15 l15x islow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL16 vdd l16 0 rppd w=2u l=31.2u b=0
XIL16 l16 vdd l16x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML16 l16x islow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL17 vdd l17 0 rppd w=2u l=31.2u b=0
XIL17 l17 vdd l17x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML17 l17x vcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL18 vdd l18 0 rppd w=2u l=31.2u b=0
XIL18 l18 vdd l18x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML18 l18x vcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL19 vdd l19 0 rppd w=2u l=31.2u b=0
XIL19 l19 vdd l19x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML19 l19x vcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRL20 vdd l20 0 rppd w=2u l=31.2u b=0
XIL20 l20 vdd l20x 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=5.44p as=5.44p pd=34.72u ps=34.72u
XML20 l20x vcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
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
tran 30p 100n
let itail = i(vmt)
let ifst = i(vmf)
let islw = i(vms)
wrdata @OUT@ v(en) itail ifst islw v(ref) v(clk_ctrl)
let pns = per * 1e9
let ens = (ten + 25p) * 1e9
echo wake.period_ns = $&pns
echo wake.enable_ns = $&ens
echo wake.done = 1
.endc
.end
