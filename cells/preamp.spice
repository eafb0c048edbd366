* ==============================================================================
* preamp.spice : lvt differential preamplifier with pfet diode loads
* ==============================================================================
.subckt preamp INP INN OUTP OUTN VBN VDD VSS

* input pair
* W*L 6.6 um2 for 3.0 mV pair sigma, gm/ID 21 at 25 uA (tt)
xpair_p OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=26.4 l=0.25 nf=4
+ as=2.64 ad=1.98 ps=31.0 pd=23.1
xpair_n OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=26.4 l=0.25 nf=4
+ as=2.64 ad=1.98 ps=31.0 pd=23.1

* diode loads
* gm/ID 5.2 for a gain of 4, V_SG 0.95 V at ss_cold keeps tap 15 saturated
xload_p OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5
+ as=0.725 ad=0.725 ps=5.58 pd=5.58
xload_n OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5
+ as=0.725 ad=0.725 ps=5.58 pd=5.58

* tail, 2.5x the bias diode
* 50 uA at V_dsat 0.09 V, saturated at tap 1 at ss_cold
xtail TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2
+ as=2.32 ad=2.32 ps=18.32 pd=18.32
.ends
