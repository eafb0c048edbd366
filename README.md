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
2026 (commit "Pending figures for kickback and the extracted core"), read from its
`spec/values.csv`. The converter benches and the offset bench simulate the comparator core's
schematic (netlist "schematic" in that file); the drawn core is extracted and judged alone in
`signoff/core.toml`, which passed whole (DRC, LVS, extraction, its offset row and its planted
fault). The column "extracted core" gives the figures of `make extracted`, which runs the
converter benches on the extracted core outside CI (doc/design_review.rst section 8); that run
was stopped before all of its benches finished. Open items and their reasons are in
`signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | extracted core | state |
|---|---|---|---|---|---|---|
| function_tt, function (sine bad codes) | 0 | 0 | 0 | 0 | 64 at tt, 0 at ss_cold and ff_hot | met on the schematic core |
| missing_codes | 0 | 0 | 0 | 0 | not finished | met, schematic core |
| dnl | 0.35 LSB | 0 | 0.117 | 0.109 | not finished | met, schematic core |
| kickback, tap 8 peak to peak | 8 mV | 8.99 | 6.67 | 17.35 | 9.7 tt, 6.1 ss_cold | open, schematic core |
| wake_time | 100 ns | 32.0 | 46.9 | 27.0 | not finished | met, schematic core |
| wake_code | 0 codes | 0 | 0 | 0 | not finished | met, schematic core |
| pd_current | 2 uA | 0.08 | 0.06 | 0.60 | not finished | met, schematic core |
| power, 200 MS/s | 6 mW | 2.55 | | | not finished | met, schematic core |
| offset_sigma, 30 samples | 6 mV | 4.71 | 5.06 | 5.17 | 5.18 ff_hot (earlier design) | met, schematic core |
| offset_sigma_stretch | 4 mV | 4.71 | 5.06 | 5.17 | | stretch, missed |
| missing_codes_250, dnl_250 | 0, 0.35 LSB | 0, 0 | | | | stretch, met |
| core offset_systematic (core.toml) | 4.7 mV | -0.31 | -0.31 | -1.56 | all extracted | met, extracted core |
| sndr, model_check | 22 dB, 0.15 LSB | | | | | model not built |
| logic, reset test, flow | | | | | | not built |

The planted fault on the ladder switch gate was caught by pd_current, and the one that swaps two
taps of the drawn ladder segment by LVS. The core measures 52.33 x 97.84 um (core.area_um2 =
5120 from its LVS check). In the same run the sine fitted 7.47 codes of amplitude at tt, 7.62
at ss_cold and 7.55 at ff_hot; with the extracted core it fitted 7.19, 7.24 and 7.24 codes, and
7.2 is the floor below which the function row counts every code as bad.

The block benches of `make blocks` (schematic) give the figures behind these rows; slice_op and
track_hold_ac were run at the three corners on 20 December 2026 for the figures below. The
preamplifier gain at tap 8 is 8.5 at tt, 7.8 at ss_cold and 7.0 at ff_hot, with the output
common mode at 0.94 V or more and 0.335 V of latch overdrive at ss_cold; every device of the
slice is saturated at the three corners (least margin 43 mV, the tail at tap 1 at ss_cold, and
48 mV, a load source at ff_hot). The track-and-hold loses 0.37 dB at 31/64 fs at worst with 55
to 66 ohm of on-resistance.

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
| `extracted` | the converter benches, q_timing and the offset bench with the drawn core extracted, at the three corners, in build/extracted; too long for CI, so its figures are recorded in doc/design_review.rst |
| `core-gds` | draws the core with scripts/core_gds.py into build/gds/core.gds, then runs its DRC and LVS through `signoff run signoff/core.toml --only drc,lvs` |
| `model-check`, `datasheet` | not built yet, listed in `signoff/pending` |

## 4. Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: track_hold, ladder, preamp, latch, clock_gen, bias, and the levels slice, core and haalo |
| rtl/ | haalo_encoder and its d_cosim wrapper |
| benches/ | whole-converter and offset decks for `signoff`, their measurement scripts, block benches in benches/blocks, benches/crossed/crossed.toml, which runs the block benches at crossed corners, and benches/extracted/extracted.toml, which runs the converter benches with the drawn core extracted |
| haalo/ | tables bench and measurement code |
| scripts/ | sizing scripts, which read the tables, and the core layout script |
| signoff/ | the converter's configuration, the core's (drawn, kind analog), the copy of the locked limits, and `pending`, the list of open items |
| doc/ | design review and failure notes |
| tests/ | measurement tests, with their inputs in tests/cases, and the planted faults in tests/faults |
