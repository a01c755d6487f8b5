* startup bench

.include ../circuit/isophase.sp
.include loads.sp

* range and clock for each run
.param range_level = {vdd}
.param clock_period = 5n

* supply ramp from zero
Vdd vdds 0 PWL(0 0 100n {vdd})
Rdd vdds vdd 1
Iref vdd iref PWL(0 0 100n 10u)
Rref vdd iref 10meg

* input at zero
Vcm cm 0 0.8
Rp cm vinp 1k
Rn cm vinn 1k

* range and clock
* The clock starts 100 ns after the ramp. With its first edge at the end of the
* ramp, ngspice stopped on a too small time step at fast_hot.
Vrange rangeo 0 PWL(0 0 100n {range_level})
Rrange rangeo range 100
Vclk clko 0 PULSE(0 {vdd} 200n 50p 50p {clock_period/2-50p} {clock_period})
Rclk clko clk 50

Xdut vdd 0 vinp vinn iref range clk
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 isophase
Xload 0
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 decoder_loads

.save v(vdds)
+ v(xdut.ta0) v(xdut.ta1) v(xdut.ta2) v(xdut.ta3) v(xdut.ta4) v(xdut.ta5) v(xdut.ta6) v(xdut.ta7) v(xdut.ta8) v(xdut.ta9) v(xdut.ta10) v(xdut.ta11) v(xdut.ta12) v(xdut.ta13) v(xdut.ta14)
+ v(xdut.tb0) v(xdut.tb1) v(xdut.tb2) v(xdut.tb3) v(xdut.tb4) v(xdut.tb5) v(xdut.tb6) v(xdut.tb7) v(xdut.tb8) v(xdut.tb9) v(xdut.tb10) v(xdut.tb11) v(xdut.tb12) v(xdut.tb13) v(xdut.tb14)

.control
set wr_singlescale
set wr_vecnames

* power up in the fast range
tran 50p 1.0u uic
let vdd = v(vdds)
let ta0 = v(xdut.ta0)
let ta1 = v(xdut.ta1)
let ta2 = v(xdut.ta2)
let ta3 = v(xdut.ta3)
let ta4 = v(xdut.ta4)
let ta5 = v(xdut.ta5)
let ta6 = v(xdut.ta6)
let ta7 = v(xdut.ta7)
let ta8 = v(xdut.ta8)
let ta9 = v(xdut.ta9)
let ta10 = v(xdut.ta10)
let ta11 = v(xdut.ta11)
let ta12 = v(xdut.ta12)
let ta13 = v(xdut.ta13)
let ta14 = v(xdut.ta14)
let tb0 = v(xdut.tb0)
let tb1 = v(xdut.tb1)
let tb2 = v(xdut.tb2)
let tb3 = v(xdut.tb3)
let tb4 = v(xdut.tb4)
let tb5 = v(xdut.tb5)
let tb6 = v(xdut.tb6)
let tb7 = v(xdut.tb7)
let tb8 = v(xdut.tb8)
let tb9 = v(xdut.tb9)
let tb10 = v(xdut.tb10)
let tb11 = v(xdut.tb11)
let tb12 = v(xdut.tb12)
let tb13 = v(xdut.tb13)
let tb14 = v(xdut.tb14)
wrdata startup_fast.txt vdd
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14

* power up in the low-power range
alterparam range_level = 0
alterparam clock_period = 40n
reset
tran 50p 1.5u uic
let vdd = v(vdds)
let ta0 = v(xdut.ta0)
let ta1 = v(xdut.ta1)
let ta2 = v(xdut.ta2)
let ta3 = v(xdut.ta3)
let ta4 = v(xdut.ta4)
let ta5 = v(xdut.ta5)
let ta6 = v(xdut.ta6)
let ta7 = v(xdut.ta7)
let ta8 = v(xdut.ta8)
let ta9 = v(xdut.ta9)
let ta10 = v(xdut.ta10)
let ta11 = v(xdut.ta11)
let ta12 = v(xdut.ta12)
let ta13 = v(xdut.ta13)
let ta14 = v(xdut.ta14)
let tb0 = v(xdut.tb0)
let tb1 = v(xdut.tb1)
let tb2 = v(xdut.tb2)
let tb3 = v(xdut.tb3)
let tb4 = v(xdut.tb4)
let tb5 = v(xdut.tb5)
let tb6 = v(xdut.tb6)
let tb7 = v(xdut.tb7)
let tb8 = v(xdut.tb8)
let tb9 = v(xdut.tb9)
let tb10 = v(xdut.tb10)
let tb11 = v(xdut.tb11)
let tb12 = v(xdut.tb12)
let tb13 = v(xdut.tb13)
let tb14 = v(xdut.tb14)
wrdata startup_low_power.txt vdd
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14
rusage totalcputime
.endc
.end
