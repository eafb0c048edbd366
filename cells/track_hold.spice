* ==============================================================================
* track_hold.spice : lvt transmission-gate track-and-hold with dummy switches
* ==============================================================================
.subckt track_hold VIN VH PHI1 PHI1B VDD VSS

* main switch, VH on the fewer diffusions
* 18/24 um, R_on 340 ohm at tt beside the 1 kohm source, less channel charge on VH
xmain_n VH PHI1  VIN VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6
+ as=3.48 ad=2.61 ps=25.92 pd=19.74
xmain_p VH PHI1B VIN VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8
+ as=4.35 ad=3.48 ps=33.72 pd=26.32

* charge-injection dummies on opposite phases
* Both are about two thirds of the main device, not half, because the 1 kohm
* source side takes less than half of the channel charge. The widths null the
* mid-scale pedestal at all three corners.
xdummy_n VH PHI1B VH VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4
+ as=2.175 ad=2.175 ps=17.45 pd=17.45
xdummy_p VH PHI1  VH VDD sky130_fd_pr__pfet_01v8_lvt w=15.6 l=0.35 nf=5
+ as=2.714 ad=2.714 ps=21.3 pd=21.3

* hold capacitor
* 30 fF typical, the fifteen preamplifier gates already hold about 330 fF
xhold VH VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

.ends
