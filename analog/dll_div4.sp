.subckt dll_div4 ref en clk_ctrl vdd vss

* Two inverting TSPC flip-flops form a two-bit Johnson counter (a = !b, b = a on each
* rising edge). Its four states are all on the one cycle, so any power-up state, or a
* runt clock when en rises, still leads into the divide-by-four sequence.

* CLOCK GATE
XMA1 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static en inverter, drives the reset gates
XMA2 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NMOS half of the en inverter
XMN1 clk_b ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up, light load on ref
XMN2 clk_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds clk_b high in standby
XMN3 clk_b ref nand_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked pair, twice the inverter NMOS width
XMN4 nand_mid en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ lower device of the stack
XMC1 clk clk_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives eight clocked gates with edges near 40 ps
XMC2 clk clk_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NMOS half of the clock driver

* FLIP-FLOP A
XA1 a_p1 b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ data PMOS of the input latch
XA2 a_x clk a_p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clocked PMOS, opens the latch while clk is low
XA3 a_x b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ data NMOS, weaker than the PMOS stack
XA4 a_y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ precharges a_y while clk is low
XA5 a_y a_x a_n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ strong evaluate stack, discharges a_y before the output stage acts
XA6 a_n1 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clocked foot of the evaluate stack
XA7 a a_y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ output pull-up
XA8 a clk a_n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak output stack limits the dip while a_y discharges
XA9 a_n2 a_y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ lower device of the weak output stack
XAR a en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds a low in standby, the stage above is off then

* FLIP-FLOP B
XI1 a_bar a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ inverter makes the data of flip-flop B
XI2 a_bar a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NMOS half of that inverter
XB1 b_p1 a_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XA1
XB2 b_x clk b_p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XA2
XB3 b_x a_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XA3
XB4 b_y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XA4
XB5 b_y b_x b_n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XA5
XB6 b_n1 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XA6
XB7 b b_y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XA7
XB8 b clk b_n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XA8
XB9 b_n2 b_y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XA9
XBR b en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XAR

* OUTPUT BUFFER
XO1 b_bar b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small first inverter keeps the dynamic node b lightly loaded
XO2 b_bar b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NMOS half of the first inverter
XO3 clk_ctrl b_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ drives 20 fF of clock tree and a buffer input in about 50 ps
XO4 clk_ctrl b_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NMOS half of the output inverter
.ends
