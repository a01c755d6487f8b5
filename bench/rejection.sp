* rejection bench

.include ../circuit/isophase.sp
.include loads.sp

* supply stepped +-30 mV
Vdd vdds 0 PWL(0 {vdd} 400n {vdd} 401n {vdd+0.03} 650n {vdd+0.03} 651n {vdd-0.03} 900n {vdd-0.03} 901n {vdd})
Rdd vdds vdd 1
* Without a pad decoupling capacitor ngspice stopped on a too small time step
* at the start of some fast_hot samples.
Xdecouple vdd 0 cap_cmim w=115u l=115u

* reference
Iref vdd iref 10u
Rref vdd iref 10meg

* common mode stepped +-25 mV, then a 20 mV gain step
Vcm cm 0 PWL(0 0.8 900n 0.8 901n 0.825 1150n 0.825 1151n 0.775 1400n 0.775 1401n 0.8)
Vhalf half 0 PWL(0 0 1400n 0 1401n 0.01)
Ep sigp cm half 0 1
En sign cm half 0 -1
Rp sigp vinp 1k
Rn sign vinn 1k

* fast range
Vrange rangeo 0 {vdd}
Rrange rangeo range 100

* sampling clock held low
Vclk clko 0 0
Rclk clko clk 50

Xdut vdd 0 vinp vinn iref range clk
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 isophase
Xload 0
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 decoder_loads

.ic v(xdut.ta0)=0 v(xdut.tb0)=0
.save v(vdds) v(cm) v(sigp) v(sign) v(xdut.ta0) v(xdut.ta1) v(xdut.tb0) v(xdut.tb1)

.control
tran 50p 1.65u
let vdd = v(vdds)
let vcm = v(cm)
let vdiff = v(sigp) - v(sign)
let ta0 = v(xdut.ta0)
let ta1 = v(xdut.ta1)
let tb0 = v(xdut.tb0)
let tb1 = v(xdut.tb1)
set wr_singlescale
set wr_vecnames
wrdata rejection.txt vdd vcm vdiff ta0 ta1 tb0 tb1
rusage totaltime
.endc
.end
