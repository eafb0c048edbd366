* ==============================================================================
* clock_gen.spice : non-overlapping track and latch clock phases
* ==============================================================================
.subckt clock_gen CLK VBN PHI1 PHI1B PHI2 EQ EQB VDD VSS

* The pfets are drawn at L 0.18 or longer. At L 0.15 a pfet_01v8 leaks
* 52 nA/um at ff_hot, which would spend the power-down current budget here.

* ------------------------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------------------------
* CLK inverter
* drives 16 um of gate, its rise starts the PHI1B sampling edge
xib_n    clkb  CLK   VSS   VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ as=0.87 ad=0.87 ps=6.58 pd=6.58
xib_p    clkb  CLK   VDD   VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18
+ as=3.48 ad=3.48 ps=24.58 pd=24.58

* ------------------------------------------------------------------------------
* Track phase
* ------------------------------------------------------------------------------
* track gate
* Tracking starts on the CLK rise without waiting for PHI2 to fall. The
* latches have decided and hold full-rail by then, so the late PHI2 fall
* costs nothing and gives the track-and-hold 0.4 ns more.
* pfet 6 um puts PHI1 fall 100 ps after CLK at tt, level with PHI1B
xtrack_p x1    CLK   VDD   VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18
+ as=1.74 ad=1.74 ps=12.58 pd=12.58
xtrack_n x1    CLK   VSS   VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
+ as=0.725 ad=0.725 ps=6.08 pd=6.08

* PHI1 driver
* 38 fF of switch, dummy and wire
xd1_n    PHI1  x1    VSS   VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
+ as=1.74 ad=1.74 ps=12.58 pd=12.58
xd1_p    PHI1  x1    VDD   VDD sky130_fd_pr__pfet_01v8 w=13 l=0.18
+ as=3.77 ad=3.77 ps=26.58 pd=26.58

* complement gate
* nfet 5 um for the PHI1B sampling edge, pfet lines the PHI1B fall up with the PHI1 rise
xtrackb_p w1   clkb  VDD   VDD sky130_fd_pr__pfet_01v8 w=9 l=0.18
+ as=2.61 ad=2.61 ps=18.58 pd=18.58
xtrackb_n w1   clkb  VSS   VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ as=1.45 ad=1.45 ps=10.58 pd=10.58

* PHI1B driver
* 56 fF of switch, dummy and wire
xd1b_n   PHI1B w1    VSS   VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
+ as=1.74 ad=1.74 ps=12.58 pd=12.58
xd1b_p   PHI1B w1    VDD   VDD sky130_fd_pr__pfet_01v8 w=16 l=0.18
+ as=4.64 ad=4.64 ps=32.58 pd=32.58

* ------------------------------------------------------------------------------
* Equalize phase
* ------------------------------------------------------------------------------
* PHI2 sense
xeqi_n   phi2b PHI2  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xeqi_p   phi2b PHI2  VDD   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* equalize gate
* eqn is low while CLK is high and PHI2 is low. Waiting for PHI2 keeps the
* outputs from being shorted under a latch that still evaluates, which
* pulled every tap by 10 mV at ff_hot. eqn rises one stage after the CLK
* fall, as x1 does, so EQ is released with PHI1 and EQB one stage later.
* pfet 5 um for the release edge, which puts the hold 3 to 6 ps later
xeqg_pa  eqn   CLK   VDD   VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18
+ as=1.45 ad=1.45 ps=10.58 pd=10.58
xeqg_pb  eqn   phi2b VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xeqg_na  eqn   CLK   eqm   VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
+ as=0.725 ad=0.725 ps=5.58 pd=5.58
xeqg_nb  eqm   phi2b VSS   VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ as=0.87 ad=0.87 ps=6.58 pd=6.58

* EQ and EQB drivers
* Each drives 15 equalizer gates and 20 fF of bus. The release edges (EQ
* fall, EQB rise) are the strong ones. The EQ pfet is held small so that
* the EQ rise waits for the EQB fall, because the feedthrough of the nfet
* and pfet halves of every equalizer cancels only when the edges coincide.
xeq_n    EQ    eqn   VSS   VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
+ as=0.725 ad=0.725 ps=5.58 pd=5.58
xeq_p    EQ    eqn   VDD   VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.18
+ as=0.725 ad=0.725 ps=5.58 pd=5.58
xeqb1_n  eqp   eqn   VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
xeqb1_p  eqp   eqn   VDD   VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18
+ as=1.45 ad=1.45 ps=10.58 pd=10.58
xeqb2_n  EQB   eqp   VSS   VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15
+ as=2.03 ad=2.03 ps=14.58 pd=14.58
xeqb2_p  EQB   eqp   VDD   VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18
+ as=5.8 ad=5.8 ps=40.58 pd=40.58

* ------------------------------------------------------------------------------
* Latch phase
* ------------------------------------------------------------------------------
* The ramp node stands for a preamplifier output. From the release of eqn,
* half a tail's current discharges the replica capacitor from VDD until the
* trip inverter switches, so the PHI2 delay follows C/I of the preamplifier.

* ramp precharge and switch
xpre_p   ramp  eqn   VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xsw_n    ramp  eqn   sink  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* ramp current
* 25 uA, the bias diode's density at W 16, as one side of a W 32 tail. Its
* drain swing moves VBN by a few mV peak to peak with the macro's VBN load,
* the same in every period.
xmirror  sink  VBN   VSS   VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4
+ as=3.48 ad=2.32 ps=17.74 pd=11.16

* replica load
* Sets the PHI2 delay. Most of it is an nfet gate, like the diode loads and
* latch inputs that make most of a preamplifier output, and a small MIM
* stands for the output wiring. A MIM alone stretched the delay by 22 % at
* ss_cold and cut it by 21 % at ff_hot, where the gain builds slowest.
xreplica      ramp VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xreplica_gate VSS  ramp VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1
+ as=0.522 ad=0.522 ps=4.18 pd=4.18

* trip inverter
* lvt on both sides so that it switches near VDD/2 at every corner. With a
* pfet_01v8 it switched only 1 V below VDD at ss_cold, late and slowly.
xtrip_n  trip  ramp  VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrip_p  trip  ramp  tsup  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* trip inverter header
* The lvt pfet leaked 0.4 uA at ff_hot with the ramp at VDD in power-down,
* so its supply is opened while VBN is at VSS.
xhead    tsup  idle  VDD   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* trip clamp in power-down
* With VBN at VSS and the header open, a ramp pulled down by xkeep left trip
* high and held 2.9 uA from xbleed through xsw_n and xkeep (pd bench, clock
* held low). idle holds trip low then.
xtrip_off trip  idle  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* regeneration
* Pulls the ramp down through the switch once trip rises. It sits on sink,
* not on ramp, so it never fights the precharge.
xkeep    sink  trip  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* VBN detector
* idle is high only while VBN is at VSS. The pfet sees VDD - VBN in
* operation and passes under 1 uA against the 2.5 uA mirror.
xidle_p  idle  VBN   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xidle_n  idle  VBN   VSS   VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.5
+ as=0.464 ad=0.464 ps=3.78 pd=3.78

* power-down hold
* With VBN at VSS and CLK held low nothing drives the ramp, which leaked to
* 1.38 V and left 4 uA in the trip inverter at ff_hot. This pfet holds it at
* VDD then. Its gate on VBN keeps it nearly off in operation.
xbleed   ramp  VBN   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* latch gate
* PHI2 falls on the CLK rise through clkb, without waiting for the ramp
xnand2_pa x2    trip  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnand2_pb x2    clkb  VDD   VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18
+ as=0.435 ad=0.435 ps=3.58 pd=3.58
xnand2_na x2    trip  m2    VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ as=0.435 ad=0.435 ps=3.58 pd=3.58
xnand2_nb m2    clkb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ as=0.435 ad=0.435 ps=3.58 pd=3.58

* PHI2 predrivers
* fanout about 4 per stage
xp1_n    q1    x2    VSS   VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15
+ as=0.348 ad=0.348 ps=2.98 pd=2.98
xp1_p    q1    x2    VDD   VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
xp2_n    q2    q1    VSS   VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
+ as=1.74 ad=1.74 ps=12.58 pd=12.58
xp2_p    q2    q1    VDD   VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2
+ as=3.48 ad=1.74 ps=25.16 pd=12.58

* PHI2 driver
* far-end PHI2 edges 45 ps at tt, 57 ps at ss_cold
xp3_n    PHI2  q2    VSS   VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2
+ as=4.06 ad=2.03 ps=29.16 pd=14.58
xp3_p    PHI2  q2    VDD   VDD sky130_fd_pr__pfet_01v8 w=52 l=0.18 nf=4
+ as=11.31 ad=7.54 ps=79.74 pd=53.16
.ends
