* conversion bench, low-power range after a range change

.include ../circuit/isophase.sp
.include loads.sp

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg

* input levels through 1 kOhm
* The first level holds the start, the change to low power, the decoder's hold
* of 9 slow clocks and 17 counted ones. The second holds the 10 clocks that the
* post skips and 17 counted ones.
Vcm cm 0 0.8
Vhalf half 0 PWL(0 -0.1 1100n -0.1 1101n 0.1 2180n 0.1)
Ep sigp cm half 0 1
En sign cm half 0 -1
Rp sigp vinp 1k
Rn sign vinn 1k

* range change to low power
* The request goes to the decoder, and range_switch to the circuit as the
* decoder's range_sync drives it, 100 ps after the second clock edge that reads
* the request. The clock changes to 25 MHz where both clocks are low, before
* the next fast edge, so that the decoder's hold counts slow clocks only.
Vrequest requesto 0 PWL(0 {vdd} 58n {vdd} 58.05n 0)
Rrequest requesto range 100
Vswitch switcho 0 PWL(0 {vdd} 66.1n {vdd} 66.15n 0)
Rswitch switcho range_switch 100
Vfast cfast 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Vslow cslow 0 PULSE(0 {vdd} 1n 50p 50p 19.95n 40n)
Vselect select 0 PWL(0 1 69n 1 69.05n 0)
Bclk clko 0 V = v(select) > 0.5 ? v(cfast) : v(cslow)
Rclk clko clk 50

* decoder reset
Vrst rsto 0 PWL(0 0 20n 0 20.05n {vdd})
Rrst rsto rst_n 100

Xdut vdd 0 vinp vinn iref range_switch clk
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 isophase
Xload 0
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 decoder_loads

.ic v(xdut.ta0)=0 v(xdut.tb0)=0
.save v(clk) v(rst_n) v(range) v(range_switch) v(sigp) v(sign)
.save v(sa0) v(sa1) v(sa2) v(sa3) v(sa4) v(sa5) v(sa6) v(sa7) v(sa8) v(sa9) v(sa10) v(sa11) v(sa12) v(sa13) v(sa14) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4) v(sb5) v(sb6) v(sb7) v(sb8) v(sb9) v(sb10) v(sb11) v(sb12) v(sb13) v(sb14)

.control
tran 50p 2180n
let vdiff = v(sigp) - v(sign)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata convert_low_power.txt clk rst_n range range_switch vdiff sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14
rusage totalcputime
.endc
.end
