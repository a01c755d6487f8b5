* latch load of the held sampler

* One StrongARM latch with its clock held, cut to the devices that touch the
* taps: the tail, the input pair, the kickback dummies and the clears of the
* input drains, with the sizes of circuit/strongarm.sp. The held inverted
* clock sits at vdd, so the clears hold both drains at vss. The regenerative
* pair and the output latch hang on those cleared drains and never reach a tap.
.subckt latch_input vdd vss clk inp inn
XMtail tail clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMinp drain_p inp tail vdd sg13_lv_pmos w=1u l=0.13u
XMinn drain_n inn tail vdd sg13_lv_pmos w=1u l=0.13u
XMcancel_p clk inp clk vdd sg13_lv_pmos w=0.7u l=0.13u
XMcancel_n clk inn clk vdd sg13_lv_pmos w=0.7u l=0.13u
XMclear_p drain_p clk vss vss sg13_lv_nmos w=0.15u l=0.13u
XMclear_n drain_n clk vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends

* Every latch keeps its own devices, so each draws its own mismatch.
.subckt latch_load vdd vss clk
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14

* clock buffer of the sampler
* The held clock lines come from the sampler's own drivers, so they sit at the
* circuit's vdd and follow it through a supply step.
XMclk_in_n clkb_in clk vss vss sg13_lv_nmos w=2u l=0.13u
XMclk_in_p clkb_in clk vdd vdd sg13_lv_pmos w=1u l=0.13u
Xw_clkb_in clkb_in vss cparasitic c=5f
XMclk_mid_n clk_mid clkb_in vss vss sg13_lv_nmos w=1.5u l=0.13u
XMclk_mid_p clk_mid clkb_in vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4
Xw_clk_mid clk_mid vss cparasitic c=10f
XMclk_a_n clkb_a clk_mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMclk_a_p clkb_a clk_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xw_clkb_a clkb_a vss cparasitic c=20f
XMclk_b_n clkb_b clk_mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMclk_b_p clkb_b clk_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Xw_clkb_b clkb_b vss cparasitic c=20f

* ring A latches
Xa0 vdd vss clkb_a ta0 ta1 latch_input
Xa1 vdd vss clkb_a ta1 ta2 latch_input
Xa2 vdd vss clkb_a ta2 ta3 latch_input
Xa3 vdd vss clkb_a ta3 ta4 latch_input
Xa4 vdd vss clkb_a ta4 ta5 latch_input
Xa5 vdd vss clkb_a ta5 ta6 latch_input
Xa6 vdd vss clkb_a ta6 ta7 latch_input
Xa7 vdd vss clkb_a ta7 ta8 latch_input
Xa8 vdd vss clkb_a ta8 ta9 latch_input
Xa9 vdd vss clkb_a ta9 ta10 latch_input
Xa10 vdd vss clkb_a ta10 ta11 latch_input
Xa11 vdd vss clkb_a ta11 ta12 latch_input
Xa12 vdd vss clkb_a ta12 ta13 latch_input
Xa13 vdd vss clkb_a ta13 ta14 latch_input
Xa14 vdd vss clkb_a ta14 ta0 latch_input

* ring B latches
Xb0 vdd vss clkb_b tb0 tb1 latch_input
Xb1 vdd vss clkb_b tb1 tb2 latch_input
Xb2 vdd vss clkb_b tb2 tb3 latch_input
Xb3 vdd vss clkb_b tb3 tb4 latch_input
Xb4 vdd vss clkb_b tb4 tb5 latch_input
Xb5 vdd vss clkb_b tb5 tb6 latch_input
Xb6 vdd vss clkb_b tb6 tb7 latch_input
Xb7 vdd vss clkb_b tb7 tb8 latch_input
Xb8 vdd vss clkb_b tb8 tb9 latch_input
Xb9 vdd vss clkb_b tb9 tb10 latch_input
Xb10 vdd vss clkb_b tb10 tb11 latch_input
Xb11 vdd vss clkb_b tb11 tb12 latch_input
Xb12 vdd vss clkb_b tb12 tb13 latch_input
Xb13 vdd vss clkb_b tb13 tb14 latch_input
Xb14 vdd vss clkb_b tb14 tb0 latch_input
.ends
