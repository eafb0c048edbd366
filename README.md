# HAALO

HAALO is a 4-bit, 200 MS/s flash ADC hard macro in SKY130 that digitises one analog
compute-in-memory column voltage per conversion. A bootstrapped transmission-gate track-and-hold
holds the input on VH, fifteen comparators compare it with the taps of a res_high_po ladder, and
a bubble-corrected Gray ROM encoder turns the thermometer code into four bits. Each comparator
is an nfet_01v8_lvt preamplifier ahead of a StrongARM latch. The preamplifier keeps the latch
kick off the ladder taps and divides the latch offset by its gain, 7 to 8.5 at mid-scale. Its
pfet diode loads share their current with pfet current sources, which lifts the output common
mode to 0.9 V at the slow corner for the nfet latch, and an equalizer shorts its outputs through
the first part of every track phase, so that each decision starts from balance once VH is near
its new value. A power-down pin stops the bias, opens the bias input and opens the ladder. The
comparator core (four slices and their ladder segment) is drawn.

```
 VIN --1k-- track_hold --VH bus--------------------------------------+
             ^ PHI1, PHI1B (bootstrapped nfet gate)                   |
 CLK --> clock_gen --PHI2, EQ, EQB buses-------------------------+    |
                                                                 v    v
 VREFP --100R-- bias (PD switch) -- ladder, 16 units -- tap k -> preamp -> latch -> Q[k]
 VREFN --100R-------------------------'  (90 fF per tap)                  (k = 1 .. 15)
 IBIAS (20 uA) --> bias --> VBN (tails), VBP (load sources)                |
 PD ------------> bias, mirrors off, IBIAS open, ladder open  Q[15:1] -> haalo_encoder -> D[3:0]
```

## 1. Results

Every figure below comes from the `signoff run` of `.ci/run` on a fresh clone of 20 December
2026 at commit "Failure notes for the offset and memory with the extracted core and the
bootstrap overstress", read from its `spec/values.csv` and run logs. The converter benches and
the offset bench simulate the comparator core (four slices and their ladder segment, three
times in the converter) extracted from its layout with its wiring capacitance, and the other
blocks from their schematics, so every figure of the table is an extracted-core figure;
signoff labels such a run "schematic" in its netlist column because some blocks have no
layout. `signoff/core.toml` passed whole (DRC, LVS, extraction, its offset row and its planted
fault). Open items and their reasons are in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| function_tt, function (sine bad codes) | 0 | 0 | 0 | 0 | met |
| missing_codes | 0 | 0 | 0 | 0 | met |
| dnl | 0.35 LSB | 0.117 | 0.117 | 0.109 | met |
| kickback, tap 8 peak to peak | 8 mV | 9.61 | 6.19 | 14.15 | open, three attempts |
| wake_time | 100 ns | 32.0 | 41.9 | 32.0 | met |
| wake_code | 0 codes | 0 | 0 | 0 | met |
| pd_current | 2 uA | 0.16 | 0.14 | 0.67 | met |
| power, 200 MS/s | 6 mW | 2.85 | | | met |
| offset_sigma, 30 samples | 6 mV | 5.36 | 5.10 | 7.12 | open at ff_hot |
| offset_sigma_stretch | 4 mV | 5.36 | 5.10 | 7.12 | stretch, missed |
| missing_codes_250, dnl_250 | 0, 0.35 LSB | 0, 0.135 | | | stretch, met |
| core offset_systematic (core.toml) | 4.7 mV | -0.31 | -0.31 | -1.56 | met |
| sndr, model_check | 22 dB, 0.15 LSB | | | | model not built |
| logic, reset test, flow | | | | | not built |

The planted fault on the ladder switch gate was caught by pd_current, and the one that swaps two
taps of the drawn ladder segment by LVS. The core measures 52.33 x 97.84 um (core.area_um2 =
5120 from its LVS check). In the same run the sine fitted 7.21 codes of amplitude at tt, 7.32 at
ss_cold and 7.24 at ff_hot, and 7.2 is the floor below which the function row counts every code
as bad. The CI run before it (3031620), which simulated the core's schematic, fitted 7.47, 7.62
and 7.55 codes and gave an offset sigma of 4.71, 5.06 and 5.17 mV. The drawn core's wiring
costs about 0.3 codes of fit (doc/failures.rst 3.11). At ff_hot the offset sigma over 90 seeds
rises from 5.64 mV on the core's schematic to 6.16 mV extracted, and the row's first 30 seeds
read high (doc/failures.rst 3.13).

The block benches of `make blocks` give the figures behind these rows; slice_op and
track_hold_ac (schematic blocks) were run at the three corners on 20 December 2026 for the
figures below. The preamplifier gain at tap 8 is 8.5 at tt, 7.8 at ss_cold and 7.0 at ff_hot,
with the output common mode at 0.94 V or more and 0.335 V of latch overdrive at ss_cold; every
device of the slice is saturated at the three corners (least margin 43 mV, the tail at tap 1 at
ss_cold, and 48 mV, a load source at ff_hot). The track-and-hold loses 0.37 dB at 31/64 fs at
worst with 55 to 66 ohm of on-resistance. q_timing (extracted core, 20 December 2026) sets a
quarter-LSB Q 1.92 ns after the CLK fall at ss_cold, 0.71 ns before the capture edge.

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
| `model-check`, `datasheet` | not built yet, listed in `signoff/pending` |

## 4. Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: track_hold, ladder, preamp, latch, clock_gen, bias, and the levels slice, core and haalo |
| rtl/ | haalo_encoder and its d_cosim wrapper |
| benches/ | whole-converter and offset decks for `signoff`, their measurement scripts, block benches in benches/blocks and benches/crossed/crossed.toml, which runs the block benches at crossed corners |
| haalo/ | tables bench and measurement code |
| scripts/ | sizing scripts, which read the tables, and the core layout script |
| signoff/ | the converter's configuration, the core's (drawn, kind analog), the copy of the locked limits, and `pending`, the list of open items |
| doc/ | design review and failure notes |
| tests/ | measurement tests, with their inputs in tests/cases, and the planted faults in tests/faults |
