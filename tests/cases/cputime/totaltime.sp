* run at tt, 1.2 V, 27 C
r1 a 0 1k
c1 a 0 1n
r2 in a 1k
v1 in 0 pulse(0 1.2 0 1n 1n 10n 20n)
.control
tran 10p 200n
meas tran va avg v(a) from=100n to=200n
rusage totaltime
tran 10p 200n
rusage totaltime
.endc
.end
