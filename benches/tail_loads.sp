* Bias loads of the IP for the bias testbenches
.subckt ip_tail_loads vdd at af as ap vtail ifast islow vcp

* TAIL LOADS
* Eight 4-unit tails on vtail, four each on ifast and islow, four on vcp, each under a
* switched-on input device at a stage pair's current density and its rppd load, as in a CML gate. The first of each kind is
* fed from its own port, so that a testbench can measure it.
XRT1 at t1 0 rppd w=2u l=31.2u b=0
XIT1 t1 vdd t1x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT1 t1x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRT2 vdd t2 0 rppd w=2u l=31.2u b=0
XIT2 t2 vdd t2x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT2 t2x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRT3 vdd t3 0 rppd w=2u l=31.2u b=0
XIT3 t3 vdd t3x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT3 t3x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRT4 vdd t4 0 rppd w=2u l=31.2u b=0
XIT4 t4 vdd t4x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT4 t4x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRT5 vdd t5 0 rppd w=2u l=31.2u b=0
XIT5 t5 vdd t5x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT5 t5x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRT6 vdd t6 0 rppd w=2u l=31.2u b=0
XIT6 t6 vdd t6x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT6 t6x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRT7 vdd t7 0 rppd w=2u l=31.2u b=0
XIT7 t7 vdd t7x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT7 t7x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRT8 vdd t8 0 rppd w=2u l=31.2u b=0
XIT8 t8 vdd t8x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT8 t8x vtail 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u

XRF1 af f1 0 rppd w=2u l=31.2u b=0
XIF1 f1 vdd f1x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMF1 f1x ifast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRF2 vdd f2 0 rppd w=2u l=31.2u b=0
XIF2 f2 vdd f2x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMF2 f2x ifast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRF3 vdd f3 0 rppd w=2u l=31.2u b=0
XIF3 f3 vdd f3x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMF3 f3x ifast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRF4 vdd f4 0 rppd w=2u l=31.2u b=0
XIF4 f4 vdd f4x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMF4 f4x ifast 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u

XRS1 as s1 0 rppd w=2u l=31.2u b=0
XIS1 s1 vdd s1x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS1 s1x islow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRS2 vdd s2 0 rppd w=2u l=31.2u b=0
XIS2 s2 vdd s2x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS2 s2x islow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRS3 vdd s3 0 rppd w=2u l=31.2u b=0
XIS3 s3 vdd s3x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS3 s3x islow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRS4 vdd s4 0 rppd w=2u l=31.2u b=0
XIS4 s4 vdd s4x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS4 s4x islow 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u

XRP1 ap p1 0 rppd w=2u l=31.2u b=0
XIP1 p1 vdd p1x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1 p1x vcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRP2 vdd p2 0 rppd w=2u l=31.2u b=0
XIP2 p2 vdd p2x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP2 p2x vcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRP3 vdd p3 0 rppd w=2u l=31.2u b=0
XIP3 p3 vdd p3x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP3 p3x vcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XRP4 vdd p4 0 rppd w=2u l=31.2u b=0
XIP4 p4 vdd p4x 0 sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP4 p4x vcp 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u

* WHOLE-IP GATE LOAD
* The rest of the IP as lumped tails of 32 units under their input device and load:
* four on vtail (stage, interpolator and converter tails), one each on ifast and islow.
XRV1 vdd v1 0 rppd w=16u l=31.2u b=0
XIV1 v1 vdd v1x 0 sg13_lv_nmos w=16u l=0.2u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u
XMV1 v1x vtail 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
XRV2 vdd v2 0 rppd w=16u l=31.2u b=0
XIV2 v2 vdd v2x 0 sg13_lv_nmos w=16u l=0.2u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u
XMV2 v2x vtail 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
XRV3 vdd v3 0 rppd w=16u l=31.2u b=0
XIV3 v3 vdd v3x 0 sg13_lv_nmos w=16u l=0.2u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u
XMV3 v3x vtail 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
XRV4 vdd v4 0 rppd w=16u l=31.2u b=0
XIV4 v4 vdd v4x 0 sg13_lv_nmos w=16u l=0.2u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u
XMV4 v4x vtail 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
XRV5 vdd v5 0 rppd w=16u l=31.2u b=0
XIV5 v5 vdd v5x 0 sg13_lv_nmos w=16u l=0.2u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u
XMV5 v5x ifast 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
XRV6 vdd v6 0 rppd w=16u l=31.2u b=0
XIV6 v6 vdd v6x 0 sg13_lv_nmos w=16u l=0.2u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u
XMV6 v6x islow 0 0 sg13_lv_nmos w=64u l=0.5u ng=32 ad=21.76p as=21.76p pd=149.76u ps=149.76u
.ends ip_tail_loads
