* sampler
.subckt sampler vdd vss clk
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14

* clock input stage
* Three inversions hand the latches the inverted clock they take.
XMclk_in_n clkb_in clk vss vss sg13_lv_nmos w=2u l=0.13u ; fast fall on the evaluate edge
XMclk_in_p clkb_in clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; precharge edge is not timed
Xw_clkb_in clkb_in vss cparasitic c=5f ; wire estimate

* clock middle stage
XMclk_mid_n clk_mid clkb_in vss vss sg13_lv_nmos w=1.5u l=0.13u ; precharge edge is not timed
XMclk_mid_p clk_mid clkb_in vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 ; fast rise into both ring drivers
Xw_clk_mid clk_mid vss cparasitic c=10f ; wire estimate

* clock drivers, one per ring
XMclk_a_n clkb_a clk_mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 55 ps edge into 15 latches at slow_cold
XMclk_a_p clkb_a clk_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; precharge edge is not timed
Xw_clkb_a clkb_a vss cparasitic c=20f ; wire estimate
XMclk_b_n clkb_b clk_mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; same as ring A
XMclk_b_p clkb_b clk_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; same as ring A
Xw_clkb_b clkb_b vss cparasitic c=20f ; wire estimate

* ring A latches
Xa0 vdd vss clkb_a ta0 ta1 sa0 sa0_b strongarm
Xa1 vdd vss clkb_a ta1 ta2 sa1 sa1_b strongarm
Xa2 vdd vss clkb_a ta2 ta3 sa2 sa2_b strongarm
Xa3 vdd vss clkb_a ta3 ta4 sa3 sa3_b strongarm
Xa4 vdd vss clkb_a ta4 ta5 sa4 sa4_b strongarm
Xa5 vdd vss clkb_a ta5 ta6 sa5 sa5_b strongarm
Xa6 vdd vss clkb_a ta6 ta7 sa6 sa6_b strongarm
Xa7 vdd vss clkb_a ta7 ta8 sa7 sa7_b strongarm
Xa8 vdd vss clkb_a ta8 ta9 sa8 sa8_b strongarm
Xa9 vdd vss clkb_a ta9 ta10 sa9 sa9_b strongarm
Xa10 vdd vss clkb_a ta10 ta11 sa10 sa10_b strongarm
Xa11 vdd vss clkb_a ta11 ta12 sa11 sa11_b strongarm
Xa12 vdd vss clkb_a ta12 ta13 sa12 sa12_b strongarm
Xa13 vdd vss clkb_a ta13 ta14 sa13 sa13_b strongarm
Xa14 vdd vss clkb_a ta14 ta0 sa14 sa14_b strongarm

* ring B latches
Xb0 vdd vss clkb_b tb0 tb1 sb0 sb0_b strongarm
Xb1 vdd vss clkb_b tb1 tb2 sb1 sb1_b strongarm
Xb2 vdd vss clkb_b tb2 tb3 sb2 sb2_b strongarm
Xb3 vdd vss clkb_b tb3 tb4 sb3 sb3_b strongarm
Xb4 vdd vss clkb_b tb4 tb5 sb4 sb4_b strongarm
Xb5 vdd vss clkb_b tb5 tb6 sb5 sb5_b strongarm
Xb6 vdd vss clkb_b tb6 tb7 sb6 sb6_b strongarm
Xb7 vdd vss clkb_b tb7 tb8 sb7 sb7_b strongarm
Xb8 vdd vss clkb_b tb8 tb9 sb8 sb8_b strongarm
Xb9 vdd vss clkb_b tb9 tb10 sb9 sb9_b strongarm
Xb10 vdd vss clkb_b tb10 tb11 sb10 sb10_b strongarm
Xb11 vdd vss clkb_b tb11 tb12 sb11 sb11_b strongarm
Xb12 vdd vss clkb_b tb12 tb13 sb12 sb12_b strongarm
Xb13 vdd vss clkb_b tb13 tb14 sb13 sb13_b strongarm
Xb14 vdd vss clkb_b tb14 tb0 sb14 sb14_b strongarm
.ends
