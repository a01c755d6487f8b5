* three-edge clear bench

.include ../circuit/isophase.sp
.include loads.sp

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg

* input held at +20 mV, so that rings read in lockstep cannot pass as correct
Vcm cm 0 0.8
Ep sigp cm half 0 1
En sign cm half 0 -1
Vhalf half 0 0.01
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

* start each ring with edges at taps 0, 5 and 10
.ic v(xdut.ta0)=0 v(xdut.ta1)=0.55 v(xdut.ta2)=0 v(xdut.ta3)=0.55 v(xdut.ta4)=0 v(xdut.ta5)=0 v(xdut.ta6)=0.55 v(xdut.ta7)=0 v(xdut.ta8)=0.55 v(xdut.ta9)=0 v(xdut.ta10)=0 v(xdut.ta11)=0.55 v(xdut.ta12)=0 v(xdut.ta13)=0.55 v(xdut.ta14)=0
.ic v(xdut.tb0)=0 v(xdut.tb1)=0.55 v(xdut.tb2)=0 v(xdut.tb3)=0.55 v(xdut.tb4)=0 v(xdut.tb5)=0 v(xdut.tb6)=0.55 v(xdut.tb7)=0 v(xdut.tb8)=0.55 v(xdut.tb9)=0 v(xdut.tb10)=0 v(xdut.tb11)=0.55 v(xdut.tb12)=0 v(xdut.tb13)=0.55 v(xdut.tb14)=0
.save v(clk) v(rst_n) v(range)
.save v(sa0) v(sa1) v(sa2) v(sa3) v(sa4) v(sa5) v(sa6) v(sa7) v(sa8) v(sa9) v(sa10) v(sa11) v(sa12) v(sa13) v(sa14) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4) v(sb5) v(sb6) v(sb7) v(sb8) v(sb9) v(sb10) v(sb11) v(sb12) v(sb13) v(sb14)
.save v(xdut.ta0) v(xdut.ta1) v(xdut.ta2) v(xdut.ta3) v(xdut.ta4) v(xdut.ta5) v(xdut.ta6) v(xdut.ta7) v(xdut.ta8) v(xdut.ta9) v(xdut.ta10) v(xdut.ta11) v(xdut.ta12) v(xdut.ta13) v(xdut.ta14) v(xdut.tb0) v(xdut.tb1) v(xdut.tb2) v(xdut.tb3) v(xdut.tb4) v(xdut.tb5) v(xdut.tb6) v(xdut.tb7) v(xdut.tb8) v(xdut.tb9) v(xdut.tb10) v(xdut.tb11) v(xdut.tb12) v(xdut.tb13) v(xdut.tb14)

.control
tran 50p 450n
let clk = v(clk)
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
set wr_singlescale
set wr_vecnames
wrdata three_edge.txt clk rst_n range sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14
rusage totalcputime
.endc
.end
