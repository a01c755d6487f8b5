# isophase

isophase is a pseudo-differential ring-oscillator VCO quantizer on IHP SG13G2
1.2 V MOS, made for the digital control loop of a multiphase buck controller.
It turns a differential error voltage into a first-order noise-shaped code at
200 MS/s (fast range) or 25 MS/s (low-power range). Two current-fed rings share
one supply and one layout. At zero input, where both rings carry the same
current, a supply or common-mode step moves both alike and reaches the code
only through their mismatch (Borgmans and Rombouts, *The Mismatch Performance
of Pseudo Digital Ring Oscillators Used in VCO ADCs: PSRR and CMRR*,
Section IV).

```
 vinp ─┐   ┌─────────────── core ────────────────────────┐
 vinn ─┼──►│ transconductor ─► tune mirror A ─► ring A   │─ ta[14:0] ─┐
       │   │ fast and low      ─► tune mirror B ─► ring B │─ tb[14:0] ─┤
       │   │ slices, rppd R_D     (switched gate loads)   │            ▼
 iref ─┼──►└──────────▲───────────────────▲───────────────┘   sampler (30 StrongARM
range ─┴──► bias ─────┘ vtail_fast/low    │ sel_low                  latches, clock buffer)
            (cascoded mirror, range buffer: sel_fast, sel_low)         │ sa, sb
                                                              clk ────►│
                                                                       ▼
                                      range ──► decoder (SystemVerilog) ─► code[5:0], valid
                                                 └─► range_sync, to the range pin above
```

A positive input steers more of the transconductor's current into ring A and
less into ring B. Each clock, a latch on every tap compares tap k with tap k+1
of the same ring, and the decoder turns the 15 decisions of each ring into a
phase of 0 to 29 stage delays. The code is the difference of the two rings'
phase increments, D = ΔφA − ΔφB, in two's complement.

The bias is a cascoded mirror. Its cascode line is set by a diode of a sixth
of the reference's W/L on its own copy of the reference current, so the
line follows the tails' V_DSAT over the corners. In the fast range each tune
mirror's gate sits below its diode's drain by a small triode drop, which
keeps the input pairs saturated at full scale on a low supply. Each ring has
a clear circuit on taps that are in phase only when three or five edges
circulate, and it then holds tap 0 low until the ring runs with one edge.

## Key parameters

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Technology | | IHP SG13G2, lv MOS | | |
| Supply | 1.08 | 1.20 | 1.32 | V |
| Temperature | −40 | 27 | 105 | °C |
| Input, differential | −200 | | +200 | mV |
| Input common mode | | 0.80 | | V |
| Reference current | | 10 | | µA |
| Sample rate, fast range | | 200 | | MS/s |
| Sample rate, low-power range | | 25 | | MS/s |
| Code | −32 | | +31 | LSB |

## Results

The figures below come from one whole `signoff run` of
signoff/isophase.toml, the run that `.ci/run` makes, on a fresh clone of this
version. Every figure is from the schematic (junction areas from the kit,
wire loads estimated), at the typical (tt, 1.20 V, 27 °C), slow_cold (ss,
1.08 V, −40 °C, rppd and cap wcs) and fast_hot (ff, 1.32 V, 105 °C, rppd and
cap bcs) corners. The rejection rows use 10 fixed-seed mismatch samples at
each corner. Nothing is drawn yet, so no figure comes from an extracted
layout.

| Row | Limit | Worst | Where | Other corners | Status |
|---|---|---|---|---|---|
| PSRR, fast range, at zero input | ≥ 40 dB | above 64.1 dB | typical | above 64.4 dB slow_cold, above 72.2 dB fast_hot | met (stretch 50 dB met) |
| CMRR, fast range, at zero input | ≥ 28 dB | above 62.5 dB | typical | above 62.8 dB slow_cold, above 70.6 dB fast_hot | met |
| Ring mismatch, one sigma | ≤ 2% | 0.62% | slow_cold | 0.51% typical | met |
| Fast range, lowest frequency | ≥ 10 MHz | 16.40 MHz | slow_cold | 19.76 typical, 23.93 fast_hot | met |
| Fast range, highest frequency | ≤ 85 MHz | 78.58 MHz | slow_cold | 77.17 typical, 75.78 fast_hot | met at the three corners, missed at a crossing (signoff/pending) |
| Fast range, one-sided swing | ≥ 20 MHz | 20.55 MHz | fast_hot | 23.12 typical, 25.37 slow_cold | met at the three corners, missed at a crossing (signoff/pending) |
| Low-power range, lowest frequency | ≥ 1.25 MHz | 2.227 MHz | slow_cold | 2.642 typical, 2.942 fast_hot | met |
| Low-power range, highest frequency | ≤ 10.6 MHz | 9.443 MHz | fast_hot | 9.134 typical, 9.137 slow_cold | met |
| Low-power range, one-sided swing | ≥ 2.5 MHz | 2.793 MHz | fast_hot | 2.871 typical, 3.222 slow_cold | met at the three corners, missed at a crossing (signoff/pending) |
| Settling, fast to low power, from range_sync at the range pin, two clocks after the request | ≤ 200 ns | 161 ns | typical | 151 slow_cold, 151 fast_hot | met |
| Settling, low power to fast, from range_sync at the range pin, two clocks after the request | ≤ 200 ns | 50 ns | slow_cold | 33 typical, 25 fast_hot | met |
| Valid codes while the rings settle (own row) | 0 | 0 | all three | | met |
| Power, fast range | ≤ 2 mW | 0.826 mW | typical | | met |
| Power, low-power range | ≤ 0.3 mW | 0.201 mW | typical | | met |
| Conversion errors, fast range, typical and every corner | 0 | 0 | all three | | met |
| Conversion errors, low-power range after a change (own row) | 0 | 0 | all three | | met |
| Start-up, worse range, from the supply at 90% (supply and reference ramped together over 100 ns, clock running from 100 ns after the ramp) | ≤ 1000 ns | 455 ns | slow_cold | 328 typical, 336 fast_hot | met |
| Three edges to one edge (own row) | ≤ 1000 ns | 96 ns | slow_cold | 67 typical, 57 fast_hot | met |
| SNDR (model), model agreement | | | | | model not built yet |
| Decoder bench, reset, slack, routing | | | | | not built yet |

In the settling bench the request to low power at 293 ns reaches the range
pin at 300.1 ns on the fast clock, and the request to fast at 1525 ns reaches
it at 1600.1 ns on the slow clock; each time the clock runs at its new rate
from the next clock on.

The rejection bench resolves a shift of the frequency difference down to
three times its floor (see Benches), so a PSRR or CMRR figure of "above N dB"
is that bound. In this run 22 of the 30 PSRR figures and 28 of the 30 CMRR
figures were such bounds. The lowest PSRR that the bench resolved was
67.2 dB (slow_cold, sample 7), and the lowest CMRR 75.3 dB (fast_hot,
sample 3). Other figures of the same run: codes per volt 45.2 (typical),
49.7 (slow_cold) and 40.4 (fast_hot) in the fast range, and 39.0, 41.5 and
39.1 in the low-power range, supply sensitivity K_VP per ring 3.66 to
4.15 MHz/V (typical), K_CM per ring 0.66 to 0.72 MHz/V (typical), gain of
the frequency difference 354 MHz/V (typical), and a swing after a range
change of 56.5 mV, 50.5 mV and 69.3 mV on the fast tail gate line and
1.3 mV, 0.6 mV and 2.6 mV on the low-power one (typical, slow_cold,
fast_hot). The fast line's swing is a spike under 1 ns, and it is an open
item (signoff/pending).

The sizing script (`python3 -m isophase.sizing`) predicts the frequencies
within a few percent from the ring alone: 9.47 MHz at the low-power top at
fast_hot against 9.44 MHz measured, and a frequency spread at fixed current
of 1.03 (fast) and 1.07 (low power) over the corners and crossings. Its
PSRR and CMRR predictions, from the kit's mismatch only, are 77 dB and
99 dB worst of 10 at slow_cold.

The whole run took 39.6 minutes of wall time on 8 cores of an Intel Xeon at
2.6 GHz with 48 MB of L3 cache and 267.8 CPU-minutes, as `.ci/run` printed it.
A second whole run of the same circuits and benches on that machine, with the
same figures, took 48.3 minutes and 328.2 CPU-minutes, so the machine's load
moves the time by a fifth. The same circuit took 42.6 minutes and 282.3
CPU-minutes on 8 cores of an AMD EPYC with 32 MB of L3 cache. The run starts the
benches in the order of the specification's rows and then the benches of the
project's own rows, so convert_low_power and three_edge start last.

| Bench | typical | slow_cold | fast_hot | Total |
|---|---|---|---|---|
| rejection (10 samples each) | 24.7 | 24.9 | 25.3 | 74.9 |
| tuning | 7.5 | 8.2 | 7.2 | 22.9 |
| settling | 11.3 | 13.5 | 11.6 | 36.4 |
| power | 3.6 | | | 3.6 |
| convert | 14.3 | 17.6 | 14.7 | 46.6 |
| convert_low_power | 11.1 | 12.2 | 10.6 | 33.8 |
| startup | 12.2 | 12.3 | 12.3 | 36.8 |
| three_edge | 2.9 | 3.3 | 2.8 | 9.0 |
| planted fault (power) | 3.7 | | | 3.7 |
| all | | | | 267.8 |

### Characterisation outside CI

These runs were made once on the schematic, outside CI, and are not rows.
None of them has been repeated on the cascoded bias, the mirror gate drop
and the clear circuit, so their figures belong to the earlier circuits
named here. `make fixture-check` found the latch load equal to the whole
held sampler within 0.002% in every ring frequency and 0.27% in K_VP, K_CM
and the gain at the three corners (cap_cmim ring loads). `make
decoding-check` found no clock at which the replayed decoder differs from
the co-simulated one, in convert and settling at the three corners, on the
earlier decoder, convert (1.8 µs) and settling (3.3 µs) benches. With the
decoder's range_sync output, `make decoding-check
DECODING_BENCHES=convert_low_power DECODING_CORNERS=typical` compared 67
clocks of code, valid and range_sync and found none that differ (gate
loads, before the cascode). `make kv-sweep` gave monotonic curves for both
rings in both ranges at the three corners on the gate loads (fast range
18.04 to 77.35 MHz at typical, 14.68 to 76.02 MHz at slow_cold and 23.58 to
76.87 MHz at fast_hot). `make clear-check` runs the clear circuit on the
ring alone; its figures are in the design notes (multi-edge clear).

## Benches

Each bench is a plain ngspice deck in bench/ that writes its waveforms, and
`python3 -m isophase.post` turns them into figures. A ring's frequency comes
from the crossings of every stage's output with its input, each stage timed
over its own whole periods, and a window in which the stages do not switch
in order (a ring with more than one edge) fails. Every plateau and final
window is also measured in its two halves, and a measurement whose halves
differ by more than a tenth of the band that its row is judged by fails
instead of giving a figure.

| Bench | Rows | Sampler | Span |
|---|---|---|---|
| tuning | fast and low-power frequencies and swings, at 0, −200 and +200 mV in each range | latch load, clock held | 6.6 µs |
| rejection | PSRR, CMRR, ring mismatch (10 samples) | latch load, clock held | 1.15 µs |
| settling | both range changes, wrong-sign codes, valid codes while the rings settle, swing of both tail gate lines | whole sampler, clocked | 2.05 µs |
| power | fast and low-power supply power | whole sampler, clocked | 0.72 µs |
| convert | conversion errors, fast range, eight levels from −200 mV to +200 mV | whole sampler, clocked | 2.18 µs |
| convert_low_power | conversion errors, low-power range after a change, −200 mV and +200 mV | whole sampler, clocked | 2.18 µs |
| startup | start-up time in both ranges | whole sampler, clocked | 1.0 µs and 1.5 µs |
| three_edge | time from a start with three edges to one edge, both rings | whole sampler, clocked | 0.45 µs |

The tuning and rejection benches hold the sampler's clock low, and load each
tap with bench/latch_load.sp instead of the whole sampler. It holds each
latch's tail, input pair, kickback dummies and drain clears with the sizes of
circuit/strongarm.sp, each latch with its own devices and so its own mismatch
draw, and the sampler's clock buffer, whose drivers hold the inverted clock
lines at the circuit's vdd. With the clock held the clears keep both input
drains at vss, so the regenerative pair and the output latch never reach a
tap. `make fixture-check` runs both benches with the latch load and with the
whole held sampler at the three corners (rejection with two mismatch
samples, tuning in both ranges) and compares each ring's frequency, K_VP,
K_CM and the gain. In its run the frequencies agreed within 0.002% and K_VP,
K_CM and the gain within 0.27%, and the same seed gave the same ring
mismatch with either load.

The clocked benches keep the whole sampler. The convert, convert_low_power
and settling benches write the 30 latch outputs with clk, rst_n and range, and the post script
replays them through rtl/decoder.sv in Icarus (tb/decoder_replay.sv),
digitised as ngspice's bridge does (0.6 V, the first time point past it,
10 ps). Nothing analog reads the decoder's code or valid in these benches.
The settling and convert_low_power benches drive the circuit's range pin
(range_switch) 100 ps after the clock edge on which the decoder's range_sync
changes, and their posts fail unless the replayed range_sync equals that pin
on every clock from the third after reset. `make decoding-check` runs the
three benches with the decoder
co-simulated through d_cosim and requires the replayed code, valid and
range_sync streams of the same run to equal the co-simulated ones, clock for
clock.

The rejection bench's floor is the largest drift of the frequency difference
between the halves of a plateau. Where a supply or common-mode shift is below
three times the floor, the bench prints the rejection that three times the
floor would give, so PSRR and CMRR figures of that kind read "above N dB".

## Signal interface

| Signal | Direction | Domain | Description |
|---|---|---|---|
| vdd, vss | supply | | 1.08 V to 1.32 V, shared with the switching logic |
| vinp, vinn | input | analog | 0.80 V common mode, ±200 mV differential full scale |
| iref | input | analog | 10 µA into the pin |
| range | input | digital | range request to the decoder, 1 for the fast range, 0 for the low-power range |
| range_sync | output | digital | range after the decoder's two-flop synchroniser, which drives the range pin of circuit/isophase.sp |
| clk | input | digital | sample clock, 200 MHz or 25 MHz, which must change rate on the first clock after range_sync changes |
| rst_n | input | digital | decoder reset, active low |
| code[5:0] | output | digital | D = ΔφA − ΔφB, one per clock, three clocks after the sample |
| valid | output | digital | low after reset, and from the clock after range_sync changes for 16 clocks (to the fast range) or 9 clocks (to low power) |

| Block | File | Subcircuit ports |
|---|---|---|
| bias | circuit/bias.sp | vdd vss iref range vtail_fast vtail_low vcascode sel_fast sel_low |
| transconductor | circuit/transconductor.sp | vdd vss vinp vinn vtail_fast vtail_low vcascode sel_fast rail_a rail_b |
| ring | circuit/ring.sp | rail vss sel_low sel_fast t0 … t14 |
| ring_clear | circuit/ring.sp | vdd vss rail t0 t3 t5 t6 t9 t10 t12 |
| core | circuit/core.sp | vdd vss vinp vinn vtail_fast vtail_low vcascode sel_fast sel_low ta0 … ta14 tb0 … tb14 |
| strongarm | circuit/strongarm.sp | vdd vss clk inp inn q qb |
| sampler | circuit/sampler.sp | vdd vss clk ta0 … ta14 tb0 … tb14 sa0 … sa14 sb0 … sb14 |
| isophase | circuit/isophase.sp | vdd vss vinp vinn iref range clk sa0 … sa14 sb0 … sb14 |
| decoder | rtl/decoder.sv | clk rst_n range sa[14:0] sb[14:0] range_sync code[5:0] valid |

## Usage

`make` builds the decoder for co-simulation and replay, prints the sizing table from
`python3 -m isophase.sizing` and runs the conversion bench at the typical corner.
`make sim BENCH=tuning CORNER=slow_cold` runs one bench at one corner.

`make test` runs `signoff run` on every configuration in signoff/ with the
Python tests beside it, prints signoff/pending and then the tests' log. This is the command that CI runs
through `.ci/run`, which prints the elapsed minutes and the runs finished
every 3 minutes, and at its end its wall time and the CPU-minutes of each
bench at each corner (`python3 -m isophase.cputime build/signoff/*/`).

These runs are made outside CI, each in its own folder under build/, with
CORNERS or DECODING_CORNERS to narrow them: `make fixture-check` (the latch
load against the whole held sampler), `make decoding-check` (the replayed
decoder against the co-simulated one) and `make kv-sweep` (the tuning bench
at nine levels in each range, which also prints whether both curves are
monotonic). characterisation/ holds their configurations.

The project needs these tools on the path: ngspice 45 with the kit's OSDI
models, Icarus Verilog 13 with its ngspice bridge (ivlng), the PDK under
$PDK_ROOT, Python 3.11 with numpy, scipy and matplotlib, and the sign-off
command `signoff`. signoff judges every row of the specification on the
benches in bench/. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | One SPICE subcircuit per block, with the reason for each size beside the device |
| bench/ | Plain ngspice testbenches, one per group of rows |
| rtl/ | The decoder and its co-simulation wrapper |
| tb/ | The decoder's replay testbench |
| isophase/ | The sizing script, the measurements that the benches call, the replay, the bench variants and the CPU table |
| characterisation/ | Configurations for runs outside CI |
| signoff/ | The sign-off configuration, the locked limits and the open items |
| tests/ | Python tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | The design review and the design notes |
