Design review
=============

The plan of isophase was reviewed before design work began. The reviewers had
only the requirements and the plan, and each finding below comes with the case
that fails. The table keeps the finding, the change made for it and the run
that covers it. A run marked *not built yet* has no bench so far, and the
finding stays open until it has one.

Plan findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - Fast range, typical, +200 mV. A pair degenerated to about 0.15 V
       reaches only about 56% current modulation once body effect is
       counted, so the one-sided swing falls below 20 MHz.
     - The pair was widened to 96 um/1 um and R_D cut to 1.6 kOhm, so the
       modulation at 200 mV is 74% to 80% over the corners. The sizing
       script prints it per corner.
     - Sizing script (modulation table), tuning bench rows fast_swing at
       every corner.
   * - R2
     - serious
     - Low-power range at fast_hot. Dividing the ring current by 11 leaves
       the rail mostly threshold, so the top frequency passes 10.6 MHz and
       the slow_cold swing falls below 2.5 MHz.
     - The current is divided by 4 and a load is switched onto every stage.
       The ring devices use 0.5 um channels, which hold the fast ring's
       frequency spread at fixed current to 1.03 over the corners and
       crossings. The low-power ring's spread was 1.51 with a cap_cmim load;
       its load is now the gate of a 17 um/5 um nmos, whose threshold
       follows the ring's, and the spread is 1.07 (sizing script).
     - Tuning bench at the three corners. The crossings run is not made yet.
   * - R3
     - serious
     - Low power to fast, slow_cold. Grounded fast tail gates share charge
       with the bias diode on reconnection and recharge from 10 uA for over
       100 ns.
     - An NMOS switch in series with each fast tail, driven by sel_fast,
       turns the fast slice off, and a charge-cancel gate on sel_low puts
       back the charge that the opened tails pull from vtail_fast. The tail
       gate lines are not still: vtail_fast moved by 106 mV to 129 mV at a
       range change before the cancel gate, and still shows a spike under
       1 ns (design notes, tail line kick at a range change).
     - Settling bench, both directions, printing the swing of vtail_fast
       and vtail_low after the toggles.
   * - R4
     - serious
     - Fast to low power, +100 mV. The difference steps about 7 to 1, and
       the rail and mirror gate time constants give 1% settling after more
       than 200 ns.
     - A 4 to 1 current step, and a settling chain budget that the sizing
       script prints per corner.
     - Settling bench row settle_to_low_power at every corner.
   * - R5
     - serious
     - Fast to low power with the clock changing from 200 to 25 MHz. During
       the first slow clocks the rings still run fast, wrap modulo 30 and
       give a code of the wrong sign while valid is high.
     - The decoder synchronises range, and its synchronised range drives
       the circuit's range switch, so the rings change on the clock where
       valid drops. Valid stays low, with the code at 0, for 9 clocks after
       a change to low power and 16 after a change to the fast range
       (finding C4 of the first circuit review).
     - Settling bench with the decoder replayed on the saved latch
       decisions, printing wrong_sign_codes and unsettled_valid_codes. The
       decoder's own self-checking bench is not built yet.
   * - R6
     - serious
     - settle_to_low_power. An estimate from one rising and one falling
       crossing alternates by about 0.3% per ring, so the difference never
       stays in its 1% band.
     - Each ring is timed between same-direction crossings two taps apart,
       stamped at the middle of the interval.
     - Unit tests of the estimator on a synthetic ring with rise delay 1.1
       and 0.91 times the fall delay. Clock kickback still moved single
       estimates by 1.6%, so the settling bench averages the estimate over
       whole clock periods. The held-range stability run is not made yet.
   * - R7
     - serious
     - Kv curves taken from the core alone miss the latch input load and
       read the model's codes per volt 3% to 4% high.
     - The model is to take its curves from isophase with the sampler
       attached.
     - Not built yet (model and agreement rows).
   * - R8
     - serious
     - CI time. The first CPU plan left out the faults and underestimated
       the rejection run.
     - Rejection holds the sampler clock and runs all its states in one
       transient. No fault aims at the rejection rows. Every bench's
       measured time is in its minutes setting.
     - Timed signoff sim runs, and the wall time of a whole sign-off run:
       73 minutes for the rows and 16 more for the fault, on 8 cores.
       That is above the aim of 30 minutes and the 45 allowed.
   * - R9
     - minor
     - slow_cold, +200 mV, supply 1.05 V. The input device on the high pin
       sits at the edge of saturation.
     - The tune mirror diode is sized for a low V_SG, and the sizing script
       prints the saturation margin of every signal-path device. The pair is
       not saturated at full scale on a low supply (finding C1 of the first
       circuit review, open).
     - Sizing script margin table.
   * - R10
     - minor
     - The plan's numbers disagreed with each other.
     - The sizing script prints the whole budget table.
     - Sizing script against the power and tuning benches.
   * - R11
     - minor
     - Latches driven from the bench clock would leave the clock power out
       of the power rows.
     - The clock buffer sits inside the sampler and draws from vdd.
     - Power bench row power_fast.
   * - R12
     - minor
     - The kit has no mismatch of R_thev, which dominates the supply error,
       so simulated PSRR reads high.
     - The PSRR target is 10 dB above the limit. The datasheet says which
       path is not simulated.
     - Datasheet PSRR section, not written yet.
   * - R13
     - minor
     - Kickback from the sampling clock could lock a ring at a whole number
       of stage delays per clock and leave a dead zone around zero input.
     - The latch has kickback cancelling devices, and the conversion bench
       includes +-10 mV levels with the clock running.
     - Conversion rows. The fine sweep around zero is not made yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - serious
     - A 15-stage ring can also run with three edges five stages apart. The
       Johnson code then has three boundaries and the decoded phase is
       wrong while valid is high. A clean power-up in simulation never
       visits that state.
     - Open. The case holds: a schematic ring alone at 140 uA, started with edges at
       taps 0, 5 and 10, still ran with three edges after 1 us (72.8 MHz
       tap crossings, three times the one-edge rate). It is listed as open.
     - A start-up case that begins with edges at taps 0, 5 and 10, run once
       on the ring alone at typical.
   * - S2
     - serious
     - With the sampler clock stopped, the rejection bench cannot show a ring
       locked to the clock by kickback, which turns a supply step into a
       frequency difference.
     - Open. A rejection run with the clock at 200 MHz and the input at
       -66 mV (ring A at 43.3 MHz, ring B at 63.8 MHz, no mismatch, typical)
       gave 42.2 dB on the schematic, and the same run with the clock held gave 42.3 dB, so
       no locking shows at that point. The low figure at that input comes
       from the two rings' own supply sensitivities at unequal currents
       (2.4 and 4.8 MHz/V). A run with a ring at exactly 40 MHz is not made
       yet.
     - The two runs above, once, outside CI. The rejection rows themselves
       are at zero input with the clock held.
   * - S3
     - minor
     - Rejection stated over the whole input; the clock's change of rate,
       the start-up conditions and the misses at crossings unstated.
     - Stated in the README and signoff/pending.
     - Documents only.

First circuit review
--------------------

The first circuit was read as landed (a whole clean-clone sign-off run, the
netlists, the decks and the sizing script's stored operating points). The
first five cases come from that run, C1 to C9 from the netlists. Figures are
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - serious
     - The low-power ring runs near threshold, so its frequency at fixed
       current spreads 1.51 times over the corners; low_power_highest read
       11.65 MHz at fast_hot and settle_to_low_power 239 ns.
     - Each stage's load is the gate of a 17 um/5 um nmos behind a series
       switch, held at vss in the fast range; a charge-cancel gate on the
       fast tail line (design notes). Spread 1.07 by the sizing script.
     - Tuning and settling rows at the three corners in the whole sign-off
       run: 9.71 MHz at fast_hot and at most 152 ns. The crossings are not
       run yet.
   * - L2
     - serious
     - The specification names a cascoded-mirror bias; the tail gate lines
       come straight from the reference diode.
     - A low-voltage cascode whose line is set by a diode of a sixth of the
       reference's W/L, 1 um cascodes, and a cascoded reference behind a
       gate follower (design notes). A first form with a fixed resistor
       drop ran its reference cascode in triode and was not kept.
     - Sizing script (62 mV or more of V_DS - V_DSAT on every tail, cascode
       and reference device at the three corners), and every row of the
       whole sign-off run.
   * - L3
     - serious
     - The fast tail gate line moved 106 mV to 129 mV at a range change.
     - A charge-cancel gate on sel_low. A spike of 50 mV to 70 mV under 1 ns
       remains, back within 3 mV after 3 ns, against 20 mV.
     - Settling bench, vtail_fast_swing_mv and vtail_low_swing_mv.
       Open in signoff/pending, tail_line_swing.
   * - L4
     - serious
     - A ring started with three edges keeps them.
     - A clear circuit on each ring: tap stacks against pull-ups that
       follow the rail, and a one-shot that holds tap 0 low (design notes).
       Five edges at the bottom of the low-power range at slow_cold take
       1526 ns, which stays open.
     - Three-edge bench at the three corners (row three_edge_clear), and
       ``make clear-check`` on the ring alone.
   * - L5
     - serious
     - PSRR away from zero input: 42.2 dB at -66 mV.
     - Open (signoff/pending, rejection_over_input): PSRR falls below
       40 dB toward +-200 mV.
     - The -66 mV run of S2, once, outside CI. The rejection bench
       measures at zero input alone.
   * - C1
     - serious
     - The input pairs leave saturation at +200 mV on a low supply.
     - In the fast range each tune mirror gate is held below its diode's
       drain by a triode drop, so every fast-range signal-path device keeps
       64 mV or more at slow_cold, 1.05 V, +-200 mV. The low-power pair is
       still 8 mV short there.
     - Sizing script. signoff/pending, pair_headroom, for the low-power
       range.
   * - C2
     - serious
     - PSRR and CMRR only at zero input; the tune mirror outputs have
       85 kOhm, not the planned 200 kOhm.
     - Open.
     - Not run yet.
   * - C3
     - serious
     - The conversion rows judge only the fast range within +-150 mV.
     - The convert bench holds -200 mV and +200 mV as well. A second deck,
       convert_low_power, changes to the low-power range at 25 MHz through
       the decoder and holds -200 mV and +200 mV with at least 16 valid
       codes a level. Its errors figure has a row of the project's own
       configuration, conversion_low_power, with the same limit of 0.
     - convert and convert_low_power benches at the three corners.
   * - C4
     - serious
     - valid stays high for the two synchroniser clocks after a range change
       and returns before the difference has settled.
     - The decoder's range_sync drives the circuit's range pin, so the rings
       and the hold change on the same clock. The hold lasts 9 clocks after
       a change to low power and 16 after a change to the fast range. The
       settling post counts valid codes that take ring phase from before the
       frequency difference settled within 1%, and a row of the project's
       own configuration, valid_after_range_change, holds that count to 0.
     - Settling bench at the three corners: 0 codes. The post fails unless
       the bench's range pin equals the replayed range_sync on every clock.
       With holds of 5 and 4 clocks the same run counts 3 codes (typical).
   * - C5
     - minor
     - The load bottom plates float in the fast range; a change to low power
       dumps each high tap onto its load.
     - The loads' gates are held at vss in the fast range by a 0.3 um nmos
       each, so the change to low power always starts from 0 V.
     - Settling bench at the three corners: one edge in each ring after the
       change (the frequency measurement fails on more than one), no
       wrong-sign code. The floating plates had also made the settling to
       fast slow and history dependent (design notes).
   * - C6
     - minor
     - A rejection plateau resolves no figure above about 60 dB.
     - The bench prints its floor and figures below three times the floor
       are printed as that bound (sign-off cost review, K3).
     - tests/test_post.py, and the README's "above N dB".
   * - C7
     - minor
     - Every bench feeds an ideal 10 uA reference with 10 MOhm to vdd.
     - Open: the 1 MOhm run is not made yet.
     - Not run yet.
   * - C8
     - minor
     - The tail-line kick also reaches vtail_low.
     - The settling bench saves vtail_low and prints its swing: 2.3 mV to
       3.9 mV.
     - Settling bench, vtail_low_swing_mv.
   * - C9
     - documents
     - README and review statements disagreed with the files.
     - Corrected: the spreads in R2, the tail lines in R3, valid after a
       change in R5 and the README, the CI aim in R8, the pair's saturation
       in R9 and the mirror diode's comment, and the .ic statement in the
       design notes.
     - Reading.

Sign-off cost review
--------------------

The plan to cut the cost of sign-off was read against the landed benches,
looking for a way in which a cut could pass a row falsely or still fail to
land. Each case below holds its test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - K1
     - serious
     - A latch load with its clock pins on an ideal source loses the supply
       dependence of the held clock line, and shifts K_VP. A comparison on
       PSRR and CMRR cannot show it, since both sit far above the bench's
       floor.
     - bench/latch_load.sp holds the sampler's own clock buffer, so the
       held lines sit at the circuit's vdd through the same drivers, and
       each latch keeps its tail, input pair, kickback dummies and drain
       clears with the sizes of circuit/strongarm.sp.
     - tests/test_decks.py compares the devices with circuit/strongarm.sp
       and circuit/sampler.sp. ``make fixture-check`` runs rejection (two
       seeds) and tuning (both ranges) with the latch load and with the
       whole held sampler at the three corners and compares each ring's
       frequency, K_VP, K_CM and the gain. Its run on the schematic agreed
       within 0.002% in frequency and 0.27% in K_VP, K_CM and gain at every
       corner.
   * - K2
     - serious
     - Latch decisions decoded after the run with another threshold or
       instant than the co-simulated decoder misread bit 0 and move a phase
       by up to 29 states. Mean codes hide it.
     - The replay digitises each saved column as the co-simulation's bridge
       does (0.6 V, first saved point past the threshold, 10 ps) and runs
       the same rtl/decoder.sv in Icarus.
     - ``make decoding-check`` runs convert and settling with the decoder
       co-simulated and requires the replayed code and valid streams of the
       same run to be equal, clock for clock. Its runs on the schematic at the
       three corners found no clock that differs (360 clocks of convert and
       250 or 310 of settling in each run). Those runs were made on the
       1.8 us convert and 3.3 us settling benches; the shorter benches that
       followed (design notes, sign-off past an hour on a slower machine)
       have not been compared again.
   * - K3
     - serious
     - A trimmed window still holds part of a disturbance (the tail gate
       line recovers in about 70 ns), so a figure is judged against a
       biased final value.
     - Every plateau and final window is measured in two halves. A
       rejection plateau whose frequency difference moves by more than a
       tenth of the band its row is judged by fails, and so does a tuning
       plateau or a start-up final window whose ring moves by more than
       0.1%. The rejection floor is the largest such drift, and a shift
       below three times the floor is printed as the rejection that three
       times the floor would give.
     - tests/test_post.py (drifting tuning plateau, drifting rejection
       plateau, start-up ring still settling, shift below the floor), and
       the drift notes of every run's post.log.
   * - K4
     - serious
     - An estimator that pools tap-to-tap intervals reads a ring with three
       circulating edges as a normal ring, and three tuning levels assume
       monotonic curves.
     - Each stage is timed over its own whole periods, and a run whose
       stages switch out of order fails. The tuning bench prints whether
       both curves are monotonic.
     - tests/test_measure.py (three-edge ring and a window shorter than a
       period, both must fail). ``make kv-sweep`` runs nine levels in each
       range at the three corners. On the schematic both curves were
       monotonic in both ranges at the three corners, on the loads that are
       held at vss in the fast range. On the earlier cap_cmim loads the run
       stopped at slow_cold at +100 mV in the fast range on a drifting
       plateau (design notes, rings pulling near a 2:1 ratio).
   * - K5
     - serious
     - Time limits set from typical runs fail rows at slow_cold, where a run
       costs up to twice as much, and one late long run sets the wall time.
     - Each bench's time limit is about twice its slowest run at slow_cold
       with the cores shared. The longest runs (settling, start-up) were
       cut first, and the planted fault runs the power bench, the shortest.
     - The CPU table that ``.ci/run`` prints at its end, and its wall time.
       The whole run on a fresh clone took 40.4 minutes on 8 cores and
       235.8 CPU-minutes, its longest run 25.8 minutes (settling at
       slow_cold) against a limit of 50. On a slower machine the same run
       took 65.7 minutes; after the settling, conversion and start-up
       benches were shortened it took 58.9 minutes and 370.3 CPU-minutes,
       its longest run 36.1 minutes (settling at slow_cold), and each time
       limit was set again to about twice the slowest run there. With the
       gate loads and the shorter settling bench the whole run took
       42.8 minutes and 241.0 CPU-minutes on an AMD EPYC with 32 MB of L3,
       its longest run 15.3 CPU-minutes (start-up at slow_cold).
