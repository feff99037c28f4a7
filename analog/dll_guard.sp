.subckt dll_guard ref ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n vtail guard0 guard1 guard2 vdd vss

* PHASE CONVERTERS
Xconv1 ph1_p ph1_n vtail ph1 vdd vss dll_c2c $ one converter per phase, the same load that ph4 sees in the PFD
Xconv2 ph2_p ph2_n vtail ph2 vdd vss dll_c2c $ as Xconv1
Xconv3 ph3_p ph3_n vtail ph3 vdd vss dll_c2c $ as Xconv1

* SAMPLERS
Xsample0 guard0 ref ph1 vdd vdd vss sg13g2_dfrbpq_1 $ smallest kit flop with Q only, never reset
Xsample1 guard1 ref ph2 vdd vdd vss sg13g2_dfrbpq_1 $ as Xsample0
Xsample2 guard2 ref ph3 vdd vdd vss sg13g2_dfrbpq_1 $ as Xsample0
.ends
