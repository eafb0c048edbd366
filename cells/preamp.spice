* ==============================================================================
* preamp.spice : lvt differential preamplifier, diode loads with current sources
* ==============================================================================
.subckt preamp INP INN OUTP OUTN VBN VBP VBC EQ EQB VDD VSS

* input pair
* W*L 4 um2 for 3.9 mV pair sigma at 22 fF of VH load, gm/ID 18 at 25 uA (tt)
xpair_p DRAIN_N INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.33 nf=4
+ as=1.305 ad=0.87 ps=16.74 pd=10.74
xpair_n DRAIN_P INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.33 nf=4
+ as=1.305 ad=0.87 ps=16.74 pd=10.74

* cascodes
* Hold the pair drains still while the outputs and the latch kick move, so
* neither VH nor the taps follow an output common-mode step. lvt at W 8 keeps
* the pair at tap 15 in saturation at ss_cold with VBC at 0.9 VDD.
xcasc_p OUTN VBC DRAIN_N VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ as=2.32 ad=0.58 ps=17.16 pd=4.29
xcasc_n OUTP VBC DRAIN_P VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ as=2.32 ad=0.58 ps=17.16 pd=4.29

* load current sources
* About 19 uA of each 24 uA half-tail, so the diodes carry 3.5 to 3.9 uA.
* That lifts the output common mode to 0.93 V or more at ss_cold for the latch
* and puts the gain at tap 8 at 7.9 to 9.1, which divides the latch offset. A
* side whose pair is off is held at VDD by its source in triode, not left
* floating for the latch kick. W 24 at L 1 keeps 74 mV of saturation margin at
* tap 1 at ff_hot, and the area holds the pair of sources to about 1.3 mV of
* input-referred mismatch.
xsrc_p OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2
+ as=3.48 ad=3.48 ps=26.32 pd=26.32
xsrc_n OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2
+ as=3.48 ad=3.48 ps=26.32 pd=26.32

* diode loads
* 0.7 uA/um, so the diode gm is about a tenth of the pair's
xload_p OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
+ as=1.45 ad=1.45 ps=10.58 pd=10.58
xload_n OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
+ as=1.45 ad=1.45 ps=10.58 pd=10.58

* output equalizer
* Shorts the outputs through the whole track phase and opens at the hold, so
* every decision starts from balance on the held sample. The pfet carries
* the outputs near VDD; the nfet cancels the pfet's gate feedthrough.
xeq_p OUTP EQB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
xeq_n OUTP EQ  OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* tail, 2.5x the bias diode
* 50 uA, W 32 for V_dsat low enough to keep 50 mV at tap 1 at ss_cold
xtail TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4
+ as=5.8 ad=4.64 ps=42.9 pd=34.32
.ends
