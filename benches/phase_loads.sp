* Stage-output loads of dll_top beyond dll_line, for the line benches
.subckt phase_loads ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n vtail vdd vss

* CONVERTERS
* The guard's three and the PFD's ph4 converter.
Xconv1 ph1_p ph1_n vtail conv1 vdd vss dll_c2c
Xconv2 ph2_p ph2_n vtail conv2 vdd vss dll_c2c
Xconv3 ph3_p ph3_n vtail conv3 vdd vss dll_c2c
Xconv4 ph4_p ph4_n vtail conv4 vdd vss dll_c2c

* INTERPOLATOR INPUTS
* Copies of the sixteen input devices of dll_pi on its summing loads, at trim code 0: the ph1
* pair carries the 50 uA and the other seven sit on tails held off by their select switches.
* The whole interpolator costs twice the bench's time for its converter and buffer edges.
XRLP vdd sum_p vss rppd w=1u l=31.2u b=0
XRLN vdd sum_n vss rppd w=1u l=31.2u b=0
XMT0 tail0 vtail vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMS1 tail1 vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS2 tail2 vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS3 tail3 vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS4 tail4 vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS5 tail5 vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS6 tail6 vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS7 tail7 vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP0a sum_n ph1_p tail0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP0b sum_p ph1_n tail0 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1a sum_n ph2_p tail1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1b sum_p ph2_n tail1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP2a sum_n ph3_p tail2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP2b sum_p ph3_n tail2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP3a sum_n ph4_p tail3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP3b sum_p ph4_n tail3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP4a sum_n ph1_n tail4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP4b sum_p ph1_p tail4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP5a sum_n ph2_n tail5 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP5b sum_p ph2_p tail5 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP6a sum_n ph3_n tail6 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP6b sum_p ph3_p tail6 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP7a sum_n ph4_n tail7 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP7b sum_p ph4_p tail7 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends phase_loads
