* conversion bench

.include ../circuit/isophase.sp
.include loads.sp
.include decoder_cosim.sp

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg

* input levels through 1 kOhm
Vcm cm 0 0.8
Vhalf half 0 PWL(0 -0.075 500n -0.075 501n -0.02 800n -0.02 801n -0.005 1100n -0.005 1101n 0.005 1400n 0.005 1401n 0.02 1700n 0.02 1701n 0.075 2000n 0.075)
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

Xdecoder clk rst_n range
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14
+ code0 code1 code2 code3 code4 code5 valid decoder_cosim

.ic v(xdut.ta0)=0 v(xdut.tb0)=0
.save v(clk) v(sigp) v(sign) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

.control
tran 50p 2000n
let vdiff = v(sigp) - v(sign)
let clk = v(clk)
let valid = v(valid)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let code4 = v(code4)
let code5 = v(code5)
set wr_singlescale
set wr_vecnames
wrdata convert.txt clk vdiff valid code0 code1 code2 code3 code4 code5
rusage totaltime
.endc
.end
