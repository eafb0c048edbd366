# HAALO

HAALO is a 4-bit, 200 MS/s flash ADC hard macro in SKY130 that digitises one analog
compute-in-memory column voltage per conversion. A bootstrapped transmission-gate track-and-hold
holds the input on VH, fifteen comparators compare it with the taps of a res_high_po ladder, and
a bubble-corrected Gray ROM encoder turns the thermometer code into four bits. Each comparator
is an nfet_01v8_lvt preamplifier ahead of a StrongARM latch. The preamplifier keeps the latch
kick off the ladder taps and divides the latch offset by its gain. An nfet cascode on each pair
drain holds the pair still while the outputs and the latch move, so the taps and VH see under
0.5 % of an output common-mode step. Its pfet diode loads share their current with pfet current
sources, which keeps the output common mode at 0.95 V or more at the slow corner for the nfet
latch. The outputs are shorted through the whole track phase and released at the hold, and the
latch clock PHI2 rises once the preamplifier has built its gain on the held sample, after a delay
made by the tail current charging a replica of the output load. The encoder takes Q on the CLK
fall that starts the next conversion. A power-down pin stops the bias, opens the bias input and
opens the ladder. The comparator core (four slices and their ladder segment) is drawn; slices 13
to 15 are not, and carry the wiring extracted from slice 2 of the drawn core.

```
 VIN --1k-- track_hold --VH bus--------------------------------------+
             ^ PHI1, PHI1B (bootstrapped nfet gate)                   |
 CLK --> clock_gen --PHI2, EQ, EQB buses-------------------------+    |
           ^ VBN (PHI2 delay)                                    v    v
 VREFP --100R-- bias (PD switch) -- ladder, 16 units -- tap k -> preamp -> latch -> Q[k]
 VREFN --100R-------------------------'  (90 fF per tap)       (cascode)          (k = 1 .. 15)
 IBIAS (20 uA) --> bias --> VBN (tails), VBP (load sources), VBC (cascodes)     |
 PD ------------> bias, mirrors off, IBIAS open, ladder open  Q[15:1] -> haalo_encoder -> D[3:0]
```

## 1. Results

Every figure in the table comes from the `signoff run` of `.ci/run` on a fresh clone of
21 December 2026 at commit "Offset search starts over +-20 mV in six steps, which holds this
comparator's flips, with the same values tested", read from its `spec/values.csv` and run logs.
The CI run before it, at the commit before the offset search changed, gave the same figures. The converter benches and the offset bench simulate the comparator core (four
slices and their ladder segment, three times in the converter) extracted from its layout with
its wiring capacitance, and the other blocks from their schematics, so every figure of the table
is an extracted-core figure; signoff labels such a run "schematic" in its netlist column because
some blocks have no layout. `signoff/core.toml` passed whole (DRC, LVS, extraction, its offset
row and its planted fault). Open items and their reasons are in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| function_tt, function (sine bad codes) | 0 | 0 | 0 | 0 | met |
| sine fit and SNDR of its 64 codes (reported) | | 7.54, 24.4 dB | 7.48, 25.1 dB | 7.56, 25.7 dB | |
| missing_codes | 0 | 0 | 0 | 0 | met |
| dnl | 0.35 LSB | 0.115 | 0.125 | 0.125 | met |
| kickback, tap 8 peak to peak | 8 mV | 6.19 | 4.81 | 7.95 | met |
| wake_time | 100 ns | 58.2 | 58.2 | 63.2 | met |
| wake_code | 0 codes | 0 | 0 | 0 | met |
| pd_current | 2 uA | 0.23 | 0.20 | 0.79 | met |
| power, 200 MS/s | 6 mW | 3.21 | | | met |
| offset_sigma, 30 samples | 6 mV | 4.69 | 4.11 | 4.85 | met |
| offset_sigma_stretch | 4 mV | 4.69 | 4.11 | 4.85 | stretch, missed |
| missing_codes_250, dnl_250 | 0, 0.35 LSB | 0, 0.133 | | | stretch, met |
| core offset_systematic (core.toml) | 4.7 mV | -0.31 | 0.32 | -0.94 | met |
| sndr, model_check | 22 dB, 0.15 LSB | | | | model not built |
| logic, reset test, flow | | | | | not built |

The planted fault on the ladder switch gate was caught by pd_current, and the one that swaps two
taps of the drawn ladder segment by LVS. The core measures 49.05 x 123.03 um (core.area_um2 =
6035 from its LVS check), and its extraction puts 22.1 fF of wiring on each preamplifier output,
9.2 fF of VH and 9.4 fF of CLK per slice. Those loads sit on slices 13 to 15, which are not
drawn. The sine also reads the tap 8 bounce left at the strobe, 5.4, 5.7 and 4.4 mV.

The block benches of `make blocks` give the figures behind these rows, run with `signoff sim`
on the commit of that CI run. slice_op (schematic) gives a gain of 9.1, 8.2 and 7.9 at tap 8 at
tt, ss_cold and ff_hot, an output common mode of 0.93 V or more at ss_cold, and every device
saturated with 59 mV or more at taps 1 and 15 at ss_cold and ff_hot. q_timing (extracted core)
releases the equalizer 37 to 50 ps after PHI1 falls and raises PHI2 0.90, 1.05 and 0.93 ns after
it, where the gain fitted over quarter-LSB inputs is 5.3, 6.7 and 4.1. No decision fails to
follow a full-scale input of the other sign, the tap moves by 0.27 to 0.45 % of the outputs'
common-mode step at the strobe, and VH moves by 1.9 mV or less from the hold to the strobe. A
quarter-LSB Q changes 2.05, 2.76 and 1.78 ns after the CLK fall, so the capture on the next fall
keeps 2.24 ns of setup at worst, and Q holds 1.52 ns or more past the capture fall. At ss_cold
that decision ends only 0.005 ns before PHI1 rises (`signoff/pending`, q_timing_ss_cold). The
latch alone (latch_offset, 30 samples at the preamplifier's common mode) has an offset sigma of
7.1, 5.8 and 8.3 mV, which is 1.3, 0.9 and 2.0 mV at the preamplifier input at those gains.
The track-and-hold on clock_gen's phases (track_hold, schematic) pulls the VIN pin down by 457,
359 and 514 mV at each track start against the plan's 100 mV, and its main nfet sees up to 2.86 V
from gate to body against 1.98 V. Both stand in `signoff/pending` with the attempts of
doc/failures.rst section 8.

## 2. Set-up

Two commands do all of the set-up on a new machine:

```
make sim      # the whole converter on the eighth-LSB ramp at tt, printing the codes
make test     # what CI runs: install, build, measurement tests, signoff run, open items
```

`make sim CORNER=ss VDD=1.62 T=-20` runs the ramp at another corner. The project needs
these tools on PATH, and the SKY130 kit (sky130A) under `PDK_ROOT`.

| tool | use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation, with the encoder in d_cosim |
| Verilator | builds the encoder library for d_cosim (`ngspice vlnggen`) |
| g++ | links that library |
| Python 3 with numpy, pytest and gdstk | measurement code and its tests, and the core layout script, installed by `make test` |
| Magic, netgen, KLayout | DRC, LVS and extraction of the core, run by `signoff` |

## 3. Commands

The Makefile holds the commands below.

| target | does |
|---|---|
| `install` | installs numpy, pytest and gdstk, and stops with a message when ngspice, signoff, Verilator, g++ or `PDK_ROOT` is missing |
| `tables` | gm/ID and delay tables of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at tt, ss_cold and ff_hot, from the `tables` bench of signoff/haalo.toml, in build/tables |
| `sim CORNER= VDD= T=` | installs, builds the encoder, and runs the ramp bench at one corner, printing input and code for each point |
| `mc` | the offset bench on one core, 30 fixed seeds |
| `blocks` | every bench of signoff/haalo.toml with its deck in benches/blocks, at the three corners, and clock_gen again at 250 MS/s, in build/blocks |
| `test` | installs what is missing, builds, runs the measurement tests and `signoff run` on every configuration, then prints `signoff/pending` |
| `core-gds` | draws the core with scripts/core_gds.py into build/gds/core.gds, then runs its DRC and LVS through `signoff run signoff/core.toml --only drc,lvs` |
| `slice-wires` | extracts the core and writes the wire loads of slice 2 into cells/slice.spice, the slice used for taps 13 to 15; `make test` fails when the two differ |
| `model-check`, `datasheet` | not built yet, listed in `signoff/pending` |

## 4. Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: track_hold, ladder, preamp, latch, clock_gen, bias, and the levels slice, core and haalo |
| rtl/ | haalo_encoder and its d_cosim wrapper |
| benches/ | whole-converter and offset decks for `signoff`, their measurement scripts, block benches in benches/blocks and benches/crossed/crossed.toml, which runs the block benches at crossed corners |
| haalo/ | tables bench and measurement code |
| scripts/ | sizing scripts, which read the tables, the core layout script, and the script that writes cells/slice.spice from the core's extraction |
| signoff/ | the converter's configuration, the core's (drawn, kind analog), the copy of the locked limits, and `pending`, the list of open items |
| doc/ | design review and failure notes |
| tests/ | measurement tests, with their inputs in tests/cases, and the planted faults in tests/faults |
