Design notes
============

Each entry is a design failure met while building isophase, with its cause
and the change that mended it. Figures are from schematic simulations at the
corner named.

Ring rail too high for the tune mirror
--------------------------------------

The first ring stages (single-finger devices, 0.3 um to 0.5 um channels) ran
with a rail of 0.72 V at 150 uA at typical and 0.87 V at 255 uA at
slow_cold. That left the tune mirror output about 0.2 V at a 1.08 V supply,
too little for a long-channel device to stay saturated. Most of the current
went into crowbar conduction on slow edges. Fingered devices (ng 4 and 8)
cut the junction capacitance and sharpened the edges, and the rail fell to
0.58 V at 140 uA at typical.

Frequency spread with short channels
------------------------------------

Stages with 0.15 um channels gave the most linear frequency against current,
but at a fixed 150 uA the ring ran at 39 MHz at slow_cold and 59 MHz at
fast_hot, a spread of 1.51. No zero-input frequency then meets both the
85 MHz ceiling and the 20 MHz swing. Stages of 0.5 um hold the spread to
1.04 (47.6 and 49.5 MHz), at the cost of a frequency that grows only as
about I^0.65.

Current modulation below the swing budget
-----------------------------------------

With I_T R_D near 0.15 V (2.7 kOhm and 3.3 kOhm tried) and a 24 um/1 um pair,
the ring current moved only +-62% at typical and +-50% at fast_hot for
+-200 mV, and the one-sided swing was 15 to 19 MHz. Hot devices need more
gate drive for the same current split. A 96 um/1 um pair near weak inversion
and R_D of 1.6 kOhm give +-79% at typical, +-80% at slow_cold and +-74% at
fast_hot, and the tuning bench measured a 23.9 MHz swing at typical.

Supply pull through the bias
----------------------------

A stacked-diode cascode on a PMOS copy mirror needs about 0.65 V from vdd,
which leaves less than the 0.45 V tail gate voltage at a 1.05 V supply, so
the first bias used a plain 4 um PMOS copy mirror for the fast tail line. Its
NMOS copy device had its drain on the PMOS diode, which follows vdd, and the
ring current moved about 20%/V with the supply. The rejection bench measured
K_VP of 9.9 MHz/V per ring against a budget of 3 MHz/V. Both tail lines now
come straight from the reference diode, each through its own 10 kOhm rppd
filter, and K_VP fell to 3.7 MHz/V. The corner spread of the ring current
fell from 1.2 to 1.08 times at the same time.

Operating point of the ring
---------------------------

An operating point of the ring alone took 12 minutes of Newton iterations,
because the DC solution of an odd ring is its metastable midpoint. The
held-clock, conversion, settling and power benches set one tap of each ring
with .ic, which gives a quick operating point and starts the ring. The
start-up bench ramps the supply from zero with uic and sets no tap.

Simulation time of the sampler
------------------------------

The 30 latches add about 640 devices. With the clock running the transient
needed about 1.7 times the Newton iterations of a run with the clock held,
and a relative tolerance of 1e-4 needed about 1.4 times those of 1e-3. The
rejection and tuning benches hold the clock, and every bench runs with
method=gear and reltol=1e-3.

Low-power range at fast_hot
---------------------------

The low-power ring runs with a rail of 0.35 V to 0.52 V, close to threshold,
and its frequency at a fixed current spreads 1.51 times between slow_cold and
fast_hot. With +-88% current modulation the sizing script put the top
frequency at 14.3 MHz at fast_hot and the bottom at 0.5 MHz at slow_cold. The
low-power slice was degenerated to 9.4 kOhm (+-68%) and the stage load raised
to 20 um x 20 um. The script now gives 1.56 MHz to 11.7 MHz, so the top still
misses 10.6 MHz at fast_hot and the decoder's increment reaches 14 per clock
there. The stage load that follows the threshold (low-power range spread
over the corners, below) brought the spread down to 1.07.

Tail line kick at a range change
--------------------------------

When the fast tail switches open, the 72 um/4 um tails fall into triode and
their gate charge pulls vtail_fast down. The settling bench measured a 106 mV
swing of the line at typical, which recovers through the 10 kOhm filter and
the diode's 4.6 kOhm. Both range changes still settle within 200 ns at
typical (166 ns and 170 ns), but the tail gate line is not as still as the
plan assumed. A charge-cancel gate now takes most of the kick (tail line
charge cancel, below).

Estimator jitter from the sampling clock
----------------------------------------

With the clock at 200 MHz, each two-tap frequency estimate jittered by
+-0.5 MHz on a 30.9 MHz difference, so the difference never stayed in its 1%
band and the settling bench reported no figure. Kickback moves the crossings
at the clock rate. The settling measurement now takes a running mean of the
estimate over 20 ns (four clocks) in the fast range and 40 ns (one clock) in
the low-power range, which moves a settling time by at most half the window.

Time step too small at fast_hot
-------------------------------

Two of the ten fast_hot rejection samples stopped 0.16 ns into the transient,
and the fast_hot start-up run stopped 10 ns after the supply ramp, each with a
time step too small at the supply node. The supply node sees only the 1 Ohm
source resistance, and the latches' crowbar currents switch on it. A 20 pF
cap_cmim on the supply pin, standing for the pad decoupling, cleared the
rejection case, and starting the start-up clock 100 ns after the ramp
cleared the start-up case, each in a short rerun of the failing deck. Whole
reruns of both benches at all three corners then finished, and the start-up
row measured 926 ns at fast_hot, where ring B took longest to settle.

Start-up time read from kickback
--------------------------------

The start-up row read 926 ns at fast_hot. A rerun of the start-up bench at
fast_hot, with all 15 taps of each ring written, read 1006 ns for ring A in
the fast range and found ring B never within 1%, although the mean of the
estimates over 50 ns bins is within 1% from about 430 ns (the supply reaches
90% at 90 ns). Each two-stage estimate moves by more than 1% as the latches'
kickback shifts the tap crossings at the clock rate, and a single estimate
outside the band set the start-up time. The start-up measurement now takes
the same 40 ns running mean as the settling measurement, which spans eight
fast clocks or one low-power clock. The same waveforms then give 345 ns in
the fast range and 491 ns in the low-power range.

Slow settling after a range change in the tuning bench
------------------------------------------------------

Once every plateau was checked for drift, the first low-power plateau of the
tuning bench failed at typical: ring A moved 0.29% between the two halves of
its window. After the change to low power the slower ring settles with a time
constant of about 100 ns (2.26 MHz, 2.370 MHz, 2.385 MHz and 2.388 MHz at
100 ns, 300 ns, 500 ns and 700 ns), while a step of the input within the
low-power range settles in under 200 ns. The bench now begins each range at
zero input, whose plateau is the shortest to measure, and waits 800 ns there
after the range change and 550 ns after the start.

Common-mode steps and the tail gate line
----------------------------------------

A common-mode step moves both rings through the tail gate line, which settles
through its 10 kOhm filter with a time constant near 70 ns. The frequency
difference settles within 60 ns, but each ring's own frequency takes about
300 ns to come within 1% of the step. K_CM therefore depends on the window:
10.3 MHz/V at 60 ns after the step, 9.4 MHz/V at 100 ns and 8.8 MHz/V at
120 ns to 250 ns (typical, rejection bench with the latch load). The rejection
rows judge the difference, so the plateaus wait 100 ns and measure over 80 ns,
and K_CM is printed as read there.

Empty time reports
------------------

Every deck ended with ``rusage totaltime``, which prints nothing in
ngspice 45, so no log held a run's time. The decks now end with
``rusage totalcputime``, which prints the elapsed time of the run.

Sign-off past the CI limit
--------------------------

The whole sign-off run took 89 minutes on 8 cores, about 600 CPU-minutes,
against an aim of 30 minutes. The 570 devices of the held latches were three
quarters of every held bench, the co-simulated decoder's 33 input bridges
about 43% of a conversion run, and most windows were longer than their
measurement needs. The held benches now load the taps with the latch load,
the convert and settling benches replay the decoder after the run, and the
tuning, rejection, power and start-up windows are cut to measured settling
with a drift check on each. The table gives single `signoff sim` runs at
slow_cold before and after, with the cores shared (about 8 to 24 runs on the
8 cores before, about 12 after), so both columns overstate the CPU time of a
run with a core of its own.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before, CPU-minutes
     - After, CPU-minutes
     - Span before and after
   * - tuning
     - 55.2
     - 7.7
     - 10.95 us, 6.6 us
   * - rejection, one sample
     - 10.6
     - 2.6
     - 1.65 us, 1.15 us
   * - settling
     - 50.5
     - 23.7 (3.0 us)
     - 3.3 us, 3.3 us
   * - convert
     - 45.3
     - 17.8
     - 2.0 us, 1.8 us
   * - startup
     - 21.7
     - 14.1
     - 1.4 us and 3 us, 1.0 us and 1.5 us
   * - power, typical
     - not run
     - 4.2
     - 2.6 us, 0.72 us

The whole sign-off run on a fresh clone then took 40.4 minutes on 8 cores
and 235.8 CPU-minutes, read by ``.ci/run`` from the runs' logs (each run has
a core of its own there):

.. list-table::
   :header-rows: 1

   * - Bench
     - typical
     - slow_cold
     - fast_hot
     - Total
   * - rejection, 10 samples each
     - 20.7
     - 22.8
     - 21.2
     - 64.7
   * - tuning
     - 6.5
     - 7.4
     - 6.4
     - 20.3
   * - settling
     - 18.9
     - 25.8
     - 19.0
     - 63.6
   * - power
     - 3.8
     -
     -
     - 3.8
   * - convert
     - 11.6
     - 16.7
     - 12.6
     - 40.9
   * - startup
     - 12.9
     - 12.9
     - 12.2
     - 38.0
   * - planted fault, power
     - 4.5
     -
     -
     - 4.5

The settling bench is now the largest part, because its segments keep their
landed lengths (next entry). The figures of these runs agree with
the landed ones within each bench's resolution: at slow_cold the tuning bench gives 14.857 MHz against 14.854 MHz
at the bottom of the fast range and 1.5491 MHz against 1.5490 MHz in the
low-power range, and conversion gives 49.2 against 49.0 codes per volt with
no error. The start-up figure changed with its measurement, as the entry
above says.

Settling to the fast range from run to run
------------------------------------------

The settling time after the change back to the fast range moved by up to
20 ns between runs that differed only in their segment lengths or in whether
the decoder was co-simulated, whose bridges add time points to the analog
solution. At typical it read 155 ns, 176 ns and 156 ns on the replayed bench
(1.3 us or 2 us of low power, 303 ns or 623 ns before the first change)
against 169 ns co-simulated, and at slow_cold 162 ns replayed against
143 ns co-simulated. The exit from the 1% band lies on a slow tail, so small
numerical differences move it. At slow_cold the rings run at 66.8 MHz and
33.3 MHz after the change, near a 2:1 ratio (next entry), and the final
difference moved by 0.4% between runs. The slow tail came from the floating
load plates (floating load plates and the settling history, below), and
with the plates held the change to fast settles in about 25 ns.

Rings pulling near a 2:1 ratio
------------------------------

The nine-level tuning sweep at slow_cold stopped at +100 mV in the fast
range, where ring A runs at 66.64 MHz and ring B at 33.36 MHz. Ring B's
frequency moved by 0.2% within 150 ns (33.36, 33.38, 33.42, 33.35 and
33.33 MHz in 50 ns bins), so the plateau failed its drift check and the sweep
gave no figure at that corner. The rings are then close to a 2:1 ratio, where
one can pull the other through the shared supply and bias, and no run has yet
separated that from other causes. The tuning rows are taken at 0 and
+-200 mV, where no plateau drifted.

With the stage loads held at vss in the fast range (floating load plates
and the settling history, below), ``make kv-sweep`` ran through at all
three corners: at slow_cold ring A gave 66.033 MHz and ring B 33.014 MHz at
+100 mV with no plateau drifting, and both curves were monotonic in both
ranges at every corner. The drift was most likely the floating plates of
the cap_cmim loads, although no run on the old loads confirmed it.

Sign-off past an hour on a slower machine
-----------------------------------------

The same benches, rerun whole on a fresh clone on a later machine (8 cores of
a 2.0 GHz AMD EPYC with 8 MB of shared L3 cache), took 65.7 minutes and
420.6 CPU-minutes against 40.4 minutes and 235.8 CPU-minutes before. The
planted-fault run, the power bench alone on the machine, took 5.0
CPU-minutes, and the same bench 7.0 with eight runs sharing the cores, so
the runs slow each other by about 40% there. Signoff starts the runs in the
order of the specification's rows, so the 30 short rejection runs go first
and the settling, conversion and start-up runs last; settling started 16
minutes in and start-up at fast_hot 39 minutes in. The cuts:

- settling: the first segment from 623 ns to 303 ns, since the bench starts
  from the operating point and the start-up from the supply ramp is the
  start-up bench's. The low-power segment keeps its 2 us and the last
  segment its 677 ns. With 517 ns after the change to fast, the fast final
  window drifted by 37.4 kHz at typical and 56.0 kHz at fast_hot, more than
  a tenth of the 1% band (31 kHz and 27 kHz), and the bench gave no figure.
  With 1.36 us of low power and 677 ns after the change, typical and
  fast_hot gave figures within 11 ns of the landed ones (147 ns and 177 ns
  to fast, 165 ns and 235 ns to low power), but at slow_cold the fast final
  window drifted by 65.6 kHz against 33 kHz: ring A was still falling, from
  66.98 MHz to 66.73 MHz over 300 ns, with ring B near half of it. How
  long the circuit stayed in low power thus moves the end of the settling
  back to fast; signoff/pending keeps that open.
- convert: each level from 60 to 54 clocks, 20 skipped and 34 averaged.
- start-up: the fast run from 1.0 us to 0.8 us and the low-power run from
  1.5 us to 1.3 us with a 600 ns final window, so the bench resolves a
  start-up of up to 460 ns in the fast range and 610 ns in low power from
  the supply's 90% point (the worst seen are 344 ns and 491 ns).
- the unit tests run beside the sign-off instead of before it.

A first rejection plateau of 180 ns instead of 250 ns was tried and
dropped: the rings are still settling from the operating point then, so
each K_VP read 1% to 1.5% higher and some floors doubled (1.87 kHz against
0.92 kHz at typical, first sample).

The whole sign-off run on a fresh clone with these cuts took 58.9 minutes on
the same machine and 370.3 CPU-minutes (rejection 119.4, settling 91.9,
convert 59.6, startup 51.8, tuning 35.1, power 5.9, planted fault 6.6), and
met the same 14 rows. Its settling figures moved within the bench's 20 ns
resolution (to fast 176, 162 and 171 ns against 156, 162 and 167 ns; to low
power 165, 90 and 234 ns against 161, 75 and 243 ns, at typical, slow_cold
and fast_hot), start-up by under 2 ns, and codes per volt by under 0.4%.

Low-power range spread over the corners
---------------------------------------

With a 600 fF cap_cmim on every stage, the low-power ring's frequency at
36 uA spread 1.51 times between slow_cold and fast_hot, because its rail
(0.35 V to 0.52 V) is mostly threshold. The whole sign-off run put the
low-power top at 11.65 MHz at fast_hot against at most 10.6 MHz. Each
stage's load is now the gate of a 17 um/5 um nmos behind a 4 um series
switch on sel_low. Its inversion charge follows the same threshold as the
ring's, so where the rail is low the load is smaller. The sizing script
gives a spread of 1.07 over the corners and crossings and a largest
decoder increment of 11.7 against 14.0 before, and the tuning bench gives
2.67 MHz to 9.24 MHz at typical, 2.04 MHz to 9.04 MHz at slow_cold and
3.15 MHz to 9.71 MHz at fast_hot, each swing 2.84 MHz or more (schematic,
one ``signoff sim`` run at each corner). These were tried first:

- the load nmos with its gate on the tap and its channel switched: its
  depletion charge loaded the fast ring too, 53.1 MHz fell to 37.2 MHz;
- the load gates left floating in the fast range: the operating point at
  slow_cold did not converge;
- a 20 um/5 um load: 2.52 MHz of swing at fast_hot, with no margin.

A 0.3 um nmos on sel_fast holds each load gate at vss in the fast range, so
no load node floats (finding C5 of the first circuit review).

Floating load plates and the settling history
---------------------------------------------

With the cap_cmim loads, each bottom plate floated in the fast range behind
its open switch. After a change back to fast the plates kept drifting with
the tap's charge, so the fast final window drifted by more than a tenth of
its band when the low-power segment was cut to 1.36 us, and the settling to
fast read 156 ns to 176 ns. With the plates held at vss the change to fast
settles in 25 ns, 21 ns and 26 ns (typical, slow_cold, fast_hot; whole
sign-off run), and a 1 us low-power segment gave the same figures at
slow_cold as 2 us (one ``signoff sim`` run of each). The
settling bench now lasts 2.05 us instead of 2.98 us.

At fast_hot and +100 mV ring A runs at 8.42 MHz in low power, close to a
third of the 25 MHz clock, and the frequency difference wanders by about
+-5 kHz with a period of a few microseconds (3.326 MHz, 3.316 MHz and
3.324 MHz at 600 ns, 1100 ns and 1400 ns), consistent with the 3.8 us beat of three
ring periods against the clock, though no run has yet separated it from other
causes. A 600 ns final window drifted by 3.8 kHz or
7.0 kHz against the 3.3 kHz allowed, depending on where it fell (one
``signoff sim`` run each, 1 us and 1.3 us of low power). The
low-power segment is 1.3 us with a 1 us final window, which drifts by 2.1 kHz
at fast_hot. The wander stays well inside the 1% band that the row judges,
but the window's place on the beat decides whether the drift check passes,
and a ring that locks to the clock is still an open case (signoff/pending,
clocked_rejection).

Tail line charge cancel
-----------------------

The nmos loads add their switches' gate charge to the range change, and
without a remedy settle_to_low_power read 259 ns at typical and 318 ns at
fast_hot (one ``signoff sim`` run at each corner). A 48 um/4 um nmos gate on vtail_fast, with its source and drain on
sel_low, puts back the charge that the opened fast tails pull from the line
when sel_low rises. Settling to low power now reads 152 ns, 144 ns and
138 ns at typical, slow_cold and fast_hot, and vtail_low moves by 2.3 mV to
3.9 mV (whole sign-off run). vtail_fast still shows a spike under 1 ns of 50 mV to 70 mV and is
back within 3 mV after 3 ns, so it misses the 20 mV of the first circuit
review (signoff/pending). Two other cancel drivers were tried on the core and
bias alone at typical: a weak pmos inverter driven by sel_fast gave 8 mV at
the change to low power but 61 mV to 66 mV at the change to fast, and a 4 um
nmos driven by range gave +37 mV and -26 mV. The cancel gate's 2 pF also
slows the fast tail line at power-up, so the fast start-up run is 1.0 us
again, and the low-power run 1.5 us, because at fast_hot a 1.3 us run left
the final window drifting by 0.116% against 0.1% (whole sign-off run).

Both remaining spikes are positive and both are timing errors of the cancel
gate, because an nmos gate moves its charge only while sel_low is below about
0.2 V. At the change to low power the cancel charge arrives with sel_low's
rise (0.3 ns to 0.9 ns after the change), while the tails' drains discharge
over 0.6 ns to 2.5 ns, and at the change to fast the tails' drains jump to
0.38 V by charge sharing as soon as sel_fast rises (0.16 ns), while sel_low
falls through 0.2 V only after 0.6 ns (core and bias alone, typical). A
12 um x 12 um cap_cmim from a node driven on sel_fast by a weak pmos and a
strong nmos, with sel_fast's rise slowed, cut the swing to 16.8 mV at
typical but gave 25.1 mV at slow_cold and 24.6 mV at fast_hot (settling
bench). The capacitor moves a charge that follows the supply, while the
tails' triode charge follows their overdrive, so it over-cancels at
slow_cold, where the residual drifted the fast final window by 35 kHz and
left settling to fast unmeasured, and under-cancels at fast_hot. The nmos
gate on sel_low is kept. A fix likely needs a cancel charge that follows the
tails' overdrive with matched timing, for example a dummy tail switched in
opposite phase.

Looser tolerances
-----------------

A rejection run with abstol=1e-9 and vntol=1e-5 beside the landed reltol
took 3% to 5% less CPU time than with the defaults (two samples at typical
and at slow_cold, eight runs sharing the cores), moved K_VP by under 0.2%
and the mismatch by under 0.5%, but moved each floor: 0.40 kHz to 0.46 kHz
against 0.92 kHz to 1.18 kHz at typical, 3.49 kHz against 1.09 kHz to
1.47 kHz at slow_cold. The saving does not pay for a floor that moves with
the tolerances, and the defaults stay.

Low-voltage cascode on the tails
--------------------------------

A first cascoded bias was built and simulated, and is not in the circuit.
The 10 uA reference passed through a 36 kOhm rppd, so that a cascode gate
line sat 0.36 V above the mirror gate and the tail drains near 0.2 V. A
reference cascode (5 um/0.13 um) stood above the diode, the fast range
switches were driven to the cascode level in the fast range by an inverter
supplied from that line, and the low-power tails got 6 um/0.13 um cascodes.
At slow_cold and 1.05 V every bias, cascode and tail device kept at least
55 mV of V_DS - V_DSAT at +-200 mV (sizing script). The rejection bench with
two samples gave K_CM per ring of 1.35 MHz/V to 1.37 MHz/V against
9.39 MHz/V to 9.43 MHz/V at typical, and K_VP of 2.68 MHz/V to 2.75 MHz/V
against 3.59 MHz/V to 3.61 MHz/V. It failed the review in three ways:

- the fixed resistor drop does not follow V_DSAT as it rises with
  temperature, so at typical and fast_hot the reference cascode ran in
  triode and the tails kept only 21 mV to 49 mV;
- vtail_fast swung 91 mV at typical and 111 mV at fast_hot at a range
  change, against 58 mV and 70 mV;
- the ring mismatch read 0.79% (typical) and 0.95% (slow_cold) in two
  samples, against 0.06% and 0.085% on the same seeds without the cascode.

Rejection and settling were run with 72 um fast tails, and the tuning bench
with 76 um tails, which restore the fast current. A bias whose cascode
drop follows the tails' V_DSAT, for example a diode-connected device of a
quarter of the tails' W/L from its own mirrored current, is the next form to
try.

Three-edge clear circuit
------------------------

A first clear circuit was built and simulated, and is not in the circuit.
With one edge, taps 0, 5 and 10 are never high together, and neither are
taps 0, 3, 6, 9 and 12, while with three or five edges they are in phase.
Two series stacks of 2 um/0.5 um nmos on those taps discharged a sense node
held near vdd by a weak pmos and a 73 fF cap_cmim, and an inverter then
turned on a 1 um nmos that held tap 0 low until the node recovered. On the
ring alone at typical it cleared a running three-edge state in 44 ns in the
fast range and 197 ns in low power, and five edges in 78 ns in the fast
range, but a low-power ring running five edges stayed at five, because the
five-device stack is too weak at the low-power rail. In a one-edge ring at
the top of the fast range the sense node sat at about 0.8 V, only 0.2 V from
the inverter's threshold, and a first version sensing five edges on three
taps only fired falsely there. The sensed taps slowed the ring by 0.6% and
raised the spread of its stage delays from 0.9% to 2.2%.

Sign-off time with the held loads
---------------------------------

The whole sign-off run on a fresh clone, with the gate loads, the charge
cancel gate and the 2.05 us settling bench, took 42.8 minutes on 8 cores and
241.0 CPU-minutes, as ``.ci/run`` printed it, and met 16 of the 23 rows. The
machine was an AMD EPYC with 32 MB of L3 cache. The same commit's rejection
samples cost about half of what they cost on the 8 MB machine of the
previous entry (1.9 CPU-minutes against 4.0 at typical), so the two
columns below differ by machine as well as by bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Previous circuit, 8 MB machine
     - Gate loads, 32 MB machine
   * - rejection, 30 runs
     - 119.4
     - 87.5
   * - tuning
     - 35.1
     - 21.8
   * - settling
     - 91.9
     - 39.1
   * - power
     - 5.9
     - 3.6
   * - convert
     - 59.6
     - 39.4
   * - startup
     - 51.8
     - 45.2
   * - planted fault
     - 6.6
     - 4.4
   * - all
     - 370.3
     - 241.0

Settling fell most, from 2.98 us to 2.05 us of transient, because the held
loads removed the slow tail after the change to fast. The 30 rejection runs
still start first, and the fault runs alone after the rows (4.4 minutes).
The longest single run was start-up at slow_cold (15.3 CPU-minutes).

Valid codes during a range change
---------------------------------

The first decoder synchronised range for its hold, while the bench drove the
circuit's range switch straight from the request. valid therefore stayed
high for the two synchroniser clocks while the rings already changed, and
after a change to the fast range it came back after 8 fast clocks, at a
time when the frequency difference of the first circuit still needed about
170 ns to settle. The decoder now drives the range switch with its own
synchronised range (range_sync), so the rings and the hold change on the
same clock, and holds valid low for 9 clocks after a change to low power and
16 after a change to the fast range. The settling post counts each valid
code whose two latch decisions span a moment before the frequency
difference settled within 1%. At the three corners that count is 0, with
the difference settled in 142 ns to 148 ns (to low power) and 21 ns to 27 ns
(to fast) in single settling runs. Replayed on the typical run, holds of 5
and 4 clocks give 3 such codes, all after the change to low power.

Pair headroom at full scale
---------------------------

At slow_cold, 1.05 V and +200 mV the input pairs ran 87 mV below
saturation (sizing script), because their drains sat one diode V_SG below
the supply. Narrower pairs and wider diodes reached only -4 mV. In the fast
range each tune mirror's gate is now held below its diode's drain by 7.5 uA
through a 4 um/1 um triode pmos. The drop is 116 mV to 204 mV at slow_cold
and 46 mV to 57 mV at fast_hot, where the diodes themselves have the least
room, and every fast-range signal-path device keeps 64 mV or more of
V_DS - V_DSAT at slow_cold, 1.05 V and +-200 mV. A first drop of 2 um/1 um
at 5 uA formed a pole of about 80 ns with the mirror gates, and a slow_cold
tuning plateau drifted 0.225% against 0.1%. The drop is shorted in the
low-power range, where the low-power pair still sits 8 mV below saturation
at slow_cold, 1.05 V and +200 mV (block deck), so that case stays open. The
7.5 uA sink sets an unmodulated floor under each ring current and adds its
own mismatch: the fast swing at fast_hot fell from 21.1 MHz to 20.7 MHz
(single tuning run), and the ring mismatch of two samples rose from 0.06%
to about 0.2% (single rejection runs at typical and slow_cold).

Low-voltage cascode, second form
--------------------------------

The cascode line is set by a 2.3 um/4 um diode on a pmos-mirrored copy of
the reference current, a sixth of the reference's W/L, so it follows the
tails' V_DSAT where the fixed resistor drop of the first form did not. The
cascodes are 1 um long, because a 0.13 um device's threshold (about 0.46 V)
does not follow the 4 um diode's (about 0.18 V). The reference is cascoded
the same way, and a follower drives the mirror gate, because at fast_hot
V_GS of the long devices falls to about 0.3 V and a diode-connected
cascoded reference would leave saturation. A 1.3 pF cap_cmim on the
reference node damps the loop through the follower, which rang without it.
The fast range switches sit under the fast cascodes, and the fast and
low-power cascode lines are filtered apart, so vcascode moves 13 mV to
23 mV at a range change against 215 mV to 350 mV with the switches above.
In single runs of the rejection bench (two samples) K_CM per ring fell
from 9.4 MHz/V to 0.7 MHz/V at typical and K_VP at slow_cold from
6.9 MHz/V to 3.8 MHz/V, while K_VP at typical rose from 3.6 MHz/V to
4.1 MHz/V with the mirror gate drop. Every tail, cascode and reference
device keeps 62 mV or more at the three corners (sizing script). In the
whole sign-off run with the clear circuit, settling to low power reads
161 ns at typical, above the 160 ns aim, and the fast swing at fast_hot is
20.55 MHz against 20 MHz, the smallest margin of any row.

Multi-edge clear, second form
-----------------------------

With one edge, taps 0, 5 and 10 are never high together, and neither are
taps 0, 3, 6, 9 and 12. With three or five edges one of these groups is in
phase. Each group drives its own stack of 0.3 um/0.5 um nmos into its own
sense node, pulled up by a pmos mirrored from an nmos whose gate is on the
ring's rail, so the pull-up follows the taps' drive over range and corner
where the first form's fixed pull-up did not. When either node falls below
the trigger threshold, a one-shot holds tap 0 low until the ring has
emptied. On the ring alone (``make clear-check``) three and five edges
clear in 57 ns to 160 ns in the fast range and 140 ns to 443 ns in low
power at the three corners, and in one-edge operation the sense nodes stay
at least 0.48 V above the threshold at every end of both ranges. At the
very bottom of the low-power range at slow_cold (9.4 uA) five edges take
1526 ns to clear, which stays open. The clear slows the fast ring by 0.12%,
against 0.72% for the first form, and holds tap 0 at power-up, which leaves
the start-up figures unchanged.

Sign-off time with the new benches
----------------------------------

The whole sign-off run on a fresh clone, with the cascoded bias, the clear
circuit, the longer convert bench and the convert_low_power and three_edge
benches, took 42.6 minutes on 8 cores and 282.3 CPU-minutes, as
``.ci/run`` printed it, on the same 32 MB machine as the entry above, and
met 19 of the 26 rows. convert rose from 39.4 to 47.5 CPU-minutes with its
two levels at +-200 mV, convert_low_power added 36.6 and three_edge 10.5,
while rejection fell from 87.5 to 82.0. The run starts the benches in the
order of the specification's rows and then those of the project's own
rows, whatever their order in the configuration, so the two new benches
start last and set the end of the run.
