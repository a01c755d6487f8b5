* tuning bench

.include ../circuit/isophase.sp
.include loads.sp

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg

* input through 1 kOhm
Vcm cm 0 0.8
* The low-power plateaus at full scale are longer, for three periods of the slowest ring.
Vhalf half 0 PWL(0 -0.1 650n -0.1 652n -0.05 1100n -0.05 1102n 0 1550n 0 1552n 0.05 2000n 0.05 2002n 0.1
+ 2450n 0.1 2452n -0.1 4750n -0.1 4752n -0.05 6050n -0.05 6052n 0 7350n 0 7352n 0.05 8650n 0.05 8652n 0.1)
Ep sigp cm half 0 1
En sign cm half 0 -1
Rp sigp vinp 1k
Rn sign vinn 1k

* range, fast then low power
Vrange rangeo 0 PWL(0 {vdd} 2450n {vdd} 2450.05n 0)
Rrange rangeo range 100

* clock held low
Vclk clko 0 0
Rclk clko clk 50

Xdut vdd 0 vinp vinn iref range clk
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 isophase
Xload 0
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 decoder_loads

.ic v(xdut.ta0)=0 v(xdut.tb0)=0
.save v(range) v(sigp) v(sign) v(xdut.ta0) v(xdut.ta1) v(xdut.tb0) v(xdut.tb1)

.control
tran 100p 10.95u
let vdiff = v(sigp) - v(sign)
let range = v(range)
let ta0 = v(xdut.ta0)
let ta1 = v(xdut.ta1)
let tb0 = v(xdut.tb0)
let tb1 = v(xdut.tb1)
set wr_singlescale
set wr_vecnames
wrdata tuning.txt range vdiff ta0 ta1 tb0 tb1
rusage totaltime
.endc
.end
