=====================================
HAALO design review and its coverage
=====================================

1. Plan review
==============

The plan was reviewed before any design work by reviewers who read only the
requirements and the plan. Each finding below is the failing case they showed,
with the change made and the test or run that now covers it. Block benches run
with ``make blocks`` at tt, ss_cold and ff_hot. Rows of ``signoff/haalo.toml``
run in ``make test``.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - pfet_01v8 diode loads leave the preamplifier output near 0.4 V at
       ss_cold, so the pair at tap 15 is in triode and the latch is starved.
     - Serious
     - Loads are pfet_01v8_lvt, L 0.5 um.
     - ``benches/blocks/slice_op.sp`` prints every margin, the gain and the
       latch input common mode at taps 1, 8 and 15.
   * - R2
     - A transmission gate of standard devices has both devices off from about
       0.82 to 1.0 V at ss_cold and 1.62 V.
     - Serious
     - Switch and dummy are nfet_01v8_lvt and pfet_01v8_lvt. R_on at ss_cold
       still misses 150 ohm, see section 3.
     - ``benches/blocks/track_hold_ac.sp`` (R_on, gain at 31/64 fs) and
       ``benches/blocks/track_hold.sp`` (full-scale step, pedestal).
   * - R3
     - Signal-dependent tap bounce is never excited by held inputs.
     - Serious
     - R_U is 500 ohm. The sine bench prints bounce_mv and bounce_strobe_mv
       of tap 8 over its 64 conversions.
     - ``benches/sine.sp`` at every corner, ``benches/blocks/ladder.sp``
       (slowest mode).
   * - R4
     - Ramp points and code counting hid small shifts and swapped codes.
     - Serious
     - Points at 0.75 V + (n + 1/2) LSB/8, levels from the first point that
       reaches each code, DNL against the average width.
     - ``tests/test_measure.py``.
   * - R5
     - A fault crossing one slice's outputs is invisible to the model and the
       code count.
     - Serious
     - Faults as listed in the plan. Not built yet, they come with the model.
     - Not yet, listed in ``signoff/pending``.
   * - R6
     - IBIAS parked on VSS keeps 10 uA flowing in power-down.
     - Serious
     - PD opens the IBIAS entry switch. Benches feed IBIAS from a pfet mirror
       on its own supply and the pd bench counts the pin.
     - ``benches/pd.sp`` at every corner, clock held low and high.
   * - R7
     - The CI run would exceed its time on two cores.
     - Serious
     - Short benches, one offset search per run. Times are in section 4.
     - The CI run's logs, section 4.
   * - R8
     - Tap 15 sits 0.14 to 0.18 LSB low at tt, so a model on nominal taps fails
       model_check.
     - Serious
     - Model thresholds from the comparator bank run. Not built yet.
     - Not yet, listed in ``signoff/pending``.
   * - R9
     - Fifteen gates of 6.6 um2 put 525 to 625 fF on the hold node.
     - Serious
     - Preamplifier pair of 4 um2 with 22 fF of input load, hold capacitor
       30 fF. The node is 420 to 440 fF at tt. The model part is not built.
     - ``benches/blocks/track_hold_ac.sp`` (c_hold_ff, gain_db); the SNDR row
       is listed in ``signoff/pending``.
   * - R10
     - The latch term is 3.0 mV at a gain of 4, not 2.5 mV.
     - Minor
     - Gain printed at three taps and corners (3.94 to 4.02 at tt). Offset runs on 30 fixed seeds.
     - ``benches/blocks/slice_op.sp``, ``make mc``.
   * - R11
     - Inverter delays grow 1.7 times at ss_cold, squeezing the evaluate time.
     - Minor
     - Evaluate window printed at both rates. Tracking now starts on the CLK
       rise without waiting for PHI2 to fall (section 2).
     - ``benches/blocks/clock_gen.sp`` at 200 MHz, and at 250 MHz through
       ``make blocks``.
   * - R12
     - VBN settling had no margin at 10 uA.
     - Minor
     - 20 uA bias current.
     - ``benches/blocks/bias_wake.sp`` and the wakeup bench print
       vbn_settle_ns.

2. Second review and later changes
==================================

A second reading of the plan raised two cases. Both held for the plan.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - A stuck output (D = 7 for every sample) fits a zero-amplitude sine and
       passes the sine row. A half-scale output passes too.
     - Serious
     - Every sample counts as bad unless the fitted amplitude lies between 7.2
       and 8.5 codes and the fitted offset within half a code of 7.5.
     - ``tests/test_measure.py`` (stuck, half-scale and offset records).
   * - S2
     - Q registered on the falling CLK edge races the next decision, which
       can change Q about 0.3 ns later at ff_hot.
     - Serious
     - The encoder captures Q on the rising CLK edge, half a period from
       either change of Q. The flow's constraint on Q is not built yet.
     - ``benches/blocks/q_timing.sp`` (Q delay after the CLK fall), the
       converter benches in d_cosim, and ``signoff/pending``.

Two changes to the plan came from simulation. The track phase now starts on
the CLK rise, while PHI2 falls about 0.25 ns later at tt. The latches decided
about 2 ns earlier and hold full-rail, so the late fall costs nothing, and the
track window grows from 2.15 to 2.48 ns. The preamplifier pair shrank from
6.6 um2 to 4 um2 (3.9 mV), and each preamplifier load carries a 3 uA bleed,
to hold the input bandwidth and the kickback on the hold node. The load
current sources of section 4 replace the bleeds.

3. Review of the first landing
==============================

The converter of the first landing was read as netlists and waveforms at the
corner named in each case. Each finding is the failing case shown then, with
the change made and the run that covers it now.

.. list-table:: Findings of the review of the first landing
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - At ss_cold the preamplifier outputs sat at 0.59 to 0.64 V, 0.1 V above
       the latch pair's threshold. Half an LSB never resolved, and the
       wake-up settled at code 13.
     - Serious
     - A pfet current source beside each diode load carries 17.5 of the
       25 uA half-tail. The outputs sit at 0.906 to 0.948 V at ss_cold,
       with 0.301 V of latch overdrive and a gain of 5.29 to 6.84.
     - ``benches/blocks/slice_op.sp`` and ``benches/blocks/q_timing.sp`` at
       three corners; function, wake_code and offset_sigma rows.
   * - D2
     - The off-side preamplifier output floated on a 1.5 uA bleed and swung
       +350/-233 mV at the PHI2 edges at ff_hot. Tap 8 followed with
       +29/-41 mV.
     - Serious
     - The off side is held at VDD by its source. Every tap carries 90 fF of
       MIM, a neutralizing device sits across each side of the pair, and the
       output equalizer fires after the PHI2 fall. The row is still missed,
       with three attempts in ``doc/failures.rst``.
     - kickback row at every corner, with the extracted core;
       ``signoff/pending``.
   * - D3
     - Track-and-hold at ss_cold: R_on 873 ohm, hold node 407 to 596 fF over
       the window, gain at 31/64 fs down to -1.07 dB.
     - Serious
     - Bootstrapped nfet gate and a 9 fF hold capacitor. R_on is 55 to
       66 ohm and the gain -0.37 dB or better over the window at every
       corner. An hvt pfet that held the hold-node spread to 1.12 to 1.15
       was taken out again, because its capacitance cost 0.3 codes of
       fitted sine with the drawn core, so the spread is 1.34 to 1.41
       against the 1.2 aimed at, and the sine fits 7.47 codes or more on
       the schematic core.
     - ``benches/blocks/track_hold_ac.sp`` and
       ``benches/blocks/track_hold.sp`` at three corners; function row.
   * - D4
     - wake_ns was timed to the last code, so a settled wrong code read as a
       wake time, and a comparator with memory passed the ramp.
     - Serious
     - wake_ns counts to the first code from which every code equals 14,
       and a record that never settles at 14 fails. q_timing alternates
       full-scale conversions with quarter-LSB ones and counts the
       decisions that do not follow. That count found the memory of the
       current-source loads, which the output equalizer removes.
     - ``tests/test_measure.py``; wakeup bench;
       ``benches/blocks/q_timing.sp`` at three corners.
   * - D5
     - PHI1 rose before PHI2 fell, and the rising-edge capture came 0.24 ns
       before a 1-LSB Q at ss_cold.
     - Serious
     - Tracking still starts on the CLK rise. q_timing prints the setup
       margin of a quarter-LSB decision against the capture edge and PHI1,
       and the hold margin, timing only changes from a right decision. On
       the schematic core the least setup margin is 1.60 ns (ss_cold) and
       the least hold margin 2.95 ns (ff_hot). With the extracted core a
       quarter-LSB Q changes 1.92 ns after the CLK fall at ss_cold, 0.71 ns
       before the capture edge (q_timing).
     - ``benches/blocks/q_timing.sp`` and ``benches/blocks/clock_gen.sp`` at
       three corners; ``signoff/pending`` (flow_q_constraint).

4. Changes to the plan
======================

The corners and the drawn core changed the plan in these places. Each was
made for the finding or failure named.

.. list-table:: Changes to the plan
   :header-rows: 1
   :widths: 20 50 20

   * - Block
     - Change
     - Reason
   * - preamp
     - Current sources beside the diode loads (VBP from the bias cell),
       a transmission-gate output equalizer on EQ and EQB, and a
       neutralizing device across each side of the pair
     - D1, D2, D4
   * - clock_gen
     - EQ and EQB, a pulse from the PHI2 fall to about 1 ns after the CLK
       rise (tt), and a shorter PHI1 to PHI2 gap
     - D4, D5
   * - track_hold
     - Bootstrapped nfet gate
     - D3
   * - ladder
     - 250 ohm units with 90 fF of MIM on every tap
     - D2, bounce on the sine
   * - latch
     - NAND SR latch at twice minimum width
     - Q timing with the drawn wiring at ss_cold
   * - preamp, bias
     - Load sources of 18/1 um at 19.7 uA from a 128/1 um reference at
       140 uA, which raises the gain at tap 8 to 7.0 to 8.5
     - offset_sigma at ff_hot and ss_cold
   * - core
     - Drawn: four mirror-symmetric slices and their ladder segment, with
       the loads, sources and equalizer over the input pair, so that each
       preamplifier output carries 25.6 fF of wiring instead of 36.8 fF
     - Specification; converter memory with the drawn core

5. Crossed corners
==================

The shortest bench of each block was run once at crossings inside the
specification's ranges, with ``signoff sim benches/crossed/crossed.toml``
(schematic, 20 December 2026). The crossings are ss at 85 C and 1.62 V, ss at
-20 C and 1.98 V, ff at 85 C and 1.62 V, ff at -20 C and 1.98 V, ss with low
passives, ff with high passives, and sf and fs at -20 C and 1.62 V. slice_op,
clock_gen and track_hold_ac were run again after the last changes to the
preamplifier, the equalizer timing and the track-and-hold. The latch,
bias_wake and ladder rows come from the first run, before the load-source
reference in the bias cell was enlarged, and were not run again.

.. list-table:: Block benches at the crossings
   :header-rows: 1
   :widths: 16 44 40

   * - Bench
     - Result
     - Action
   * - slice_op
     - Every device saturated, least margin 38 mV (tail at tap 1, fs) and
       48 mV (load source, ff with high passives); the pair at tap 1 keeps
       63 mV with VH at 1.25 V (sf). Gain 6.2 to 8.4 at tap 15, latch
       overdrive 0.335 V or more.
     - None.
   * - clock_gen
     - PHI2 high 2.50 to 2.52 ns, PHI1 to PHI2 gap 181 to 361 ps, no
       sampling overlap, equalize pulse 0.58 to 1.27 ns ending 0.51 to
       1.55 ns before the hold.
     - None.
   * - bias_wake
     - VBN within 1 % 25.1 to 28.2 ns after the release, ladder switch 45 to
       69 ohm (first run).
     - None.
   * - ladder
     - Largest tap error 4.19 mV (ss with low passives), 0.13 LSB, from the
       ideal 100 ohm reference sources against low-corner units.
     - None; under the 0.15 LSB budget for systematic error.
   * - track_hold_ac
     - Gain at 31/64 fs -0.43 dB at worst (sf, 0.75 V), R_on 40 to 90 ohm,
       hold-node spread 1.31 to 1.40. In the first run, with the hvt pfet on
       VH, the gain fell to -0.56 dB at sf.
     - None; the first run's miss went with the hvt pfet.
   * - latch
     - A 4 mV decision completes in 0.62 to 1.06 ns at six crossings. At ff
       with 1.98 V (-20 C, and 85 C with high passives) the bench's 6 kohm
       source lets 183 mV of kick swamp the 4 mV input and no decision is
       made. q_timing, which drives the latch from the real preamplifier,
       was not run at the crossings.
     - Listed in ``signoff/pending`` (crossed_latch).

6. Open figures
===============

These misses stand in ``signoff/pending`` with their figures, all with the
extracted core.

* Kickback at tap 8 is 9.6 mV at tt and 14.2 mV at ff_hot peak to peak (CI
  run), after three recorded attempts.
* offset_sigma is 7.12 mV at ff_hot over the row's 30 samples, and 6.16 mV
  over 90 samples. The latch's share doubles there, because the drawn
  preamplifier outputs are still rising at the strobe (``doc/failures.rst``
  3.13).
* CI took more CPU time than the target of 60 minutes (section 7).
* After a full-scale input a quarter LSB of the other sign is decided wrongly
  2 to 3 times in 13 conversions (q_timing). A later equalizer release
  removes the errors at tt and ff_hot but raises the offset sigma
  (``doc/failures.rst`` 3.15).
* Four bootstrap devices of the track-and-hold see up to 2.52 V on the track
  edge at ff_hot and 2.32 V at tt (``doc/failures.rst`` 3.14).

7. CPU time
===========

The times below were read from the run folders of one whole CI run (``.ci/run``
in a fresh clone beside a copy of the shared folder, empty HOME, 8 cores,
20 December 2026, commit "Failure notes for the offset and memory with the
extracted core and the bootstrap overstress"), as the time from each run's
deck to its last file. Every ngspice run is single-threaded, so the times are
CPU time within the load of eight runs at once. The run took 33.6 minutes of
wall time and about 170 CPU minutes, with the core extracted in every
converter and offset run. The run before the extracted core went in took
30.1 minutes and 148 CPU minutes with the core's schematic.

Two changes set these times. With the encoder's XSPICE devices in a deck,
ngspice cuts its truncation-error tolerance from 7 to 1, which doubled the
time points of every converter run; each converter deck now keeps the analog
value (``doc/failures.rst`` 3.10). The extracted core, with its split devices
and coupling capacitance, takes that time back: one converter run costs about
as much as before both changes.

.. list-table:: CPU time per bench
   :header-rows: 1
   :widths: 20 10 20 20

   * - Bench
     - Runs
     - CPU minutes
     - Longest run
   * - ramp
     - 4
     - 59.6
     - 962 s
   * - offset
     - 90
     - 34.6
     - 33 s
   * - sine
     - 3
     - 21.9
     - 449 s
   * - wakeup
     - 3
     - 20.8
     - 423 s
   * - kickback
     - 3
     - 18.5
     - 373 s
   * - power
     - 1
     - 7.9
     - 475 s
   * - pd
     - 3
     - 3.2
     - 74 s

The pd fault reruns pd at three corners (51 s), and the core configuration
took under two minutes in all. The target of 60 CPU minutes was set on the
machine that measured 53 for the first landing. On this machine the first
landing's ramp at tt took 660 s under the same load, against 312 s for the
longest of its ramp runs there, so this machine is at least 2.1 times slower
and the run comes to at most about 81 minutes on that one, still over the
target.

8. Extracted core
=================

signoff/haalo.toml gives the core its layout key, so every converter bench,
the offset bench and the block benches that hold a core (q_timing) simulate
the core extracted by Magic with its wiring capacitance, and the other blocks
from their schematics. The table compares the CI runs before and after that
change.

.. list-table:: Rows with the core's schematic and with the extracted core
   :header-rows: 1
   :widths: 24 24 24 28

   * - Row
     - Schematic core (3031620)
     - Extracted core (this CI run)
     - Note
   * - function, sine fit
     - 7.47, 7.62, 7.55 codes
     - 7.21, 7.32, 7.24 codes
     - tt, ss_cold, ff_hot; below a fit of 7.2 codes the sine measurement
       counts every code as bad
   * - dnl
     - 0, 0.117, 0.109 LSB
     - 0.117, 0.117, 0.109 LSB
     - within the ramp's eighth-LSB step
   * - kickback
     - 8.99, 6.67, 17.35 mV
     - 9.61, 6.19, 14.15 mV
     - missed at tt and ff_hot
   * - wake_time
     - 32.0, 46.9, 27.0 ns
     - 32.0, 41.9, 32.0 ns
     -
   * - pd_current
     - 0.08, 0.06, 0.60 uA
     - 0.16, 0.14, 0.67 uA
     -
   * - power
     - 2.55 mW
     - 2.85 mW
     - tt
   * - offset_sigma
     - 4.71, 5.06, 5.17 mV
     - 5.36, 5.10, 7.12 mV
     - missed at ff_hot; 90 samples give 5.64 and 6.16 mV there
   * - Latest quarter-LSB Q after the CLK fall
     - 1.03 ns
     - 1.92 ns
     - q_timing at ss_cold; least setup margin 1.60 and 0.71 ns, 2 to 3
       decisions in 13 that do not follow the input
   * - offset_systematic (core.toml)
     -
     - -0.31, -0.31, -1.56 mV
     - slice 2 of the core alone without mismatch

9. Converter bench length
=========================

The converter benches other than the ramps are budgeted at 360 conversions
over the corners that their rows use, and the 90 offset runs at 30 CPU
minutes, because one whole-converter conversion costs about 3.4 CPU seconds
alone with the extracted core. Each bench keeps the definition of its
figures. The sine bench now also prints the SNDR of its 64 codes and the
tap 8 bounce (bounce_mv and bounce_strobe_mv, against the tap's mean over
whole clock periods), which the kickback bench printed before from a sine
of its own. On the core's schematic the 64 codes give 25.0, 25.2 and 25.6 dB,
and bounce_strobe_mv reads 6.1, 8.6 and 7.6 mV at tt, ss_cold and ff_hot.

The table gives the conversions of each run before and after, on the core's
schematic.

.. list-table:: Conversions per run
   :header-rows: 1
   :widths: 12 10 12 12 54

   * - Bench
     - Corners
     - Before
     - After
     - Change
   * - sine
     - 3
     - 72
     - 68
     - The 64 codes start at the second CLK fall, the first after reset.
       From there the codes repeat every 64 conversions, and the set equals
       that of the later start at tt, ss_cold and ff_hot.
   * - kickback
     - 3
     - 37
     - 15.5
     - Held inputs only, three conversions each, the figure still over the
       last two of each. kick_mv moved from 8.90, 6.61 and 17.29 mV to
       8.94, 6.53 and 17.33 mV (tt, ss_cold, ff_hot).
   * - wakeup
     - 3
     - 42
     - 24.6 to 26.6
     - The run stops once ten codes in a row read 14, at the latest where
       it ended before. wake_ns is unchanged at every corner.
   * - power
     - 1
     - 45
     - 33
     - Averaged over 32 periods after the first. p_mw moved from 2.554 to
       2.548 mW at tt.
   * - pd
     - 3
     - 4
     - 4
     - Unchanged, see below.
   * - total
     -
     - 510
     - 372
     -

The next table gives the CPU time of one run at tt, with the old and the new
deck run side by side on the core's schematic.

.. list-table:: CPU seconds at tt
   :header-rows: 1
   :widths: 20 20 20

   * - Bench
     - Before
     - After
   * - sine
     - 96
     - 85
   * - kickback
     - 73
     - 41
   * - wakeup
     - 97
     - 62
   * - power
     - 123
     - 86
   * - pd
     - 20
     - 20

The offset search starts over +-10 mV instead of +-40 mV and widens only when
the flip lies outside, testing values that the seven-step search would test,
so every sample ends in the same 0.625 mV step. It takes 5 transients for a
flip within 9.4 mV of 1.0 V, 6 in the two edge steps and 11 or 12 beyond,
against 7 before. With the extracted core the four samples at tt gave the
same offsets (within 0.001 mV, as the tap is read in the last transient) in
21 transients instead of 28 (54 to 46 CPU seconds), and the four at ff_hot
gave the same offsets in 38 instead of 28 (43 to 58 CPU seconds), because
three of them lie beyond 10 mV. For the spread of the last CI run the search averages
about 5.7 transients a sample, so the 90 runs come to about 37 CPU minutes
against about 45 before, still over 30. A shorter settle before the conversion changes single
samples by one step (``doc/failures.rst`` 6.5), and was not taken.

The pd bench was not shortened. Its currents still move in both averaging
windows (at ff_hot the clock-high current comes within 1% of 0.145 uA only
about 210 ns after the clock rise, and at tt the clock-low current falls by
10% over its window), so a shorter run would read another current. A 1 ns
maximum step in place of 0.5 ns saved 3 to 20% of its CPU time and moved the
low-clock reading by 3 to 4% at tt and ss_cold.

The 372 conversions are 12 over the budget. Power over 16 periods would meet
it, but a 16-period average moved by 1.3% with its start at tt.

10. Review of the third landing
===============================

The converter with the drawn core (clean-clone CI of 90eb263) was read as
netlists and waveforms, with its benches rerun and more nodes saved. The
findings and the work that answers them are below. Figures are from
``signoff sim`` runs of the bench named with the extracted core, at tt,
ss_cold and ff_hot in that order, unless the entry says otherwise.

.. list-table:: Findings of the review of the third landing
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - E1
     - The comparators decided on VH of about 0.6 ns before the hold: the
       equalizer released 1.2 ns before it, and 74 of 945 decisions of the
       tt sine disagreed with VH minus the tap at the strobe (SNDR 22.9 dB).
     - Serious
     - The outputs are equalized through the whole track phase and
       released 24 to 28 ps after PHI1 falls. PHI2 rises from a ramp of the
       tail current into an nfet gate replica, 0.89, 1.04 and 0.92 ns after
       the hold, where the gain fitted over the quarter-LSB conversions is
       5.3, 6.7 and 4.1. The sine fits 7.54, 7.48 and 7.56 codes with an
       SNDR of 24.4, 25.1 and 25.7 dB.
     - ``benches/blocks/q_timing.sp`` (gain at the strobe, decisions that
       do not follow, 0 at every corner); sine row with sndr_db;
       ``benches/blocks/clock_gen.sp``.
   * - E2
     - Slices 13 to 15 carried 2 fF per output against 25.6 fF drawn.
     - Serious
     - ``scripts/slice_wires.py`` writes ``cells/slice.spice`` from the
       extracted core (22.1 fF per output, 9.2 fF of VH and 9.4 fF of CLK
       per slice), and ``make test`` fails if the file and the extraction
       differ.
     - ``make slice-wires``; the check in ``make test``.
   * - E3
     - The latch's offset sigma doubled at the 1.72 V output common mode of
       ff_hot (24.1 mV against 12.6 mV at 1.20 V).
     - Serious
     - Latch input pair 4/0.5 um with a 1 um tail, 10 to 13 mV at 1.67 V
       (latch alone, 30 draws). The common mode was not narrowed, since no
       loop was needed for the 3 mV share: the latch offset over the gain
       at the strobe at ff_hot is about 2.5 mV.
     - offset row (4.69, 4.11, 4.85 mV); ``doc/failures.rst`` 7.2.
   * - E4
     - Kickback 14.15 mV at ff_hot, the tap following 9 % of the output
       common mode through the pair and the neutralizers.
     - Serious
     - Cascodes on the pair drains in place of the neutralizers. The tap
       moves 0.25, 0.17 and 0.44 % of the output common-mode step at the
       strobe.
     - kickback row; q_timing prints tap_coupling_pct.
   * - E5
     - The planned model fault cannot be caught.
     - Serious
     - Handled with the model, which is not built yet.
     - ``signoff/pending`` (fault_hold_capacitor).
   * - E6
     - The track start pulled the VIN pin from 1.000 to 0.733 V at ff_hot.
     - Serious
     - See section 12.
     - ``benches/blocks/track_hold.sp`` prints vin_dip_mv.
   * - E7
     - Tap bounce at the strobe on the sine 6.9, 7.4 and 7.8 mV.
     - Minor
     - Moved to the sine run, 5.5, 5.9 and 4.4 mV now, against a target of
       2 mV that is not met. It enters the sine's SNDR, which meets its
       24 dB target.
     - sine bench, bounce_strobe_mv.
   * - E8
     - CI took 46.5 minutes of wall time and 214 CPU minutes on 8 cores.
     - Serious
     - Converter benches shortened to about 360 conversions (section 9).
     - The CI run's log (section 7).
   * - E9
     - Kickback read peak to peak while the specification says peak.
     - Minor
     - Kept peak to peak, the stricter reading.
     - kickback bench.

11. Review of the revised plan
==============================

The revised plan was worked through at the corners once more. The findings
and where the design now stands are below.

.. list-table:: Findings of the review of the revised plan
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - P1
     - At ss_cold the decision must fit between the hold and the next track
       start, and an inverter delay that waits for a gain of 4 at ff_hot
       would end it inside the next track phase.
     - Serious
     - The PHI2 delay is a ramp of the tail current into a replica of the
       output load, 0.89, 1.04 and 0.92 ns after the hold. At ss_cold a
       quarter LSB after a full-scale input of the other sign sets Q
       2.74 ns after the CLK fall, 0.02 ns before PHI1 rises, because VH
       itself ends 6 to 8 mV short of such an input through the 1 kohm
       source, so the held input is near zero. The capture on the next CLK
       fall keeps 2.26 ns of setup there.
     - q_timing (phi1_margin_quarter_lsb_ns, setup and hold margins);
       clock_gen.
   * - P2
     - The equalizer's release at the hold moves the floating VH.
     - Serious
     - The cascodes hold the pair drains: VH moves 1.5, 2.0 and 1.2 mV from
       the held sample to the strobe, the largest over full-scale and
       quarter-LSB conversions.
     - q_timing (vh_step_hold_to_strobe_mv).
   * - P3
     - No single common-mode window exists with the 5/0.5 um diode, and
       the offset budget is 5.3 mV, not 4.5.
     - Serious
     - The common mode is left to follow VDD (0.95 to 1.69 V) and the latch
       was made less sensitive to it (E3). offset_sigma reads 4.69, 4.11
       and 4.85 mV.
     - offset row; slice_op prints the common mode.
   * - P4
     - Tap capacitance cannot meet the 4 mV kickback budget.
     - Serious
     - Cascodes (E4). The kickback row reads 6.2, 4.8 and 8.0 mV before the
       track-and-hold change of section 12.
     - kickback row.
   * - P5
     - The CI budget must count conversions.
     - Serious
     - Section 9 and section 7.
     - The CI run's log.
