# HAALO

HAALO is a 4-bit, 200 MS/s flash ADC hard macro in SKY130 that digitises one analog
compute-in-memory column voltage per conversion. A transmission-gate track-and-hold holds the
input on a MIM capacitor, fifteen comparators compare it with the taps of a res_high_po ladder,
and a bubble-corrected Gray ROM encoder turns the thermometer code into four bits. Each
comparator is an nfet_01v8_lvt preamplifier ahead of a StrongARM latch. The preamplifier is
there to keep the latch kick off the ladder taps and to divide the latch offset by its gain. The
kick that still reaches the taps is the largest open figure below. A power-down pin stops
the bias, opens the bias input and opens the ladder.

```
 VIN --1k-- track_hold --VH bus--------------------------------+
             ^ PHI1, PHI1B                                     |
 CLK --> clock_gen --PHI2 bus-------------------------------+  |
                                                            v  v
 VREFP --100R-- bias (PD switch) -- ladder, 16 units -- tap k -> preamp -> latch -> Q[k]
 VREFN --100R-------------------------'                                  (k = 1 .. 15)
 IBIAS (20 uA) --> bias --> VBN (preamplifier tails and bleeds)           |
 PD ------------> bias, mirror off, IBIAS open, ladder open   Q[15:1] -> haalo_encoder -> D[3:0]
```

## 1. Results

Every figure below comes from one `signoff run signoff/haalo.toml` of 19 December 2026 on the
schematic netlists with estimated wire loads (no block is drawn yet), read from its
`spec/values.csv`. The model rows have no bench yet. Open items and their reasons are in
`signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| function_tt, sine bad codes | 0 | 0 | | | met |
| function, sine bad codes | 0 | 0 | 64 | 0 | open at ss_cold |
| missing_codes | 0 | 0 | 0 | 0 | met on the schematic |
| dnl | 0.35 LSB | 0.117 | 0.068 | 0.117 | met on the schematic |
| kickback, tap 8 | 8 mV | 64.5 | 30.7 | 92.5 | open |
| wake_time | 100 ns | 32.0 | 31.9 | 32.0 | met |
| wake_code | 0 codes | 0 | 1 | 0 | open at ss_cold |
| pd_current | 2 uA | 0.14 | 0.13 | 1.12 | met |
| power, 200 MS/s | 6 mW | 1.99 | | | met |
| offset_sigma, 30 samples | 6 mV | 5.2 | 15.8 | 5.9 | open at ss_cold |
| offset_sigma_stretch | 4 mV | 5.2 | 15.8 | 5.9 | stretch, missed |
| missing_codes_250, 250 MS/s | 0 | 0 | | | stretch, met |
| dnl_250, 250 MS/s | 0.35 LSB | 0.109 | | | stretch, met |
| sndr, model_check | 22 dB, 0.15 LSB | | | | model not built |
| logic, reset test, flow | | | | | not built |

The block benches (`make blocks`, schematic) give the figures behind these rows. At tt the
preamplifier gain is 3.94 to 4.02 over taps 1, 8 and 15, every device of the slice is saturated
at ss_cold with at least 38 mV to spare, the hold node is 437 fF and the track-and-hold loses
0.52 dB at 31/64 fs. The full-scale sine at tt fits 7.36 codes of amplitude centred at 7.50.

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
| Python 3 with numpy and pytest | measurement code and its tests, installed by `make test` |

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
| `core-gds`, `model-check`, `datasheet` | not built yet, listed in `signoff/pending` |

## 4. Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: track_hold, ladder, preamp, latch, clock_gen, bias, and the levels slice, core and haalo |
| rtl/ | haalo_encoder and its d_cosim wrapper |
| benches/ | whole-converter and offset decks for `signoff`, their measurement scripts, and block benches in benches/blocks |
| haalo/ | tables, block runner and measurement code |
| scripts/ | sizing scripts, which read the tables |
| signoff/ | the configuration, the copy of the locked limits, and `pending`, the list of open items |
| doc/ | design review and failure notes |
| tests/ | measurement tests, with their inputs in tests/cases |
