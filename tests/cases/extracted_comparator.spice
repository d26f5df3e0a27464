* extracted_comparator: a comparator netlist in the shape that R and C extraction writes, written for the
* sensitivity tests: renumbered devices, net pieces named NET__*, two fingers for the pair and swapped ends
.subckt catkin_cmp_c5 clk inp inn calp calm outp outn vdd vss
X0 tail__a1 clk__label0 vss__label6 vss__label6 sg13_lv_nmos w=2u l=0.13u
X1 drain_p__a2 inp__label1 tail__a1 vss__label6 sg13_lv_nmos w=0.8u l=0.13u
X2 tail__a3 inp__label1 drain_p__a4 vss__label6 sg13_lv_nmos w=0.8u l=0.13u
X3 drain_n__a5 inn__label2 tail__a1 vss__label6 sg13_lv_nmos w=0.8u l=0.13u
X4 drain_n__a6 inn__label2 tail__a3 vss__label6 sg13_lv_nmos w=0.8u l=0.13u
X5 latch_p__a7 latch_n drain_p__a2 vss__label6 sg13_lv_nmos w=1u l=0.13u
X6 drain_n__a5 latch_p latch_n__a8 vss__label6 sg13_lv_nmos w=1u l=0.13u
X7 latch_p latch_n vdd__label5 vdd__label5 sg13_lv_pmos w=2u l=0.13u
X8 vdd__label5 latch_p latch_n vdd__label5 sg13_lv_pmos w=2u l=0.13u
X9 latch_p clk__label0 vdd__label5 vdd__label5 sg13_lv_pmos w=0.75u l=0.13u
X10 latch_n clk__label0 vdd__label5 vdd__label5 sg13_lv_pmos w=0.75u l=0.13u
X11 drain_p__a2 clk__label0 vdd__label5 vdd__label5 sg13_lv_pmos w=0.75u l=0.13u
X12 vdd__label5 clk__label0 drain_n__a6 vdd__label5 sg13_lv_pmos w=0.75u l=0.13u
X13 drain_p__a4 calp__label3 drain_p__a2 vss__label6 sg13_lv_nmos w=1u l=0.5u
X14 drain_n__a6 calm__label4 drain_n__a5 vss__label6 sg13_lv_nmos w=1u l=0.5u
X15 outp__label7 latch_p vss__label6 vss__label6 sg13_lv_nmos w=0.5u l=0.13u
X16 outp__label7 latch_p vdd__label5 vdd__label5 sg13_lv_pmos w=1u l=0.13u
X17 outn latch_n vss__label6 vss__label6 sg13_lv_nmos
+ w=0.5u l=0.13u
X18 outn latch_n vdd__label5 vdd__label5 sg13_lv_pmos w=1u l=0.13u
R0 drain_p__a2 drain_p__a4 12.5
C0 latch_p vss__label6 0.4f
.ends catkin_cmp_c5
