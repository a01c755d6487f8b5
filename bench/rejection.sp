* rejection bench

.include latch_load.sp

* supply stepped +-30 mV
* The frequency difference settles within 60 ns of a step, but each ring's own frequency
* follows the tail gate line, which settles with 70 ns after a common-mode step, so each
* plateau waits 100 ns and then measures over 80 ns.
Vdd vdds 0 PWL(0 {vdd} 250n {vdd} 251n {vdd+0.03} 430n {vdd+0.03} 431n {vdd-0.03} 610n {vdd-0.03} 611n {vdd})
Rdd vdds vdd 1
* Without a pad decoupling capacitor ngspice stopped on a too small time step
* at the start of some fast_hot samples.
Xdecouple vdd 0 cap_cmim w=115u l=115u

* reference
Iref vdd iref 10u
Rref vdd iref 10meg

* common mode stepped +-25 mV, then a 20 mV gain step
Vcm cm 0 PWL(0 0.8 610n 0.8 611n 0.825 790n 0.825 791n 0.775 970n 0.775 971n 0.8)
Vhalf half 0 PWL(0 0 970n 0 971n 0.01)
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

Xbias vdd 0 iref range vtail_fast vtail_low vcascode sel_fast sel_low bias
Xcore vdd 0 vinp vinn vtail_fast vtail_low vcascode sel_fast sel_low
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 core
Xload vdd 0 clk
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 latch_load

.ic v(ta0)=0 v(tb0)=0
.save v(vdds) v(cm) v(sigp) v(sign)
+ v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(ta11) v(ta12) v(ta13) v(ta14)
+ v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(tb11) v(tb12) v(tb13) v(tb14)

.control
tran 50p 1150n
let vdd = v(vdds)
let vcm = v(cm)
let vdiff = v(sigp) - v(sign)
set wr_singlescale
set wr_vecnames
wrdata rejection.txt vdd vcm vdiff
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14
rusage totalcputime
.endc
.end
