* ==============================================================================
* bias.spice : tail mirror bias, power-down and ladder switch
* ==============================================================================
.subckt bias IBIAS PD VBN VBP VBC LTOP VREFP VDD VSS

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
xdiode VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=0.5 nf=2
+ as=3.71 ad=1.86 ps=26.78 pd=13.39

* VBN clamp in power-down
xclamp VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* load source reference
* About seven times the 19 uA of one preamplifier load source at the same
* current density, because VBP carries 30 source gates (about 5 pF) and must
* slew from VDD after power-down.
xvbp_n VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=89.6 l=0.5 nf=8
+ as=13.0 ad=13.0 ps=104.8 pd=104.8
xvbp_p VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=176 l=1 nf=16
+ as=27.1 ad=25.5 ps=208.6 pd=197.5

* VBP clamp in power-down, turns the load sources off
xvbp_clamp VBP PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* cascode gate, 0.9 VDD
* A divider of ten equal units keeps the ratio over corners. 0.9 VDD leaves
* the pair at tap 15 and the cascodes 90 mV or more of saturation margin at
* ss_cold, and tracks the output common mode, which hangs from VDD.
xvbc_top  VDD  VBC   VSS sky130_fd_pr__res_high_po w=0.69 l=8
xvbc_bot1 VBC  vbc1  VSS sky130_fd_pr__res_high_po w=0.69 l=8
xvbc_bot2 vbc1 vbc2  VSS sky130_fd_pr__res_high_po w=0.69 l=8
xvbc_bot3 vbc2 vbc3  VSS sky130_fd_pr__res_high_po w=0.69 l=8
xvbc_bot4 vbc3 vbc4  VSS sky130_fd_pr__res_high_po w=0.69 l=8
xvbc_bot5 vbc4 vbc5  VSS sky130_fd_pr__res_high_po w=0.69 l=8
xvbc_bot6 vbc5 vbc6  VSS sky130_fd_pr__res_high_po w=0.69 l=8
xvbc_bot7 vbc6 vbc7  VSS sky130_fd_pr__res_high_po w=0.69 l=8
xvbc_bot8 vbc7 vbc8  VSS sky130_fd_pr__res_high_po w=0.69 l=8
xvbc_bot9 vbc8 vbc_off VSS sky130_fd_pr__res_high_po w=0.69 l=8

* divider switch, open in power-down
xvbc_off vbc_off PD_B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ as=1.16 ad=1.16 ps=8.58 pd=8.58

* VBC decoupling, about 1 pF
* holds VBC against the cascodes' gate-drain kick from 15 output pairs
xvbc_cap  VBC  VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ladder top switch
* lvt with V_SG 1.25 V, 62 ohm at ss_cold against the 100 ohm budget
xswitch LTOP PD VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24
+ as=17.4 ad=17.4 ps=154.8 pd=154.8
.ends
