* ==============================================================================
* preamp.spice : lvt differential preamplifier with pfet diode loads
* ==============================================================================
.subckt preamp INP INN OUTP OUTN VBN VDD VSS

* input pair
* W*L 4 um2 for 3.9 mV pair sigma at 22 fF of VH load, gm/ID 18 at 25 uA (tt)
xpair_p OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.33 nf=4
+ as=1.305 ad=0.87 ps=16.74 pd=10.74
xpair_n OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.33 nf=4
+ as=1.305 ad=0.87 ps=16.74 pd=10.74

* diode loads
* gm/ID 3.9 for a gain of 4 at tt, V_SG 1.0 V at ss_cold keeps tap 15 saturated
xload_p OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.5
+ as=0.522 ad=0.522 ps=4.18 pd=4.18
xload_n OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.5
+ as=0.522 ad=0.522 ps=4.18 pd=4.18

* load bleeds, 1.5 uA each
* Keeps the off side's diode conducting when the pair is fully switched, so
* the latch kick on that output stays small and VH sees less of it.
xbleed_p OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+ as=0.145 ad=0.145 ps=1.58 pd=1.58
xbleed_n OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+ as=0.145 ad=0.145 ps=1.58 pd=1.58

* tail, 2.5x the bias diode
* 50 uA at V_dsat 0.09 V, saturated at tap 1 at ss_cold
xtail TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2
+ as=2.32 ad=2.32 ps=18.32 pd=18.32
.ends
