* ==============================================================================
* track_hold.spice : bootstrapped transmission-gate track-and-hold
* ==============================================================================
.subckt track_hold VIN VH PHI1 PHI1B VDD VSS

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------
* main nfet, VH on the fewer diffusions
* The gate is bootstrapped to VIN plus 1.35 to 1.62 V (ss_cold to ff_hot), so
* R_on stays at 55 to 66 ohm over the input range. The gate-to-bulk voltage
* reaches 2.86 V at ff_hot, while gate-source and gate-drain stay at the boost.
xmain_n    VH    GATE  VIN   VSS sky130_fd_pr__nfet_01v8_lvt w=16  l=0.15 nf=4
+ as=3.48  ad=2.32  ps=25.74 pd=17.16

* main pfet
* Kept small because the nfet carries the signal. Its width sets the slope of
* the pedestal over the input range against the dummies.
xmain_p    VH    PHI1B VIN   VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=0.35 nf=2
+ as=1.74  ad=0.87  ps=13.16 pd=6.58

* ------------------------------------------------------------------------------
* Pedestal correction
* ------------------------------------------------------------------------------
* dummies on opposite phases
xdummy_n   VH    PHI1B VH    VSS sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15 nf=4
+ as=2.61  ad=1.74  ps=19.74 pd=13.16
xdummy_p   VH    PHI1  VH    VDD sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.35 nf=2
+ as=1.044 ad=0.522 ps=8.36  pd=4.18

* PHI1B kick, about 4.5 fF
* The nfet dummy absorbs nearly twice as much charge at ff_hot as at ss_cold,
* while the pedestal of the boosted switch is nearly the same at every corner. The kick from
* the rising PHI1B is largest at ss_cold, so it takes the corner-flat part and
* the dummies stay small. Together they hold the mid-scale pedestal within
* -0.65 to +0.54 mV over the three corners.
xkick      PHI1B VH    sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35

* ------------------------------------------------------------------------------
* Hold node
* ------------------------------------------------------------------------------
* hold capacitor, about 9 fF
* The comparator row already holds up to 340 fF, so more linear capacitance
* only costs tracking bandwidth. For the same reason the hold node is left to
* vary by 1.34 to 1.41 times over the window: a pfet that evened it out cost
* 0.3 codes of fitted sine with the drawn core.
xhold      VH    VSS   sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ------------------------------------------------------------------------------
* Gate bootstrap
* ------------------------------------------------------------------------------
* boost capacitor, about 250 fF
* Charged to VDD in hold, then stacked on VIN. 11 um keeps the boost at 0.8 of
* VDD or more against the gate and junction load of GATE and TOP.
xboost     TOP   BOTTOM sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* TOP charge in hold, well on TOP because TOP rises above VDD
xcharge    TOP   GATE  VDD   TOP sky130_fd_pr__pfet_01v8     w=2   l=0.15
+ as=0.58  ad=0.58  ps=4.58  pd=4.58

* BOTTOM to ground in hold
xground    BOTTOM PHI1B VSS  VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15
+ as=0.58  ad=0.58  ps=4.58  pd=4.58

* BOTTOM to VIN in track
* A gate on PHI1 and PHI1B, not on GATE, opens the BOTTOM path on the same edge
* as the main pfet. With GATE on it, xground would pull charge from VIN until
* the main nfet is off. Small, because BOTTOM must rise after GATE or xcharge
* bleeds TOP back into VDD.
xfollow_n  BOTTOM PHI1 VIN   VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15
+ as=0.29  ad=0.29  ps=2.58  pd=2.58
xfollow_p  BOTTOM PHI1B VIN  VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=0.35
+ as=0.58  ad=0.58  ps=4.58  pd=4.58

* TOP to GATE in track
xconnect   GATE  PASS  TOP   TOP sky130_fd_pr__pfet_01v8     w=8   l=0.15
+ as=2.32  ad=2.32  ps=16.58 pd=16.58

* xconnect gate drive
* PASS sits at VDD in hold and follows BOTTOM in track, so xconnect never sees
* more than the boost across its oxide. xpass_start opens xconnect before
* GATE is up, xpass_hold keeps PASS on BOTTOM once it is. Note that on a
* full-scale step at ff_hot PASS overshoots VDD by about 0.17 V for some 15 ps,
* and xconnect and xpass_hold then see 2.19 V from gate to drain.
xpass_up   PASS  PHI1  VDD   VDD sky130_fd_pr__pfet_01v8     w=1   l=0.15
+ as=0.29  ad=0.29  ps=2.58  pd=2.58
xpass_start PASS PHI1  BOTTOM VSS sky130_fd_pr__nfet_01v8    w=4   l=0.15
+ as=1.16  ad=1.16  ps=8.58  pd=8.58
xpass_hold PASS  GATE  BOTTOM VSS sky130_fd_pr__nfet_01v8    w=1   l=0.15
+ as=0.29  ad=0.29  ps=2.58  pd=2.58

* GATE discharge in hold
* xoff_guard keeps the boosted GATE off the drain of xoff. GATE falls through
* 1.5 V 44 to 51 ps after PHI1B crosses mid-supply, which sets the sampling
* instant.
xoff_guard GATE  VDD   MID   VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15
+ as=0.58  ad=0.58  ps=4.58  pd=4.58
xoff       MID   PHI1B VSS   VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15
+ as=0.58  ad=0.58  ps=4.58  pd=4.58
.ends
