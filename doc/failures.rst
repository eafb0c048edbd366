=====================
HAALO design failures
=====================

Each failure met while the first cut was designed is noted with its cause and
its fix. Figures come from schematic runs of the bench named.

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

3. Tools
========

3.1 Runner stopped on figure names
   The block runner failed any log holding the word error, such as
   tap_error_max_mv. Fix: only lines that start with Error or Fatal fail a run.

3.2 Output redirection in control blocks
   ``let both = (a > b)`` failed in an ngspice control block because ``>`` is
   read as redirection. Fix: ``gt``.
