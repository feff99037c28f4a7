.subckt dll_pfd in_p in_n ph4_p ph4_n en vtail up dn vdd vss

* CONVERTERS
* The reference is the line's own input pair, taken through a twin of the ph4 converter
* with its inputs swapped, so ref_n rises with the falling edge of the line input. Both
* paths carry the same converter, the same load and no wire of their own.
Xconv ph4_p ph4_n vtail ph4 vdd vss dll_c2c $ ph4 path
Xconvref in_n in_p vtail ref_n vdd vss dll_c2c $ twin of Xconv, inputs swapped

* PHASE DETECTOR
* An early ph4 means a short line, so ph4 sets up, which raises vctl and the delay.
Xup up up_n ph4 vdd rst_b vdd vss sg13g2_dfrbp_2 $ kit flop, D tied high, double drive for a short reset loop
Xdn dn dn_n ref_n vdd rst_b vdd vss sg13g2_dfrbp_2 $ twin of Xup on the ref_n edge

* RESET
* RESET_B falls one gate after UP and DN overlap. The delayed copy only holds it low
* for a dlygate after the flops clear, so a slow flop is always reset while the
* overlap stays at one a21oi plus the kit RESET_B to Q delay.
Xboth both_n up dn vdd vss sg13g2_nand2_1 $ overlap detect, minimum size
Xdelay both_dly both_n vdd vss sg13g2_dlygate4sd1_1 $ shortest kit delay gate, about 0.2 ns of reset stretch
Xhold hold both_dly run vdd vss sg13g2_nand2_1 $ hold is high while stretched or not yet running
Xreset rst_b up dn hold vdd vss sg13g2_a21oi_2 $ single gate from the overlap to RESET_B, double drive keeps slow overlap under 0.55 ns

* RELEASE
* The release flop fires on the falling edge of ref_n, half a period after a reference
* edge. A ph4 edge up to 150 ps early or late then lies on the far side of release
* together with its own ref_n edge at every rate from 400 to 600 MHz, so the first
* edges after release are always a pair.
Xclkinv ref_fall ref_n vdd vss sg13g2_inv_1 $ falling-edge clock for the release flop
Xrelease run run_n ref_fall vdd en vdd vss sg13g2_dfrbp_1 $ cleared while en is low, D tied high

* LOAD BALANCE
Xdummy ph4_spare ph4 vdd vss sg13g2_inv_1 $ matches Xclkinv on ref_n, so ph4 and ref_n drive equal loads
.ends
