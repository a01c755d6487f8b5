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
and R_D of 1.6 kOhm give +-86% at typical, +-87% at slow_cold and +-80% at
fast_hot.

Cascoded bias mirror without headroom
-------------------------------------

A stacked-diode cascode on the PMOS copy mirror needs about 0.65 V from vdd,
which leaves less than the 0.45 V tail gate voltage at a 1.05 V supply. The
bias uses single 4 um long-channel mirrors instead.

Operating point of the ring
---------------------------

An operating point of the ring alone took 12 minutes of Newton iterations,
because the DC solution of an odd ring is its metastable midpoint. The
benches set one tap of each ring with .ic, which gives a quick operating
point and starts the ring.

Simulation time of the sampler
------------------------------

The 30 latches add about 640 devices. With the clock running the transient
needed about 1.7 times the Newton iterations of a run with the clock held,
and a relative tolerance of 1e-4 needed about 1.4 times those of 1e-3. The
rejection and tuning benches hold the clock, and every bench runs with
method=gear and reltol=1e-3.
