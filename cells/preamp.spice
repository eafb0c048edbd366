* ==============================================================================
* preamp.spice : lvt differential preamplifier, diode loads with current sources
* ==============================================================================
.subckt preamp INP INN OUTP OUTN VBN VBP EQ EQB VDD VSS

* input pair
* W*L 4 um2 for 3.9 mV pair sigma at 22 fF of VH load, gm/ID 18 at 25 uA (tt)
xpair_p OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.33 nf=4
+ as=1.305 ad=0.87 ps=16.74 pd=10.74
xpair_n OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.33 nf=4
+ as=1.305 ad=0.87 ps=16.74 pd=10.74

* kick neutralization
* Gate on one input, source and drain on the opposite output, so each cancels
* the gate-drain capacitance of the pair device on the other side for the
* differential swing of the outputs.
xneut_p OUTP INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.33 nf=2
+ as=0.87 ad=0.87 ps=7.74 pd=7.74
xneut_n OUTN INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.33 nf=2
+ as=0.87 ad=0.87 ps=7.74 pd=7.74

* load current sources
* 19.7 uA of each 25 uA half-tail, so the diodes carry about 3.5 uA. That
* lifts the output common mode to 0.94 V at ss_cold for the latch and puts the
* gain at 7 to 8.5, which divides the latch offset. A side whose pair is off is
* held at VDD by its source in triode, not left floating for the latch kick.
* W 18 at L 1 keeps V_dsat 48 mV under the diode drop at ff_hot, and the area
* holds the pair of sources to about 1.5 mV of input-referred mismatch.
xsrc_p OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=2
+ as=2.61 ad=2.61 ps=20.32 pd=20.32
xsrc_n OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=2
+ as=2.61 ad=2.61 ps=20.32 pd=20.32

* diode loads
* 0.7 uA/um, so the diode gm is about a tenth of the pair's
xload_p OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
+ as=1.45 ad=1.45 ps=10.58 pd=10.58
xload_n OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
+ as=1.45 ad=1.45 ps=10.58 pd=10.58

* output equalizer
* Shorts the outputs from the PHI2 fall until late in the track phase. A
* side left at VDD by a full-scale input otherwise comes down only once the
* input is within a few millivolts of the tap, with the 7 uA that its source
* leaves, and the next decision near the tap repeats the last one. The pfet
* carries the outputs near VDD; the nfet is there to cancel the pfet's gate
* feedthrough, which pulled every tap at the EQB edges.
xeq_p OUTP EQB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
xeq_n OUTP EQ  OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* tail, 2.5x the bias diode
* 50 uA at V_dsat 0.09 V, saturated at tap 1 at ss_cold
xtail TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2
+ as=2.32 ad=2.32 ps=18.32 pd=18.32
.ends
