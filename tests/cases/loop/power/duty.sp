* Supply probes: a duty DAC beside a stage, whose steering device draws from the stage's load
.subckt stage in out vdd vss
XRL vdd out vss rppd w=1u l=10u b=0
XMS out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2u ps=2u
.ends
.subckt duty out vdd vss
XRS vdd s vss rppd w=1u l=10u b=0
XMA s out t vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2u ps=2u
XK out vdd k vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2u ps=2u
XT k vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2u ps=2u
XCS s vss cap_cmim w=2u l=2u
.ends
.subckt line in out vdd vss
Xstage1 in out vdd vss stage
Xduty1 out vdd vss duty
.ends
.subckt dll_top in out vdd vss
Xrx in a vdd vss stage
Xline a out vdd vss line
.ends
