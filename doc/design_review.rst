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
     - Faults as listed in the plan: the ladder switch gate on PD_B, two taps
       of the drawn segment swapped, the hold capacitor drawn 20 by 20 um
       (E5) and one Gray ROM row with a wrong bit.
     - ``[[fault]]`` entries of ``signoff/haalo.toml`` and
       ``signoff/core.toml``, each caught in the CI run (section 13).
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
     - Model thresholds are the flip levels of the comparator bank run (the
       real ladder with its 100 ohm ends, bias and fifteen comparators, each
       bisected from its own source in one transient).
     - model_check prints every level, taps 1 and 15 included (section 13).
   * - R9
     - Fifteen gates of 6.6 um2 put 525 to 625 fF on the hold node.
     - Serious
     - Preamplifier pair of 4 um2 with 22 fF of input load, hold capacitor
       30 fF. The node is 420 to 440 fF at tt. The model's SNDR with 10
       samples at each corner is in section 13.
     - ``benches/blocks/track_hold_ac.sp`` (c_hold_ff, gain_db); sndr row.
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
       either change of Q. The capture later moved to the falling edge that
       starts the next conversion (D5), and the flow times Q from the CLK
       fall with -min 1.52 ns and -max 2.76 ns (q_timing, extracted core).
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
       three corners; the flow bench, whose SDC times Q from the CLK fall.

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
   * - preamp
     - nfet_01v8_lvt cascodes of 8/0.15 um on the pair drains in place of
       the neutralizers, a 32/0.5 um tail, load sources of 24/1 um at about
       19 uA, and the equalizer closed through the whole track phase
     - E1, E3, E4, P2, P4
   * - bias
     - VBC for the cascodes from a 0.9 VDD divider of ten res_high_po units,
       opened in power-down, with 1 pF of MIM; mirrors scaled to the wider
       tails and sources
     - P4, headroom at tap 15 at ss_cold
   * - latch
     - Input pair 4/0.5 um, cross-coupled devices 1.2/0.3 um, tail 1 um
     - E3, P3
   * - clock_gen
     - EQ and EQB high through the track phase and released 24 to 28 ps
       after PHI1 falls; PHI2 from a ramp of 25 uA mirrored from VBN into
       an nfet gate and a small MIM, 0.89 to 1.04 ns after the hold
     - E1, P1, P2
   * - encoder
     - Q captured on the CLK fall that starts the next conversion, D
       registered on the fall after it
     - E1 timing, P1
   * - slice
     - Wire loads generated from the extracted core
     - E2
   * - core
     - Redrawn with the cascode row and a two-row quad of load sources,
       slice pitch 11.6 um, 22.1 fF of wiring on each preamplifier output
     - Specification

5. Crossed corners
==================

The shortest bench of each block was run once at crossings inside the
specification's ranges, with ``signoff sim benches/crossed/crossed.toml`` on the
comparator of this landing (schematic core, 21 December 2026). The crossings
are ss at 85 C and 1.62 V, ss at -20 C and 1.98 V, ff at 85 C and 1.62 V, ff
at -20 C and 1.98 V, ss with low passives, ff with high passives, and sf and
fs at -20 C and 1.62 V. q_timing and kickback run the real front end and
preamplifier.

.. list-table:: Block benches at the crossings
   :header-rows: 1
   :widths: 16 44 40

   * - Bench
     - Result
     - Action
   * - slice_op
     - Every device saturated with 50 mV or more at taps 1 and 15, but at sf
       the cascode at tap 15 keeps 42 mV and the output common mode is
       0.877 V. Gain at tap 8 7.3 to 10.7.
     - Listed (crossed_slice_op).
   * - clock_gen
     - EQ released 20 to 31 ps after PHI1 falls, PHI2 0.74 to 0.99 ns after
       it.
     - None.
   * - q_timing
     - Gain at the strobe 6.0 to 14.1. At ss with low passives and at sf
       (both -20 C, 1.62 V) two decisions in 13 fail to follow a full-scale
       input, because VH does not reach a quarter LSB past the tap.
     - Listed (crossed_q_timing).
   * - kickback
     - 6.2 to 11.2 mV; over 8 mV at ss at -20 C and 1.98 V (8.63), ff at
       85 C and 1.62 V (8.85), ff at -20 C and 1.98 V (10.66) and ff with
       high passives (11.17).
     - Listed (crossed_kickback).
   * - latch
     - A 4 mV decision in 0.35 to 0.81 ns at six crossings. At ff with
       1.98 V (-20 C, and 85 C with high passives) the bench's 6 kohm source
       lets 359 to 368 mV of kick swamp the input.
     - Listed (crossed_latch); q_timing decides there.
   * - bias_wake
     - VBN within 1 % 49 to 54 ns after the release against the plan's
       30 ns, from the wider tails (``doc/failures.rst`` 7.11); ladder switch
       45 to 69 ohm.
     - None; wake_time is met with 37 ns to spare at the locked corners.
   * - ladder
     - Largest tap error 4.19 mV (ss with low passives), 0.13 LSB.
     - None; under the 0.15 LSB budget for systematic error.
   * - track_hold_ac
     - Gain at 31/64 fs -0.34 dB at worst (ss at 85 C and 1.62 V), R_on 40
       to 90 ohm, hold-node spread 1.10 to 1.45.
     - None.

6. Open figures
===============

These items stand in ``signoff/pending`` with their figures.

* The track start still pulls the VIN pin, and the bootstrap devices see up
  to 2.52 V at ff_hot (section 12).
* At ss_cold a quarter LSB after a full-scale input of the other sign sets Q
  0.02 ns before PHI1 rises, because VH ends short of such an input
  (q_timing).
* The crossings of section 5.
* Targets beyond the limits: kickback 4 mV, offset sigma 4 mV, tap bounce at
  the strobe 2 mV.

7. CPU time
===========

The times below were read from the run folders of one whole CI run (``.ci/run``
in a fresh clone beside a copy of the shared folder, empty HOME, 8 cores,
21 December 2026, commit "Offset search starts over +-20 mV in six steps,
which holds this comparator's flips, with the same values tested"), as the
time from each run's deck to its last file. Every ngspice run is
single-threaded, so the times are CPU time within the load of eight runs at
once; one other simulation of two runs was going on beside the CI run. The
run took 29.2 minutes of wall time and 123 CPU minutes by the shell's count,
and the run folders add up to about 142 CPU minutes. The CI run of the third
landing took 46.5 minutes and 214 CPU minutes. The CI run at the commit
before (first search bracket of +-10 mV) took 26.1 minutes and 133 CPU
minutes in its run folders, with every bench but the offset 15 to 30 % faster
under a lighter load.

.. list-table:: CPU time per bench
   :header-rows: 1
   :widths: 20 10 16 20 16

   * - Bench
     - Runs
     - Conversions a run
     - CPU minutes
     - Longest run
   * - ramp
     - 4
     - 148
     - 59.0
     - 991 s
   * - offset
     - 90
     - 1, 6 or 12 times
     - 34.1
     - 60 s
   * - sine
     - 3
     - 69
     - 20.2
     - 416 s
   * - wakeup
     - 3
     - 26.1 to 27.1
     - 13.2
     - 282 s
   * - kickback
     - 3
     - 15.5
     - 8.5
     - 199 s
   * - pd
     - 3
     - 4, then 560 ns held
     - 4.3
     - 95 s
   * - power
     - 1
     - 17
     - 2.8
     - 171 s

The pd fault reruns pd at three corners (76 s), and the core configuration
took under a minute in all. The converter benches other than the ramps come
to 362 conversions against the budget of 360. The 90 offset runs made 552
transients against 699 in the run before, about 3.7 CPU seconds each, so
they took 34 CPU minutes against their budget of 30. That item stands in
``signoff/pending`` (ci_time).

8. Extracted core
=================

signoff/haalo.toml gives the core its layout key, so every converter bench,
the offset bench and the block benches that hold a core (q_timing) simulate
the core extracted by Magic with its wiring capacitance, and the other blocks
from their schematics. The table compares the CI run of the third landing
(90eb263) with this one, both with the extracted core.

.. list-table:: Rows before and after the comparator rework
   :header-rows: 1
   :widths: 24 24 24 28

   * - Row
     - Third landing
     - This landing
     - Note
   * - function, sine fit
     - 7.21, 7.32, 7.24 codes
     - 7.54, 7.48, 7.56 codes
     - tt, ss_cold, ff_hot; SNDR of the 64 codes 24.4, 25.1, 25.7 dB
   * - dnl
     - 0.117, 0.117, 0.109 LSB
     - 0.115, 0.125, 0.125 LSB
     - within the ramp's eighth-LSB step
   * - kickback
     - 9.61, 6.19, 14.15 mV
     - 6.19, 4.81, 7.95 mV
     - met
   * - wake_time
     - 32.0, 41.9, 32.0 ns
     - 58.2, 58.2, 63.2 ns
     - VBN carries twice the gate area (``doc/failures.rst`` 7.11)
   * - pd_current
     - 0.16, 0.14, 0.67 uA
     - 0.23, 0.20, 0.79 uA
     -
   * - power
     - 2.85 mW
     - 3.21 mW
     - tt
   * - offset_sigma
     - 5.36, 5.10, 7.12 mV
     - 4.69, 4.11, 4.85 mV
     - met
   * - Latest quarter-LSB Q after the CLK fall
     - 1.92 ns, rising-edge capture
     - 2.76 ns, falling-edge capture
     - q_timing at ss_cold; setup margin 0.71 and 2.24 ns
   * - offset_systematic (core.toml)
     - -0.31, -0.31, -1.56 mV
     - -0.31, 0.32, -0.94 mV
     - slice 2 of the core alone without mismatch
   * - Wiring on a preamplifier output
     - 25.6 fF
     - 22.1 fF
     - extraction of the drawn core

9. Converter bench length
=========================

The converter benches other than the ramps are budgeted at 360 conversions
over the corners that their rows use, and the 90 offset runs at 30 CPU
minutes, because one whole-converter conversion costs about 3.4 CPU seconds
alone with the extracted core. Each bench keeps the definition of its
figures. The sine bench now also prints the SNDR of its 64 codes and the
tap 8 bounce (bounce_mv and bounce_strobe_mv, against the tap's mean over
whole clock periods), which the kickback bench printed before from a sine
of its own.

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
     - 69
     - The 64 codes start at the second CLK fall, the first after reset, and
       the falling-edge capture reads each code three periods after its
       sample.
   * - kickback
     - 3
     - 37
     - 15.5
     - Held inputs only, three conversions each, the figure still over the
       last two of each. On the core's schematic kick_mv moved from 8.90,
       6.61 and 17.29 mV to 8.94, 6.53 and 17.33 mV before the rework.
   * - wakeup
     - 3
     - 42
     - 26.1 to 27.1
     - The run starts in power-down, releases it after 5.25 periods and
       stops once ten codes in a row read 14, at the latest where it ended
       before.
   * - power
     - 1
     - 45
     - 17
     - Averaged over 16 periods after the first. Where the window starts
       moved that average by 1.3 % (tt, core schematic).
   * - pd
     - 3
     - 4
     - 4
     - Unchanged, see below.
   * - total
     -
     - 510
     - 362
     -

The offset search starts over +-20 mV in six steps instead of +-40 mV in
seven, and widens only when the flip lies outside, testing values that the
seven-step search would test, so every sample ends in the same 0.625 mV step.
It takes 6 transients for a flip within 19.4 mV of 1.0 V and 12 beyond. A
first version started over +-10 mV, which the comparator of this landing
defeats: its flips lie 8 to 13 mV up on average, so most samples took 11 or
12 transients and the 90 runs 44 CPU minutes in the first CI run of this
landing. Four samples at tt and three at ss_cold, two of them beyond 20 mV,
gave the same offsets with the new start. A shorter settle before the
conversion changes single samples by one step (``doc/failures.rst`` 6.5),
and was not taken.

The pd bench was not shortened. Its currents still move in both averaging
windows, so a shorter run would read another current. A 1 ns maximum step in
place of 0.5 ns saved 3 to 20 % of its CPU time and moved the low-clock
reading by 3 to 4 % at tt and ss_cold.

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
       released 37 to 50 ps after PHI1 falls. PHI2 rises from a ramp of the
       tail current into an nfet gate replica, 0.90, 1.05 and 0.93 ns after
       the hold, where the gain fitted over the quarter-LSB conversions is
       5.3, 6.7 and 4.1. The sine fits 7.54, 7.48 and 7.56 codes with an
       SNDR of 24.4, 25.1 and 25.7 dB (CI run).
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
   * - E2b
     - The README said slices 13 to 15 carry slice 2's extracted wiring;
       ``cells/slice.spice`` holds only its port nets' loads.
     - Minor
     - README corrected: their preamplifier and latch nodes carry no
       wiring estimate, so they decide earlier.
     - None; a document change.
   * - E3
     - The latch's offset sigma doubled at the 1.72 V output common mode of
       ff_hot (24.1 mV against 12.6 mV at 1.20 V).
     - Serious
     - Latch input pair 4/0.5 um with a 1 um tail, 10 to 13 mV at 1.67 V
       (latch alone, 30 draws). The common mode was not narrowed, since no
       loop was needed for the 3 mV share: the latch offset over the gain
       at the strobe at ff_hot is about 2.5 mV.
     - offset row (4.69, 4.11, 4.85 mV); ``benches/blocks/latch_offset.sp``
       (7.1, 5.8, 8.3 mV alone, 1.3, 0.9, 2.0 mV at the preamplifier input).
   * - E4
     - Kickback 14.15 mV at ff_hot, the tap following 9 % of the output
       common mode through the pair and the neutralizers.
     - Serious
     - Cascodes on the pair drains in place of the neutralizers. The tap
       moves 0.31, 0.27 and 0.45 % of the output common-mode step at the
       strobe, and the kickback row reads 6.19, 4.81 and 7.95 mV.
     - kickback row; q_timing prints tap_coupling_pct.
   * - E5
     - The planned model fault cannot be caught.
     - Serious
     - The fault is the hold capacitor drawn 20 by 20 um. The model's front
       end then settles with a pole of 1.3 to 1.5 ns in place of 0.5 ns,
       and its SNDR falls to 20.3 to 21.7 dB over 10 samples at tt and
       ss_cold.
     - ``[[fault]]`` hold_capacitor, fails = "spec:sndr".
   * - E6
     - The track start pulled the VIN pin from 1.000 to 0.733 V at ff_hot.
     - Serious
     - See section 12.
     - ``benches/blocks/track_hold.sp`` prints vin_dip_mv.
   * - E7
     - Tap bounce at the strobe on the sine 6.9, 7.4 and 7.8 mV.
     - Minor
     - Moved to the sine run, 5.4, 5.7 and 4.4 mV now, against a target of
       2 mV that is not met. It enters the sine's SNDR, which meets its
       24 dB target. The model moves every threshold by the tap 8 bounce
       per volt of VH step from its front-end run, scaled along the ladder.
     - sine bench, bounce_strobe_mv; model bench, bounce_tap8_mv_per_v.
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
       output load, 0.90, 1.05 and 0.93 ns after the hold. At ss_cold a
       quarter LSB after a full-scale input of the other sign sets Q
       2.76 ns after the CLK fall, 0.005 ns before PHI1 rises, because VH
       itself ends 6 to 8 mV short of such an input through the 1 kohm
       source, so the held input is near zero. The capture on the next CLK
       fall keeps 2.24 ns of setup there, and Q holds 1.52 ns or more past
       the capture fall at every corner.
     - q_timing (phi1_margin_quarter_lsb_ns, setup and hold margins);
       clock_gen.
   * - P2
     - The equalizer's release at the hold moves the floating VH.
     - Serious
     - The cascodes hold the pair drains: VH moves 1.5, 1.9 and 1.3 mV from
       the held sample to the strobe, the largest over full-scale and
       quarter-LSB conversions. The model's front end has the fifteen
       comparators on one VH and maps VH at the hold onto VH at the strobe.
     - q_timing (vh_step_hold_to_strobe_mv); model bench (hold_step_*_mv);
       model_check.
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
     - Cascodes (E4). The kickback row reads 6.19, 4.81 and 7.95 mV, over
       the 4 mV budget; the track start (section 12) is not yet cut.
     - kickback row.
   * - P5
     - The CI budget must count conversions.
     - Serious
     - Section 9 and section 7.
     - The CI run's log.

12. Track-and-hold at the track start
=====================================

The track_hold bench now runs the cell from clock_gen's phases with the
comparator row on VH, and prints the VIN dip at every track start of a held
input (vin_dip_mv), the held error at 0.75, 1.0 and 1.25 V and the largest
voltage between two terminals of any device of the cell (stress_max_v). On
the landed cell it reads a dip of 457, 359 and 514 mV and a stress of 2.76,
2.63 and 2.86 V at tt, ss_cold and ff_hot, the latter on the main nfet from
its boosted gate to its body on VSS.

Four designs of the bootstrap's bottom plate were run at the corners
(``doc/failures.rst`` section 8). They put the main nfet and the discharge
guard in p-wells of their own, hold the bottom plate at ground until the gate
has charged, precharge it from VDD through a follower on VIN and tie it to
VIN last. The best held the dip to 87, 85 and 99 mV at tt, ss_cold and
ff_hot, but each moved the held error to between -14 and -28 mV or spread it
over 7 to 14 mV, where the landed cell has -6 to 3 mV, so none is landed.
None brought stress_max_v under 1.98 V either, because the phases overshoot
the rails by 112 to 153 mV on their edges. Two figures of this landing may
share the cause of the short track, which was not isolated: the offset bench
reads a mean offset of 9.4, 13.4 and 7.9 mV at tt, ss_cold and ff_hot, and at
ss_cold VH ends 6 to 8 mV short of a quarter LSB after a full-scale step. The
items stand in ``signoff/pending`` (track_hold_vin_dip,
track_hold_overstress, track_hold_pedestal, q_timing_ss_cold).

13. Model, encoder logic and flow
=================================

The model, its check against the transistors, the encoder's bench and reset
test and its flow were built in this landing. The figures below are from the
CI run of section 14 (commit 8b909d6) unless the entry names another run.

The model bench runs three decks at the row's corner and mismatch sample and
reads the model's parameters from them. The comparator bank holds the ladder
with its 100 ohm ends, the bias, clock_gen and the fifteen slices of
``cells/slice.spice``, each on its own input, and bisects all fifteen flips
in one transient of six conversions: a bench current pulse after each
decision moves each input by half its last move. The front end holds the
track-and-hold with the fifteen slices on one VH and converts 0.75, 1.25 and
1.0 V in turn with CLK starting low. It gives the hold instant, the track
pole, the share of each step and the dip that the bootstrap's charge sharing
leaves at the track start, the map from VH at the hold to VH at the strobe
(the pedestal and the step of the fifteen equalizer releases together), and
the tap 8 bounce at the strobe per volt of VH step. One preamplifier at tap 8,
its equalizer open, gives the output pole and, from ``.noise``, the
input-referred noise (an estimate, 0.26 to 0.31 mV). The model then converts
1024 samples of a sine at 497/1024 of fs in Icarus and prints sndr_db.

.. list-table:: Model, logic and flow rows
   :header-rows: 1
   :widths: 22 16 30 32

   * - Row
     - Limit
     - Figure
     - Run
   * - sndr
     - 22 dB
     - 24.7, 24.7 and 24.6 dB at tt, ss_cold and ff_hot, the worst of 10 samples (30 values from 24.6 to 25.5 dB)
     - model bench, 10 samples at each corner
   * - model_check
     - 0.15 LSB
     - 0.094 LSB (level 2); every level lies 0 to 0.094 LSB below the transistors'
     - model_check at tt, extracted core for the transistors
   * - logic_bench
     - 0 failures
     - 0
     - logic (Verilator)
   * - logic_reset
     - 0 unknown bits
     - 0
     - logic_reset (Icarus)
   * - flow_violations, flow_setup_slow, flow_hold_slow,
       flow_setup_fast, flow_hold_fast
     - 0, and at least 0 ns
     - 0 violations; setup 0.421 and hold 1.048 ns at the slow libraries, setup 2.198 and hold 0.243 ns at the fast ones
     - flow (ORFS on sky130_fd_sc_hd)

Without mismatch the model converts the sine bench's own 64 samples at
26.1, 26.0 and 26.0 dB, against the transistors' 24.4, 25.1 and 25.7 dB at tt,
ss_cold and ff_hot. tt misses the 1 dB of agreement. Six readings of the
front-end run were tried (``doc/failures.rst`` section 9), and the item
stands in ``signoff/pending`` (model_sine_tt). With the hold capacitor drawn
20 by 20 um the front end settles with a pole of 1.3 to 1.5 ns in place of
0.5 ns and the model's SNDR falls to 20.3 to 22.8 dB over its 30 runs, 21 of them under 22 dB, so the hold_capacitor fault is
caught.

The encoder's Gray ROM is a sixteen-row table, one row for each code, with
the same function as before (all 32768 Q vectors gave the same D). The
encoder bench drives a second encoder from the model's Q through a bubble
mask. It checks every code of a ramp, 182 single bubbles at all fifteen
positions, eight inputs beyond the range (0 and 15, no wrap) and reset in
the middle of a stream, and prints 50 double bubbles without counting them,
because a three-input majority cannot correct them. A single bubble next to
the transition makes the same pattern as a bubble on the code two away
(1110100 can be code 3 or code 5), so those 28 cases are held to one code.
The reset test in Icarus holds every input at X, then asserts RST_N with CLK
high for two periods and releases it. Unknown D bits count while reset is
asserted and from the second CLK fall after the release, because an output
register without reset loads a known code on the first fall after reset and
would pass a count taken only after the release. With
``tests/cases/encoder_no_reset.patch`` on a copy it counts 40 unknown bits,
from ``tests/test_logic.py``.

The flow reads the encoder through Yosys with read_slang
(``SYNTH_HDL_FRONTEND = slang``), runs the stock ORFS flow for sky130hd at a
5 ns clock with a 5 % derate set in the SDC (early 0.95, late 1.05) and
repairs timing at ss_n40C_1v60 and ff_n40C_1v95 (``CORNERS = slow fast``,
0.1 ns setup and hold margins, 40 % utilization). The cold slow library is
the slower at 1.60 V: repaired at ss_100C_1v60 alone, the block missed setup
by 0.60 ns at ss_n40C_1v60. OpenSTA then times the routed block with its SPEF
one library at a time at ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and
ff_100C_1v95, and each slack is the worse of its pair. Q is constrained from
the CLK fall with -min 1.52 ns and -max 2.76 ns (q_timing, extracted core), D
for a register on the next CLK fall, and RST_N as an asynchronous input. The
routed block holds 146 cells (1274 um2 of cell area) on a die of 2531 um2.

14. CPU time of this landing
============================

The times below were read from the run folders of one whole CI run
(``.ci/run`` in a fresh clone of 8b909d6 beside a copy of the shared folder,
empty HOME, 8 cores, 21 December 2026), as the time from each run's first
file to its last. The run took 32.6 minutes of wall time and 156 CPU minutes
by the shell's count, and both configurations ended in SIGNOFF PASS. The CI
run of 5d80b0a before it, whose model runs started their three decks at
once, took 33.5 minutes and 174 CPU minutes, and the one of 82f70be after
it (comments, documents and a plot helper changed) 30.5 minutes and 140 CPU
minutes, both with the same figures.

.. list-table:: CPU time per bench, CI run of 8b909d6
   :header-rows: 1
   :widths: 22 10 22 18

   * - Bench
     - Runs
     - Conversions a run
     - Minutes in all
   * - ramp (three corners and 250 MS/s)
     - 4
     - 148
     - 50.3
   * - offset
     - 90
     - 6 to 12 transients
     - 27.0
   * - sine
     - 3
     - 69
     - 20.0
   * - wakeup
     - 3
     - 26 to 27
     - 10.7
   * - kickback
     - 3
     - 15.5
     - 8.2
   * - pd
     - 3
     - 4, then 560 ns held
     - 3.1
   * - power
     - 1
     - 17
     - 2.5
   * - model, 10 samples at three corners
     - 30
     - bank 6, front end 3
     - 11.3
   * - model, hold_capacitor fault
     - 30
     - bank 6, front end 3
     - 11.5
   * - model_check
     - 1
     - 6 transients of 18 periods
     - 7.2
   * - flow
     - 1
     -
     - 1.7
   * - logic, logic_reset, gray_rom_row fault
     - 3
     -
     - 0.4
   * - ladder_switch_pd_b fault (pd)
     - 3
     -
     - 2.7
   * - core_offset (core.toml)
     - 3
     -
     - 0.7

The model and its fault took 22.8 minutes against their budget of 20, about
23 CPU seconds a run, of which the comparator bank's six conversions are
about 12.6 s, the front end 8 s and the rest the preamplifier, Icarus and
Python. model_check simulates 108 periods (90 conversions and the encoder's
latency) against its 150, and the logic and flow runs 2.1 minutes against 8.
The offset runs took 27.0 minutes against their 30. The sign-off run of the
converter spent 1557 s on its rows and 352 s on its faults. The 250 MS/s
ramp, whose row comes late in the list, starts about 17 minutes into the
rows and sets their end, so the run took 32.6 minutes against the plan's 30.
The model runs without mismatch for the datasheet run in ``make datasheet``
(three runs, about 1.5 minutes). These items stand in ``signoff/pending``
(ci_time).
