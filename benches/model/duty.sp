model fit: one stage's rising and falling crossings against its duty code, 533 MHz

.include @HEADER@
.include @NETLIST@

* SUPPLIES
vsup vdd 0 {vdd}

* BIAS
ven en_s 0 {vdd}
ren en_s en 1k
vctl_s ctl_s 0 {0.32*vdd}
rctl ctl_s vctl 1k
xbias en vctl ifast islow vmid vtail vcp vlo vhi vdd 0 dll_bias

* BAND CODE, band 1 (the search's band at 533 MHz at typical)
vb0 bsrc0 0 {vdd}
vb1 bsrc1 0 0
vb2 bsrc2 0 0
rb0 bsrc0 band0 1k
rb1 bsrc1 band1 1k
rb2 bsrc2 band2 1k

* DUTY CODE, two's complement, set by the control block
vc0 csrc0 0 0
vc1 csrc1 0 0
vc2 csrc2 0 0
vc3 csrc3 0 0
vc4 csrc4 0 0
vc5 csrc5 0 0
rc0 csrc0 code0 1k
rc1 csrc1 code1 1k
rc2 csrc2 code2 1k
rc3 csrc3 code3 1k
rc4 csrc4 code4 1k
rc5 csrc5 code5 1k

* CML CLOCK, 533 MHz, through 2 kOhm like a stage output
* Balanced start as in the line decks, first step at the middle of the first high half period
.param per=1.875n
vinp srcp 0 pwl(0 {vdd-0.2} {0.18n+per/4} {vdd-0.2} {0.22n+per/4} {vdd} {0.2n+per/2} {vdd} {0.24n+per/2} {vdd-0.4} {0.2n+per} {vdd-0.4} {0.24n+per} {vdd} {0.2n+1.5*per} {vdd} {0.24n+1.5*per} {vdd-0.4}) r={0.24n+per/2}
vinn srcn 0 pwl(0 {vdd-0.2} {0.18n+per/4} {vdd-0.2} {0.22n+per/4} {vdd-0.4} {0.2n+per/2} {vdd-0.4} {0.24n+per/2} {vdd} {0.2n+per} {vdd} {0.24n+per} {vdd-0.4} {0.2n+1.5*per} {vdd-0.4} {0.24n+1.5*per} {vdd}) r={0.24n+per/2}
rsp srcp src_p 2k
rsn srcn src_n 2k

* DRIVING STAGE, so that the stage under test sees a stage's own edges
xdrive src_p src_n ifast islow vtail band0 band1 band2 in_p in_n vdd 0 dll_stage

* STAGE UNDER TEST WITH ITS DUTY DAC
xdut in_p in_n ifast islow vtail band0 band1 band2 out_p out_n vdd 0 dll_stage
@DUTY_DAC@

* LOADS AS IN THE LINE
* Next stage, one interpolator pair and one converter as one stage input pair of twice the
* size, and 125 um of wire on every phase
xnext out_p out_n ifast islow vtail band0 band1 band2 next_p next_n vdd 0 dll_stage
XML1P l1_n in_p l1_tail 0 sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XML1N l1_p in_n l1_tail 0 sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XML1T l1_tail vtail 0 0 sg13_lv_nmos w=32u l=0.5u ng=16 ad=5.44p as=6.12p pd=37.44u ps=42.12u
rl1p vdd l1_p 1k
rl1n vdd l1_n 1k
XML2P l2_n out_p l2_tail 0 sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XML2N l2_p out_n l2_tail 0 sg13_lv_nmos w=8u l=0.2u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XML2T l2_tail vtail 0 0 sg13_lv_nmos w=32u l=0.5u ng=16 ad=5.44p as=6.12p pd=37.44u ps=42.12u
rl2p vdd l2_p 1k
rl2n vdd l2_n 1k
XCW1P in_p 0 cap_cmim w=3.82u l=3.82u
XCW1N in_n 0 cap_cmim w=3.82u l=3.82u
XCW2P out_p 0 cap_cmim w=3.82u l=3.82u
XCW2N out_n 0 cap_cmim w=3.82u l=3.82u

.control
set num_threads=1

* Vectors made before the operating point live in the constant plot, so every transient sees them
compose codes values -32 0 31
let period = 1.875e-9
let from_rise = 0.1e-9 + 2 * period
let from_fall = 0.1e-9 + 2.5 * period
let stop = 0.2e-9 + 3.2 * period
let k = 0
let code = 0
let word = 0
set rise_td = "$&from_rise"
set fall_td = "$&from_fall"
set stop = "$&stop"

op
let vs = v(vdd)
set vsup = "$&vs"
let vm = v(vmid)
set v1 = "$&vm"
alter vctl_s dc = $v1

* CODE SWEEP
* Delay from the stage's input crossing to its output crossing in the third cycle, rising
* and falling, at the lowest code, zero and the highest code
while k lt 3
  set index = "$&k"
  let code = codes[k]
  let word = code + 64 * (code lt 0)
  let c0 = $vsup * (word % 2)
  let c1 = $vsup * (floor(word / 2) % 2)
  let c2 = $vsup * (floor(word / 4) % 2)
  let c3 = $vsup * (floor(word / 8) % 2)
  let c4 = $vsup * (floor(word / 16) % 2)
  let c5 = $vsup * (floor(word / 32) % 2)
  alter vc0 dc = $&c0
  alter vc1 dc = $&c1
  alter vc2 dc = $&c2
  alter vc3 dc = $&c3
  alter vc4 dc = $&c4
  alter vc5 dc = $&c5
  * A 20 ps step reads the slope within 0.2% of a 5 ps step (typical) in under half the time
  tran 20p $stop
  let ind = v(in_p) - v(in_n)
  let outd = v(out_p) - v(out_n)
  let tr = -1
  let tf = -1
  let dr = -1
  let df = -1
  meas tran tr when ind=0 rise=1 td=$rise_td
  meas tran tf when ind=0 fall=1 td=$fall_td
  meas tran dr when outd=0 rise=1 td=$&tr
  meas tran df when outd=0 fall=1 td=$&tf
  let rd = (dr - tr) * 1e12
  let fd = (df - tf) * 1e12
  if (tr lt 0) | (tf lt 0) | (dr lt 0) | (df lt 0)
    let rd = -1
    let fd = -1
  end
  echo duty.code_$index = $&code
  echo duty.rise_ps_$index = $&rd
  echo duty.fall_ps_$index = $&fd
  destroy
  let k = k + 1
end
echo duty.points = 3
echo duty.done = 1
.endc
.end
