* tuning bench

.include latch_load.sp

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg

* input through 1 kOhm, 0, -200 mV and +200 mV in each range
* The rings settle slowest at the start and after the range change, so each range
* begins at zero input, whose plateau is the shortest to measure. Each low-power
* plateau at full scale holds two whole periods of the slower ring after it
* settles, at every corner.
Vcm cm 0 0.8
Vhalf half 0 PWL(0 0 700n 0 702n -0.1 1050n -0.1 1052n 0.1 1400n 0.1 1402n 0
+ 2800n 0 2802n -0.1 4700n -0.1 4702n 0.1)
Ep sigp cm half 0 1
En sign cm half 0 -1
Rp sigp vinp 1k
Rn sign vinn 1k

* range, fast then low power
Vrange rangeo 0 PWL(0 {vdd} 1400n {vdd} 1400.05n 0)
Rrange rangeo range 100

* clock held low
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
.save v(range) v(sigp) v(sign)
+ v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(ta11) v(ta12) v(ta13) v(ta14)
+ v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(tb11) v(tb12) v(tb13) v(tb14)

.control
tran 100p 6.6u
let vdiff = v(sigp) - v(sign)
let range = v(range)
set wr_singlescale
set wr_vecnames
wrdata tuning.txt range vdiff
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14
rusage totalcputime
.endc
.end
