* ==============================================================================
* clock_gen.spice : non-overlapping track and latch clock phases
* ==============================================================================
.subckt clock_gen CLK PHI1 PHI1B PHI2 EQ EQB VDD VSS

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
* latches decided about 2 ns earlier and hold full-rail, so the late PHI2
* fall costs nothing and gives the track-and-hold 0.4 ns more.
* pfet 6 um puts PHI1 fall 95 ps after CLK at tt, level with PHI1B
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
* Latch phase
* ------------------------------------------------------------------------------
* PHI1 low delay
* puts the PHI2 rise 250 ps after the PHI1 fall at tt, 196 ps at ff_hot
xk1_n    e2    PHI1  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xk1_p    e2    PHI1  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
+ as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* latch gate
* e2 pfet minimum, x2 is already high when it switches
xnand2_pa x2    e2    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnand2_pb x2    clkb  VDD   VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18
+ as=0.435 ad=0.435 ps=3.58 pd=3.58
xnand2_na x2    e2    m2    VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ as=0.435 ad=0.435 ps=3.58 pd=3.58
xnand2_nb m2    clkb  VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ as=0.435 ad=0.435 ps=3.58 pd=3.58

* PHI2 predrivers
* fanout about 4 per stage
xp1_n    q1    x2    VSS   VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15
+ as=0.348 ad=0.348 ps=2.98 pd=2.98
xp1_p    q1    x2    VDD   VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
xp2_n    q2    q1    VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
xp2_p    q2    q1    VDD   VDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2
+ as=3.48 ad=1.74 ps=25.16 pd=12.58

* PHI2 driver
* far-end PHI2 edges 52 ps at tt, 64 ps at ss_cold
xp3_n    PHI2  q2    VSS   VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2
+ as=4.06 ad=2.03 ps=29.16 pd=14.58
xp3_p    PHI2  q2    VDD   VDD sky130_fd_pr__pfet_01v8 w=52 l=0.18 nf=4
+ as=11.31 ad=7.54 ps=79.74 pd=53.16

* ------------------------------------------------------------------------------
* Preamplifier equalize pulse
* ------------------------------------------------------------------------------
* EQB is low from the PHI2 fall until clkb has come through four slow
* inverters, which sets the pulse width. The pulse ends 0.5 ns (ss_cold) to
* 1.4 ns (ff_hot) before the hold, so an output that VH drove to the old side
* early in the track phase is balanced again once VH is near its new value.

* delay line
xeqd1_n  eqd1  clkb  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xeqd1_p  eqd1  clkb  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7
+ as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xeqd2_n  eqd2  eqd1  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xeqd2_p  eqd2  eqd1  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7
+ as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xeqd3_n  eqd3  eqd2  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xeqd3_p  eqd3  eqd2  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7
+ as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xeqd4_n  eqd4  eqd3  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xeqd4_p  eqd4  eqd3  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.7
+ as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* pulse gate
* Low while CLK is high, the delayed clkb still high and PHI2 low. Waiting for
* PHI2 keeps the outputs from being shorted under a latch that still holds
* its decision, which pulled every tap by 10 mV at ff_hot.
xeqi_n   phi2b PHI2  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xeqi_p   phi2b PHI2  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
+ as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xeqg_pa  eqn   CLK   VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xeqg_pb  eqn   eqd4  VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xeqg_pc  eqn   phi2b VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xeqg_na  eqn   CLK   eqm   VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ as=0.435 ad=0.435 ps=3.58 pd=3.58
xeqg_nb  eqm   eqd4  eql   VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ as=0.435 ad=0.435 ps=3.58 pd=3.58
xeqg_nc  eql   phi2b VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ as=0.435 ad=0.435 ps=3.58 pd=3.58

* EQ and EQB drivers
* Each drives 15 equalizer gates and 20 fF of bus. The two edges land within
* 70 ps of each other (ss_cold), so the gate feedthrough of the nfet and pfet halves of
* every equalizer cancels on the preamplifier outputs.
xeqb1_n  eqp   eqn   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xeqb1_p  eqp   eqn   VDD   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
xeqb2_n  EQB   eqp   VSS   VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ as=0.87 ad=0.87 ps=6.58 pd=6.58
xeqb2_p  EQB   eqp   VDD   VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18
+ as=1.74 ad=1.74 ps=12.58 pd=12.58
xeq1_n   eqq   eqn   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ as=0.145 ad=0.145 ps=1.58 pd=1.58
xeq1_p   eqq   eqn   VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xeq2_n   eqr   eqq   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xeq2_p   eqr   eqq   VDD   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
xeq3_n   EQ    eqr   VSS   VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ as=0.87 ad=0.87 ps=6.58 pd=6.58
xeq3_p   EQ    eqr   VDD   VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18
+ as=1.74 ad=1.74 ps=12.58 pd=12.58
.ends
