* Supply probes: known devices on the top's vdd through renamed ports
.subckt cml in out rail vss
XR1 rail out vss rppd w=1u l=10u b=0
XR2 out rail vss rppd w=1u l=10u b=0
XMT out in tail vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2u ps=2u
XMI tail in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2u ps=2u
XCL out vss cap_cmim w=2u l=2u
.ends
.subckt cmos a y vdd vss
XP0 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2u ps=2u
XN0 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2u ps=2u
XPB y a y vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2u ps=2u
.ends
.subckt follower in out vdd vss
XMF vdd in out vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2u ps=2u
Xinv out outb vdd vss cmos
.ends
.subckt dll_top in out vdd vss
Xrx in a vdd vss cml
Xpi a b vdd vss follower
Xextra b out vdd vss cmos
XCw a vss cap_cmim w=2u l=2u
XMS vdd vdd out vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2u ps=2u
.ends
