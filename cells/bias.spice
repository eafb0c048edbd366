* ==============================================================================
* bias.spice : tail mirror bias, power-down and ladder switch
* ==============================================================================
.subckt bias IBIAS PD VBN VBP LTOP VREFP VDD VSS

* power-down inverter
xpd_n PD_B PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
xpd_p PD_B PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ as=0.244 ad=0.244 ps=2.26 pd=2.26

* IBIAS entry switch
* lvt because its source sits at VBN, 0.8 V up, opens the pin in power-down
xentry VBN PD_B IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ as=1.16 ad=1.16 ps=8.58 pd=8.58

* mirror diode
* 20 uA at the tail current density, tails are 2.5x
xdiode VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.5
+ as=1.86 ad=1.86 ps=13.38 pd=13.38

* VBN clamp in power-down
xclamp VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* load source reference
* Seven times the 19.7 uA of one preamplifier load source at the same
* current density, because VBP carries 30 source gates (about 5 pF) and must
* slew from VDD after power-down.
xvbp_n VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=44.8 l=0.5 nf=4
+ as=6.5 ad=6.5 ps=52.4 pd=52.4
xvbp_p VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16
+ as=19.72 ad=18.56 ps=152.5 pd=144.3

* VBP clamp in power-down, turns the load sources off
xvbp_clamp VBP PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* ladder top switch
* lvt with V_SG 1.25 V, 62 ohm at ss_cold against the 100 ohm budget
xswitch LTOP PD VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24
+ as=17.4 ad=17.4 ps=154.8 pd=154.8
.ends
