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

.save v(vdds) v(xdut.ta0) v(xdut.ta1) v(xdut.ta2) v(xdut.ta3) v(xdut.tb0) v(xdut.tb1) v(xdut.tb2) v(xdut.tb3)

.control
set wr_singlescale
set wr_vecnames

* power up in the fast range
tran 50p 1.4u uic
let vdd = v(vdds)
let ta0 = v(xdut.ta0)
let ta1 = v(xdut.ta1)
let ta2 = v(xdut.ta2)
let ta3 = v(xdut.ta3)
let tb0 = v(xdut.tb0)
let tb1 = v(xdut.tb1)
let tb2 = v(xdut.tb2)
let tb3 = v(xdut.tb3)
wrdata startup_fast.txt vdd ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3

* power up in the low-power range
alterparam range_level = 0
alterparam clock_period = 40n
reset
tran 50p 3u uic
let vdd = v(vdds)
let ta0 = v(xdut.ta0)
let ta1 = v(xdut.ta1)
let ta2 = v(xdut.ta2)
let ta3 = v(xdut.ta3)
let tb0 = v(xdut.tb0)
let tb1 = v(xdut.tb1)
let tb2 = v(xdut.tb2)
let tb3 = v(xdut.tb3)
wrdata startup_low_power.txt vdd ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3
rusage totaltime
.endc
.end
