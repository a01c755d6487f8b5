* conversion bench

.include ../circuit/isophase.sp
.include loads.sp

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg

* input levels through 1 kOhm
* Each level lasts 54 clocks, the 20 that the post skips and 34 that it averages.
* The first lasts 4 clocks more, because valid stays low over the first 22
* clocks, 4 in reset and 18 after it.
Vcm cm 0 0.8
Vhalf half 0 PWL(0 -0.1 290n -0.1 291n -0.075 560n -0.075 561n -0.02 830n -0.02 831n -0.005 1100n -0.005
+ 1101n 0.005 1370n 0.005 1371n 0.02 1640n 0.02 1641n 0.075 1910n 0.075 1911n 0.1 2180n 0.1)
Ep sigp cm half 0 1
En sign cm half 0 -1
Rp sigp vinp 1k
Rn sign vinn 1k

* fast range, 200 MHz clock
Vrange rangeo 0 {vdd}
Rrange rangeo range 100
Vclk clko 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Rclk clko clk 50

* decoder reset
Vrst rsto 0 PWL(0 0 20n 0 20.05n {vdd})
Rrst rsto rst_n 100

Xdut vdd 0 vinp vinn iref range clk
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 isophase
Xload 0
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 decoder_loads

.ic v(xdut.ta0)=0 v(xdut.tb0)=0
.save v(clk) v(rst_n) v(range) v(sigp) v(sign)
.save v(sa0) v(sa1) v(sa2) v(sa3) v(sa4) v(sa5) v(sa6) v(sa7) v(sa8) v(sa9) v(sa10) v(sa11) v(sa12) v(sa13) v(sa14) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4) v(sb5) v(sb6) v(sb7) v(sb8) v(sb9) v(sb10) v(sb11) v(sb12) v(sb13) v(sb14)

.control
tran 50p 2180n
let vdiff = v(sigp) - v(sign)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata convert.txt clk rst_n range vdiff sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14
rusage totalcputime
.endc
.end
