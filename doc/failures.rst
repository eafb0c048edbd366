=====================
HAALO design failures
=====================

Each failure met while the converter was designed is noted with its cause and
its fix. Figures come from schematic runs of the bench named, unless a note
says that the core was extracted.

1. Converter
============

1.1 Near-Nyquist sine at half scale
   The first whole-converter sine at tt fitted 4.6 codes of amplitude (sine
   bench). Cause: the 26.4/0.25 um preamplifier pairs added 40 to 55 fF each,
   so the hold node was about 1 pF behind the 1 kohm source. Fix: pair of
   12/0.33 um (22 fF), hold capacitor 30 fF, main switch at 18/24 um. The node
   is now 437 fF at tt (track_hold_ac).

1.2 Latch kick on the hold node
   The held VH fell by 95 mV at 0.8 V input when the latches fired (kick run on
   the whole macro, tt). Cause: the StrongARM input pair of 4/0.5 um kicked the
   preamplifier outputs by about 150 mV, and the preamplifier pairs whose VH
   side was off had high-impedance drains that passed it to VH. Fix: latch
   input pair 1/0.5 um and a small bleed on each preamplifier load. The drop is
   now about 15 to 25 mV.

1.3 Short track window
   PHI1 rose 0.55 ns after CLK because it waited for the far-end PHI2 fall, so
   the track window was 2.15 ns. Fix: PHI1 and PHI1B follow CLK directly. The
   window is 2.48 ns at tt (clock_gen).

1.4 Power-down current at ff_hot
   The pd bench read 1.6 mA at ff_hot with the clock held low. Cause: with the
   clock held from time zero no latch ever decided, and every NAND SR latch sat
   at its balanced operating point with crowbar current. Fix: the bench runs
   four conversions before power-down, as the macro does in use.

1.5 Ringing in the power-down average
   The pd bench read 39 uA at tt with the clock held high, from supply current
   swinging by 115 uA either way. Cause: trapezoidal integration on long steps.
   Fix: the bench uses gear integration.

2. Blocks
=========

2.1 Ladder switch resistance
   The 40 um top switch measured 172 ohm at tt (bias_wake). Cause: its body on
   VDD raises the threshold with the source at 1.25 V. Fix: 120 um, 57 ohm.

2.2 Hold-node load in the track-and-hold bench
   The track-and-hold bench showed 100 fF more on VH at 1.25 V than at 0.75 V.
   Cause: the bench's VBN diode was 4/1 um against 16/0.5 um tails, so every
   tail ran at 8 times its current and the pairs left saturation. Fix: the
   bench diode is drawn as the bias cell's.

2.3 Track-and-hold pedestal
   Half-size dummies left 2.5 mV at mid-scale at ff_hot. Cause: the 1 kohm
   source side takes less than half of the channel charge. Fix: dummies at
   about two thirds of the main devices.

2.4 Latch state repeated
   At tt the first latch repeated its last decision with 4 mV in. Cause: the
   StrongARM outputs drove the top nfet of each NAND stack, so their load
   depended on the held state. Fix: they drive the bottom nfet.

2.5 Clock generator edges and leakage
   PHI1 first fell 283 ps after CLK through five stages, PHI1B lagged PHI1 by
   73 ps, and pfets at L 0.15 drew 3 uA at ff_hot with the clock held. Fixes:
   PHI1 one driver after its gate, PHI1B from its own gate, pfets at L 0.18.

3. Corners and the drawn core
=============================

3.1 Latch starved at ss_cold
   The preamplifier outputs sat at 0.59 to 0.64 V at ss_cold, 0.1 V above the
   latch pair's threshold, and half an LSB never resolved (q_timing). Cause:
   the pfet_01v8_lvt diode loads carried the whole 25 uA half-tail. Fix: a
   pfet current source beside each diode carries 17.5 uA from a new VBP line,
   so the output common mode is 0.906 to 0.948 V and the latch overdrive
   0.301 V at ss_cold, with a gain of 5.29 to 6.84 (slice_op).

3.2 Load sources in triode at ff_hot
   The first sources (4/1 um) sat 66 mV into triode at ff_hot, because the
   diode drop falls by 0.37 V from ss_cold to ff_hot while their V_dsat does
   not. Fix: sources of 8/1 um at 17.5 uA and diodes of 5/0.5 um, which keep
   27 to 57 mV of margin at ff_hot (slice_op).

3.3 Decisions that repeat the last one
   After a full-scale input, a quarter LSB of the other sign was decided
   wrongly at every corner (q_timing). Cause: the side left at VDD by the
   current source comes down only once the input is within a few millivolts
   of the tap, with the 7 uA that its source leaves. Fix: a transmission gate
   between the outputs, pulsed by EQ and EQB for 0.3 to 0.6 ns after PHI2
   falls. An equalizer that fired before PHI2 fell pulled every tap by 10 mV at
   ff_hot and was moved behind the PHI2 fall.

3.4 Kickback with the new preamplifier
   Tap 8 moved 54 to 76 mV peak to peak at ff_hot (kickback). Cause: the
   preamplifier tails follow VH, and each tap sees its tail and its output
   through about 10 fF of pair capacitance against 27 fF of tap, at every VH
   and latch edge. Three attempts are recorded in section 4.

3.5 Track-and-hold slow at ss_cold
   R_on was 873 ohm at ss_cold and the hold node spread from 407 to 596 fF
   over the window (track_hold_ac). Fix: a bootstrapped nfet gate and a 9 fF
   hold capacitor, which give 55 to 66 ohm at the three corners. An hvt pfet
   that filled the hold-node drop at the top of the window was later taken
   out (3.11).

3.6 Extracted latch slow and offset
   The first drawn core gave over 40 mV of offset at tt and never set Q at
   ss_cold (offset bench on the extracted core). Cause: out_p carried about
   2 fF more than out_n, CLK coupled to one side only, and the SR latch nodes
   coupled 2.4 fF into the preamplifier outputs. Fix: every slice is drawn as
   mirrored halves with CLK on the axis and a VSS screen between the
   preamplifier outputs and the SR latch. The NAND SR latch went from minimum
   width to 0.84 um, because its drawn wiring put Q 2.2 ns after the CLK fall
   at ss_cold.

3.7 Ladder units drawn in series halves
   Cutting each 500 ohm unit into two series halves read 671 ohm after
   extraction, 37 % high, from the extra contact pair. Fix: parallel halves.

3.8 Slow ladder with decoupled taps
   The 90 fF tap decoupling left 10 to 12 mV of signal-dependent bounce at the
   strobe on the full-scale sine (kickback, bounce_strobe_mv), and the sine
   fitted 7.22 to 7.35 codes. Fix: 250 ohm ladder units, which halve the
   bounce and raise the fit to 7.34 at tt and 7.40 at ff_hot (sine).

3.9 Power-down current at ff_hot
   With the SR latch at twice minimum width and the new clock logic the pd
   bench read 2.34 uA at ff_hot with the clock held low, against 2 uA. Cause:
   pfet_01v8 at L 0.15 leaks about 50 nA/um at ff_hot, and the fifteen
   latches held about 1.7 uA of it. Fix: every latch pfet at L 0.18, which
   gives 0.60 uA (pd bench, CI run).

3.10 Drawn core too slow for the converter benches
   With the extracted core in place of its schematic, one full-scale sine run
   took 1235 CPU seconds at tt against 584 for the schematic core (sine), so
   the whole set of converter benches would not fit CI's time. The extracted
   core holds 232 transistors against 128 in its schematic, from the split
   pair units and the dummies. A short ramp (16 conversions at tt) showed
   where the rest of the time went: it took 4440 time points with the
   encoder in d_cosim and 2640 without it, and the same 4440 with only one
   adc_bridge on VDD. Cause: ngspice cuts the truncation-error tolerance trtol
   from 7 to 1 as soon as a deck holds an XSPICE device (its log says
   "Reducing trtol to 1 for xspice 'A' devices"), so every converter deck ran
   with a truncation-error tolerance seven times tighter than an analog deck. Fix: each converter
   deck sets ``xtrtol=7``, the default for analog decks, which halves its
   time. On the schematic core at tt and ss_cold the sine fit moved by 0.012
   codes or less and the largest DNL by 0.12 LSB or less, within the ramp's
   eighth-LSB step. With the looser tolerance ngspice rejects some steps after
   the encoder has already advanced, and d_cosim prints "XSPICE time is behind
   vtime" (67 times in a sine run). A sine run at tt that saved every Q line
   gave a code equal to the number of Q lines high at its capture edge in all
   68 conversions after reset, so the encoder's output is not disturbed.
   signoff/haalo.toml now simulates the core extracted.

3.11 Converter memory with the drawn core
   With the extracted core (and the preamplifier of section 3) the sine at tt
   fitted 6.61 codes and every sample counted as bad (sine, extracted core).
   A schematic run with the drawn VH and CLK wiring added as capacitors
   fitted 6.79 codes, while its held VH fitted 231.5 mV, 0.67 dB under the
   source, which alone would give 7.41 codes. Every wrong code lay one code
   towards the previous sample, with VH up to 15 mV past the tap. Causes: the
   drawn core carries 33.5 fF of wiring on each preamplifier output, which
   doubles the output time constant from 0.55 to 1.13 ns at tt (ac run of the
   preamplifier with its latch), and 37 fF on VH per core, which slows the
   track phase. A slice whose tap is near the new sample sees VH cross late
   in the track phase, and its output is still on the old side at the
   strobe. A gap 100 ps longer from the hold to the strobe gave 6.83 codes.
   Fixes: the floorplan puts the loads, sources and equalizer over the input
   pair (25.6 fF per output), the equalize pulse ends 0.5 to 1.4 ns before the
   hold instead of 1.15 to 1.8 ns, and the hvt pfet that evened out the hold
   node is gone. Added one after the other, they gave 6.67, 6.87 and 7.19
   codes on the extracted core at tt (sine, extracted core).
   A lower-gain preamplifier gave 7.28 codes but fails offset_sigma, and a
   later equalizer release, narrower load sources and a smaller nfet dummy in
   the track-and-hold gave 7.16 to 7.19. The extracted core fitted 7.19,
   7.24 and 7.24 codes at tt, ss_cold and ff_hot, so function missed at tt
   by 0.01 codes. With the converter decks at the analog truncation-error
   tolerance (3.10) the same design fits 7.21, 7.32 and 7.24 codes, and
   function is met at every corner with the extracted core, with 0.005 codes
   to spare at tt. On the schematic core the fit is 7.46 codes or more.

3.12 Q timed after a wrong decision
   The q_timing bench read a full-scale Q delay of 16 ns with the extracted
   core. Cause: after a wrong decision Q already held the next expected level,
   and the bench timed the first crossing after that. Fix: a Q change is timed
   only where the previous decision was right. With the fix the extracted core
   of the final design sets a quarter-LSB Q 1.92 ns after the CLK fall at
   ss_cold, 0.71 ns before the capture edge. The 2.4 ns read earlier came from the offset bench, whose
   search ends within a fraction of a millivolt of the threshold.

3.13 Offset at ff_hot with the extracted core
   With the extracted core the offset bench gave a sigma of 5.36, 5.10 and
   7.12 mV at tt, ss_cold and ff_hot over the row's 30 samples, against 4.71,
   5.06 and 5.17 mV on the core's schematic, so offset_sigma misses at ff_hot.
   Runs of 90 samples at ff_hot gave 6.16 mV extracted (7.12, 6.24 and
   5.16 mV for the three sets of 30) and 5.64 mV on the schematic, so the
   first 30 seeds lie high, and the extracted design sits near the limit
   even so. A fit of each sample's ff_hot offset against its tt offset has a
   slope of 1.28 with the extracted core and 1.06 on the schematic. The static
   budget at tap 8 (operating point with the kit's mismatch coefficients) is
   3.9 mV from the pair, 1.4 to 1.6 mV from the load sources and 0.9 to
   1.0 mV from the diodes at every corner.
   A copy of the offset bench that records the preamplifier outputs at the
   strobe split each seed's offset into a preamplifier part and a latch part.
   The preamplifier part is 4.3 mV at every corner in both netlists. The
   latch part is 5.2 mV at ff_hot extracted against 2.6 mV at tt and 2.9 mV
   on the schematic core, for two reasons. The extracted outputs carry
   25.6 fF of wiring each (7 fF to VDD, 5 fF to VSS, 4.5 fF to the preamplifier
   tail, 3.2 fF between them), so at ff_hot the gain at the strobe is 5.5
   against 7.0 on the schematic, still rising with a time constant of about
   1 ns. And at the 1.72 V output common mode of ff_hot the latch alone needs
   28.5 mV at its input against 19.8 mV at tt, from its decision dynamics
   rather than its pair (a four times larger pair gave 25.6 mV, a narrower
   tail 21.2 mV). Trials on the extracted core, over the row's 30 seeds at
   ff_hot: 1.5 and 2 times the preamplifier current from the bias cell gave
   6.34 and 6.04 mV (the latter 4.91 and 4.70 mV at tt and ss_cold, sine fit
   7.27, 7.41 and 7.40 codes, but a quarter-LSB Q 2.50 ns after the CLK fall
   at ss_cold with 0.13 ns of setup margin); a latch tail of 0.84 um instead
   of 2 um, as an edit of the extracted netlist, gave 6.47 mV, and both
   together 5.64 mV. No fix yet: the narrower tail needs the core redrawn,
   and power, kickback and the Q timing must be run with it. The rework of
   section 7 met the row: 4.69, 4.11 and 4.85 mV at tt, ss_cold and ff_hot.

3.14 Bootstrap overstress on the track edge
   On the track edge of a full-scale step at ff_hot the boost capacitor's TOP
   rose to 2.39 V while GATE was still near ground, so xcharge (gate to drain)
   and xconnect (drain to source) saw 2.52 V against the 1.98 V supply, 2.32 V
   at tt and 2.08 V at ss_cold (track_hold bench with the internal nodes
   saved). Cause: PHI1 and PHI1B switch together, so xfollow_n joins BOTTOM to
   VIN and PASS discharges into BOTTOM while xoff still holds GATE low, and
   the floating TOP and BOTTOM rise together. The PHI1 edge also lifts PASS
   about 0.17 V over VDD through the gates on it, which puts 2.19 V from gate
   to drain on xconnect and xpass_hold. Eight variants were tried: a gate on
   GATE or on the VIN side of the xfollow pair, a PASS discharge path live
   only while the phases overlap, a wider xground or xpass_up, and a cascode
   on xpass_start. The discharge path kept TOP at 2.0 V but moved the
   pedestal by up to 8 mV, and none of the others removed the stress without
   a worse pedestal. A local non-overlap came next: BOTTOM held at ground by
   an nfet on a phase two inverters after PHI1B, until GATE has charged from
   TOP. It brought TOP to GATE down to 1.98 V at tt, 1.76 V at ss_cold and
   2.19 V at ff_hot, but the anchor's capacitance on BOTTOM moved the
   pedestal at the top of the range from 0.19 to -1.69 mV at tt and from
   -0.65 to -2.34 mV at ff_hot, which costs about 0.008 codes of fitted sine
   at tt, more than the 0.005 codes the function row has there. GATE also
   dips 0.12 V below ground on the track edge from the charge that xoff
   releases, and xoff_guard sees 2.08 to 2.14 V from drain to source on the
   hold edge at every corner. No fix yet. The item stands in
   ``signoff/pending`` (track_hold_overstress), and section 8 has the later
   attempts.

3.15 Decisions that follow a full-scale input
   With the extracted core a quarter LSB of one sign after a full-scale input
   of the other was decided wrongly 2, 3 and 2 times in 13 conversions at tt,
   ss_cold and ff_hot (q_timing). At tt the equalizer released with VH still
   17 mV short of the tap, and the common-mode step of the released outputs
   pulled VH back through the 1 kohm source, so the output that VH drove to
   the old side had not turned by the strobe. At ff_hot the release came
   1.42 ns before the hold with VH 36 to 50 mV on the old side. At ss_cold VH
   itself is 8 to 16 mV short of the input at the hold, whenever the
   equalizer releases, and an ideal VH source gives no error there. Releases
   from an ideal source showed error-free windows of 0.24 to 0.64 ns before
   the hold at tt and 0.73 to 0.93 ns at ff_hot. Two delay lines were run on
   the extracted core:

   * L 0.93 (release 0.48 ns before the hold at tt, 0.88 ns at ff_hot, after
     the hold at ss_cold) gave 0, 3 and 0 errors and a sine fit of 7.40,
     7.27 and 7.40 codes, but an offset sigma of 6.29, 6.58 and 8.00 mV,
     because the preamplifier has less time to divide the latch offset.
   * lvt devices at L 1.2 (0.64, 0.14 and 0.89 ns before the hold) gave 0, 3
     and 0 errors, but the sine at ss_cold fitted 7.18 codes and failed.

   Both were dropped, and the delay line stays at L 0.7. The rework of
   section 7 releases the equalizer at the hold, and q_timing reads no
   decision that fails to follow at tt, ss_cold or ff_hot. At two crossings
   at -20 C and 1.62 V two decisions still fail, because VH does not reach
   the input (``signoff/pending``, crossed_q_timing).

4. Kickback attempts
====================

The kickback row stays in ``signoff/pending`` with its best figure. These are
its recorded attempts, each from the kickback bench at ff_hot, the worst
corner, on the schematic.

.. list-table:: Kickback attempts at ff_hot
   :header-rows: 1
   :widths: 8 50 20

   * - Attempt
     - Change
     - Tap 8 peak to peak
   * - 1
     - 90 fF cap_mim_m3_1 on every tap
     - 76 to 11.7 mV
   * - 2
     - Output equalizer as a transmission gate fired after the PHI2 fall,
       and a cross-coupled neutralizing device on each side of the pair
     - 22.2 to 15.4 mV
   * - 3
     - 250 ohm ladder units
     - 15.4 to 15.0 mV
   * - 4
     - Cascodes on the pair drains in place of the neutralizers, the
       equalizer closed through the track phase, a latch pair of 4/0.5 um
       (section 7), extracted core
     - 14.2 to 7.96 mV; 6.18 mV at tt and 4.81 mV at ss_cold

What is left at ff_hot comes in three parts of 5 to 8 mV each: the track
start (VH steps at the PHI1 edges, through the tails), the equalizer edges,
and the latch's common-mode kick on the preamplifier outputs at the PHI2 rise,
which the neutralizing devices double on the taps while they cancel the
differential part. The later equalizer release of 3.11 raised the figure at
ff_hot from 15.4 to 17.4 mV (CI run).

5. Offset attempts
==================

The offset_sigma row missed at ff_hot and ss_cold with the first preamplifier
of section 3. These attempts were made, each judged by the offset bench with
30 fixed seeds on the schematic core. The pair alone gives 3.9 mV at 4 um2, and
its area is held by the hold-node load.

.. list-table:: Offset attempts
   :header-rows: 1
   :widths: 8 52 30

   * - Attempt
     - Change
     - Offset sigma, tt / ss_cold / ff_hot
   * - 1
     - Latch cross-coupled pairs at four times minimum area
     - 5.66 / 6.03 / 6.23 mV (from 6.54 mV at ff_hot)
   * - 2
     - Latch input pair 2/0.5 um. Not kept, because it doubled the kickback
       at ff_hot from 14.5 to 29.1 mV (kickback).
     - 5.35 / not run / 5.86 mV
   * - 3
     - Load sources 18/1 um at 19.7 uA from a reference of 128/1 um at
       140 uA, so the diodes carry about 3.5 uA and the gain at tap 8 rises
       from 5.5 to 7.0 at ff_hot (slice_op). Kept.
     - 5.24 / 5.36 / 5.68 mV; 5.18 mV at ff_hot with the extracted core
   * - 4
     - Cascodes, latch pair 4/0.5 um with a 1 um tail, the equalizer
       released at the hold and PHI2 0.9 to 1.0 ns after it (section 7),
       extracted core, the row's 30 samples
     - 4.69 / 4.11 / 4.85 mV

The third attempt lengthens the preamplifier's output time constant from
about 0.4 to 0.55 ns at tt (an ac run of the preamplifier with its latch),
which took 0.05 to 0.08 codes off the fitted sine (7.28, 7.27 and 7.38 codes
at tt, ss_cold and ff_hot, sine). With the later equalizer release of 3.11
the row reads 4.71, 5.06 and 5.17 mV (CI run, schematic core).

6. Tools
========

6.1 Runner stopped on figure names
   The block runner failed any log holding the word error, such as
   tap_error_max_mv. Fix: only lines that start with Error or Fatal fail a run.

6.2 Output redirection in control blocks
   ``let both = (a > b)`` failed in an ngspice control block because ``>`` is
   read as redirection. Fix: ``gt``.

6.3 Measures that fail on purpose
   The q_timing and offset benches search for a Q edge that a wrong decision
   does not make, and a failed measure voids a signoff run. Fix: those
   measures are listed in the bench's may_fail, and each bench checks them
   before it uses them.

6.4 Ramp time-out under load
   A CI run failed when the ramp at ss_cold was still running after the
   30 minutes that signoff allows a run by default. Cause: a run of the
   converter benches on the extracted core (then outside CI) ran beside it
   and doubled the load on the machine. Fix: the ramp bench allows 60 minutes,
   and no other simulation is run beside CI.

6.5 Held node and the time grid
   With its first CLK rise at 1 ns instead of 2.5 ns, so a shorter settle
   before the one conversion, the offset bench moved two of four samples by
   one 0.625 mV step (tt, extracted core), and a finer search moved one
   sample by 0.73 mV (tt, core schematic). Cause: VH floats once the hold
   edge has passed, and its held value carries the integration error across
   that edge. With the 20 ps maximum step, that sample's VH 2.4 ns after the
   hold read 1.72 mV above and 0.50 mV below a 5 ps run, in two runs whose
   clocks started 0.1 ns apart, while the two 5 ps runs agreed within 1 uV.
   The offset bench keeps its clock timing and step for that reason, and a
   change to a converter deck's time grid is judged on whole rows, not on
   single samples.

7. Comparator on the held sample
================================

The comparator was reworked so that each decision is made on the held sample:
the outputs are equalized through the whole track phase and released at the
hold, a cascode on the pair drains replaces the neutralizers, the latch input
pair is 4/0.5 um, and PHI2 rises from a current-starved ramp after the hold.
The notes below are the failures met on the way, in the order met. Figures
are from ``signoff sim`` runs of the bench named, with the extracted core
unless a note says schematic.

7.1 Pair at tap 15 out of saturation with a fixed cascode bias
   With the cascode gate at 1.35 V the pair at tap 15 sat 22 mV into triode
   at ss_cold, while the cascodes kept 300 mV or more (operating point of one
   preamplifier at taps 1, 8 and 15, schematic). The tail at tap 1 kept only
   38 mV. Fix: VBC from a 0.9 VDD divider of ten equal res_high_po units in
   the bias cell, cascodes of 8/0.15 um, and a 32/0.5 um tail. slice_op now
   reads at least 59 mV at the tail at tap 1 and 108 mV at the pair at
   tap 15 at ss_cold, and 74 mV at the load source at tap 1 at ff_hot.

7.2 Latch offset at a high input common mode
   The StrongARM alone, driven from ideal sources, showed an offset sigma of
   25.5 mV at a 1.70 V input common mode at ff_hot and 12.9 mV at 1.0 V at
   ss_cold (30 draws). An input pair of 4/0.5 um with a 1 um tail gave
   10 to 13 mV at 1.67 V, while larger cross-coupled devices or a narrower
   tail alone did little. With the cascode the pair's larger kick stays on
   the preamplifier outputs, so the 4/0.5 um pair was kept.

7.3 Slice pitch with four source units in one row
   Drawing each 24/1 um load source as units in the load row widened the
   slice from 12.4 to 19.5 um. Fix: the sources are a quad over two rows,
   each unit two fingers on a shared drain, which also took 3 fF of junction
   and wiring off each output (22.1 fF of wiring per output). The first
   redraw failed DRC on met3 column spacing and the latch-up distance rules,
   mended by a 11.6 um minimum pitch and a p-tap row under the cascodes.

7.4 Pair of 16 um
   A 16/0.33 um input pair lowered offset_sigma at ff_hot from 5.59 to
   4.55 mV (30 samples, offset bench), but the added gate capacitance on VH
   took the sine fit at ss_cold from 7.48 to 7.24 codes, 0.04 codes over the
   function row's floor. Not kept.

7.5 PHI2 ramp at half its current
   After the bias diode grew to 12.8/0.5 um for the wider tails, the ramp
   mirror of 8/0.5 um carried half its 25 uA and PHI2 came 1.4 ns after the
   hold. Fix: mirror of 16/0.5 um.

7.6 Strobe delay stretched at ss_cold
   With a MIM replica on the ramp the strobe came 1.17 ns after the hold at
   ss_cold and 0.84 ns at ff_hot, the wrong way round for the preamplifier,
   whose gain at the strobe was 7.4 at ss_cold and 3.85 at ff_hot (q_timing).
   The MIM's own corner moved the delay by 22 % and 21 %. Fix: the replica is
   mostly an nfet gate, like the loads and latch inputs it stands for, with a
   1 um MIM for the wiring. The strobe now comes 0.90, 1.05 and 0.93 ns after
   the hold at tt, ss_cold and ff_hot, with a gain of 5.3, 6.7 and 4.1.

7.7 Gain read as a ratio
   The first q_timing gain, the output at the strobe over the held input of
   one conversion, read 2.6 at ff_hot, because the comparator's own offset
   of about -2 mV at the strobe enters a ratio taken at 8 mV of input. Fix:
   the gain is the slope fitted over the quarter-LSB conversions of both
   signs, and the intercept is printed as the offset at the strobe.

7.8 Power-down current from the ramp
   The pd bench read 3.2 uA at tt and 5.2 uA at ff_hot with the clock held
   low. Cause: with VBN at VSS the trip inverter's header is open, so a ramp
   pulled down by the regeneration device left trip high, and 2.9 uA flowed
   from the ramp's power-down pull-up through the switch and that device.
   Fix: an nfet on the detector's idle output holds trip low in power-down.
   The row reads 0.23, 0.20 and 0.79 uA.

7.9 Offset read before slow decisions
   With the new phases the offset bench's mean offset was +20 mV at ff_hot
   (schematic core), because Q was read 50 ps before the next CLK rise while
   decisions near the flip were still regenerating. Fix: Q is read 0.5 ns
   after the next CLK rise, once PHI2 has fallen and the SR latch holds what
   the encoder captures at the following fall.

7.10 Wake-up run stopped one code short
   The wake-up deck stopped after ten held codes while its post counted nine
   at ff_hot. Cause: the release fell on a CLK fall, so whether that fall's
   sample counted as after the release depended on which edge the bench
   drivers delayed more. Fix: the release comes a quarter period after a
   CLK fall.

7.11 Wake-up slower with the wider tails
   VBN now carries about twice the gate area (32/0.5 um tails and a larger
   VBP reference), and settles within 1 % 58 to 62 ns after the release
   against the plan's 30 ns. wake_ns reads 58, 58 and 63 ns at tt, ss_cold
   and ff_hot, inside the 100 ns row.

8. Track-and-hold input dip and stress
======================================

The track_hold bench drives the cell from clock_gen's own phases and prints
the VIN dip at each track start of a held input, the held error at 0.75, 1.0
and 1.25 V, and the largest voltage between any two terminals of any device
(stress_max_v, read from every node of the cell). The landed cell gives these
figures (schematic, ``signoff sim`` of track_hold):

.. list-table:: Landed track-and-hold, track_hold bench
   :header-rows: 1
   :widths: 30 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - VIN dip (mV)
     - 457
     - 359
     - 514
   * - Held error at 0.75, 1.0, 1.25 V (mV)
     - 1.84, -0.82, -5.05
     - 2.82, -0.07, 0.67
     - -0.05, -0.33, -5.98
   * - stress_max_v (V)
     - 2.76
     - 2.63
     - 2.86

The dip is larger than the 0.27 V seen in the converter because the bench's
phases now come from clock_gen. The stress is on xmain_n from gate to body,
since the body sits on VSS while the gate is boosted to VIN plus the boost.
Each attempt below was run in the track_hold bench on the schematic, and none
is landed because each moved the held error further than the dip gained.

.. list-table:: Track-and-hold attempts
   :header-rows: 1
   :widths: 6 50 34

   * - Attempt
     - Change
     - Result
   * - 1
     - Pre-charged boost bottom plate with its own kick drivers and the main
       nfet's body switched (a first cut, not finished)
     - held error 15 to 20 mV
   * - 2
     - Main nfet and xoff_guard in p-wells of their own (body on VIN and on
       MID), xpass_hold removed; local NOR phases that hold BOTTOM at ground
       until GATE has charged from TOP, precharge BOTTOM through a follower
       on VIN, tie it to VIN last, and on the hold edge open the VIN path
       before grounding BOTTOM and discharging GATE
     - ff_hot: dip 40 to 47 mV; held error -18 to -25 mV with a 7 mV spread
       after retuning the kick; GATE falls about 80 ps later than with the
       landed cell, which moves the equalizer release more than 50 ps ahead
       of the hold
   * - 3
     - Hold edge on the phases as landed, late GROUND and JOIN on the track
       edge only, follower precharge enabled on its drain side
     - ff_hot: dip 43 to 120 mV; held error spread 3.6 to 14 mV, set by the
       charge that VIN gives the follower's channel when BOTTOM is grounded
       while the switch is still closed
   * - 4
     - As 3 with the follower's enable on its source side (nfets on PHI1 and
       on PHI1 two inverters late) and one JOIN gate one gate from the
       phases
     - dip 87, 85 and 99 mV at tt, ss_cold and ff_hot; held error -14 to -28
       mV with a 1.8 to 6.8 mV spread

Every attempt kept the bootstrap nodes within the boost, but stress_max_v
still read 2.09 to 2.30 V at ff_hot: PHI1 and PHI1B overshoot the rails by
112 to 153 mV on their edges (clock_gen's inverters with the cell's gate
load), and the local logic nodes by up to 0.2 V, so devices with a gate on a
phase and a terminal on the other rail see more than VDD. The items stay in
``signoff/pending`` (track_hold_vin_dip, track_hold_overstress,
track_hold_pedestal) with the landed figures.

9. Model against the transistor sine
====================================

The model must give the sine bench's own 64 samples (31/64 of fs, no
mismatch) within 1 dB of the SNDR that the sine bench reads on transistors
with the extracted core: 24.4, 25.1 and 25.7 dB at tt, ss_cold and ff_hot
(CI run of 3bb12b2). Each attempt below changed how the front-end run is read
into the model's track-and-hold, and was run with ``signoff sim`` of the
model bench without mismatch (``--samples 0``). The figures are the model's
SNDR on those 64 samples less the transistors', in dB.

.. list-table:: Model track-and-hold attempts
   :header-rows: 1
   :widths: 6 52 14 14 14

   * - Attempt
     - Front-end run and its reading
     - tt
     - ss_cold
     - ff_hot
   * - 1
     - First conversion straight from the operating point at 1.25 V, then
       0.75 and 1.0 V. Hold map through the three, pole from the share of
       each step left at the hold.
     - +0.24
     - -0.81
     - -1.26
   * - 2
     - A warm-up conversion first, because the first one from the
       operating point puts about 30 mV on VH that no later one does, which
       had bent the map. Pole from the time to 10 % of each step, the hold
       instant moved so that the model holds a ramp conversion as the
       transistors do.
     - +1.38
     - +0.51
     - failed, the ramp's held VH lay below the model's track
   * - 3
     - As 2, with the pole chosen to hold the ramp conversion and a memory
       term for the rest of each step.
     - +1.48
     - +0.67
     - +0.30
   * - 4
     - Map read from the PHI1 crossing of VDD/2, pole and start share from
       the settling of the held steps, hold instant from the ramp, time
       step as in the converter benches.
     - +1.15
     - +0.47
     - +0.06
   * - 5
     - The converter macro itself (extracted core) in place of the slices.
     - ramp held 61 ps ahead of PHI1
     - not read
     - ramp held before the CLK fall
   * - 6 (landed)
     - Slices, CLK starting low so that the operating point is a hold
       phase. Map read ahead of PHI1's fall, pole, start share and dip from
       the settling of the held steps, no ramp.
     - +1.61
     - +0.93
     - +0.24

Attempt 4 met the 1 dB at every corner but read the map from the PHI1
crossing of VDD/2, where PHI1B's edge kicks VH by about 20 mV for 0.2 ns.
Its model put every transition level about 0.15 LSB above the transistors',
and level 15 0.22 LSB above, against model_check's 0.15 LSB. The landed
reading meets model_check (0.094 LSB) and misses the 1 dB at tt.

A probe run of the sine bench at tt with VH, PHI1 and VIN saved shows where
the 1.6 dB goes. Quantizing the transistors' own VH at each strobe gives
25.0 dB, so the comparators cost 0.6 dB (7 of 64 codes differ from that
quantization, 6 of them one code high, with VH up to 9 mV below the level).
The model's track-and-hold run on the probe's own VIN puts VH at the strobe
4.4 mV high on average, and 11 to 17 mV high on samples that end above
1.04 V after a rising step, where the held steps of the front-end run settle
within 3 mV of the model. The same probe splits that error. From the PHI1
crossing of 0.9 VDD to the strobe the transistors' VH moves 8 to 12 mV with
the input rising at the hold (0.15 V/ns) and -3 to 4 mV otherwise, so the
switch keeps tracking for about 70 ps after the model's hold. Moving the
model's hold 60 to 80 ps later on the probe's own input (attempt 7, in
Python, no run of the bench) cuts the VH error from 7.9 to 4.0 mV rms, but
quantizing the model's VH then gives 25.7 to 26.2 dB against 25.0 dB for the
transistors' VH: with 64 samples a few millivolts move single codes across
levels, and the comparators' own 0.6 dB is not in the model. A ramp
conversion added to the front-end run to set that delay (attempt 8, 0.15
V/ns from a held 0.75 V, tracked from the CLK rise) gave -5, 37 and 5 ps at
tt, ss_cold and ff_hot, not the 60 to 80 ps of the probe: the model lags such
a ramp by about 75 mV, so a few per cent of error in its pole moves the
delay by tens of picoseconds. It cost a period of the front end as well
(about 2 CPU seconds a run, with the model already over its budget), and was
not landed. The item stands in ``signoff/pending``
(model_sine_tt).
