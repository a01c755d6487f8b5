* power bench

.include ../circuit/isophase.sp
.include loads.sp

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg

* input at zero
Vcm cm 0 0.8
Rp cm vinp 1k
Rn cm vinn 1k

* fast range, then low power
Vrange rangeo 0 PWL(0 {vdd} 223n {vdd} 223.05n 0)
Rrange rangeo range 100

* clock follows the range, 200 MHz or 25 MHz
Vfast cfast 0 PULSE(0 {vdd} 0 50p 50p 2.45n 5n)
Vslow cslow 0 PULSE(0 {vdd} 0 50p 50p 19.95n 40n)
Bclk clko 0 V = v(rangeo) > {vdd/2} ? v(cfast) : v(cslow)
Rclk clko clk 50

Xdut vdd 0 vinp vinn iref range clk
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 isophase
Xload 0
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 decoder_loads

.ic v(xdut.ta0)=0 v(xdut.tb0)=0
.save i(vdd) v(vdd)

.control
tran 50p 720n

* average over whole clock periods, 20 fast and 6 low-power ones
meas tran fast_amps avg i(vdd) from=120n to=220n
meas tran low_power_amps avg i(vdd) from=480n to=720n
meas tran volts avg v(vdd) from=120n to=220n
let fast_mw = -fast_amps * volts * 1000
let low_power_mw = -low_power_amps * volts * 1000

* drift from the first half of each window to the second
meas tran fast_early avg i(vdd) from=120n to=170n
meas tran fast_late avg i(vdd) from=170n to=220n
meas tran low_power_early avg i(vdd) from=480n to=600n
meas tran low_power_late avg i(vdd) from=600n to=720n
let fast_drift_pct = 100 * (fast_late - fast_early) / fast_amps
let low_power_drift_pct = 100 * (low_power_late - low_power_early) / low_power_amps
print fast_mw low_power_mw fast_drift_pct low_power_drift_pct
rusage totalcputime
.endc
.end
