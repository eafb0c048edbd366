* ==============================================================================
* latch.spice : StrongARM latch with SR hold and output driver
* ==============================================================================
.subckt latch INP INN CLK Q VDD VSS

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------
* out_p and out_n are active low: out_p falls when INP wins.

* Clocked tail
* 1 um limits the current, which lengthens the pair's integration at the
* 1.6 V input common mode of ff_hot: 10 mV of latch offset sigma there
* against 14 mV at 1.5 um.
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8
+ w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Input pair
* 2 um2 sets most of the latch offset at a high input common mode. Its kick
* stays on the preamplifier outputs, behind the cascodes.
xinp side_p INP tail VSS sky130_fd_pr__nfet_01v8_lvt
+ w=4 l=0.5 nf=2 as=1.16 ad=0.58 ps=8.58 pd=4.29
xinn side_n INN tail VSS sky130_fd_pr__nfet_01v8_lvt
+ w=4 l=0.5 nf=2 as=1.16 ad=0.58 ps=8.58 pd=4.29

* Cross-coupled pairs
* lvt nfets turn on 0.12 V earlier than nfet_01v8 at ss_cold
xcnp out_p out_n side_p VSS sky130_fd_pr__nfet_01v8_lvt
+ w=1.2 l=0.3 as=0.348 ad=0.348 ps=2.98 pd=2.98
xcnn out_n out_p side_n VSS sky130_fd_pr__nfet_01v8_lvt
+ w=1.2 l=0.3 as=0.348 ad=0.348 ps=2.98 pd=2.98
xcpp out_p out_n VDD VDD sky130_fd_pr__pfet_01v8
+ w=1.2 l=0.3 as=0.348 ad=0.348 ps=2.98 pd=2.98
xcpn out_n out_p VDD VDD sky130_fd_pr__pfet_01v8
+ w=1.2 l=0.3 as=0.348 ad=0.348 ps=2.98 pd=2.98

* Reset pfets
* Every pfet_01v8 of the latch is drawn at L 0.18. At L 0.15 the fifteen
* latches leaked 1.7 uA of the power-down current at ff_hot (pd bench), at
* L 0.18 the whole macro draws under 0.8 uA.
xrop out_p CLK VDD VDD sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xron out_n CLK VDD VDD sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrsp side_p CLK VDD VDD sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrsn side_n CLK VDD VDD sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* ------------------------------------------------------------------------------
* NAND SR latch
* ------------------------------------------------------------------------------
* The StrongARM output drives the bottom nfet of each stack, so its gate sees
* the same channel in both held states. With the feedback input at the bottom
* instead, the load on out_p and out_n depended on the last decision and the
* latch repeated that decision at 4 mV.

* Twice minimum width: with the drawn wiring on the hold nodes, minimum
* devices put Q 2.2 ns after the CLK fall at ss_cold.

* hold_p = not (out_p and hold_n)
xhpa hold_p out_p  VDD    VDD sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhpb hold_p hold_n VDD    VDD sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhnb hold_p hold_n stack_p VSS sky130_fd_pr__nfet_01v8
+ w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhna stack_p out_p VSS    VSS sky130_fd_pr__nfet_01v8
+ w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* hold_n = not (out_n and hold_p)
xhqa hold_n out_n  VDD    VDD sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhqb hold_n hold_p VDD    VDD sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhmb hold_n hold_p stack_n VSS sky130_fd_pr__nfet_01v8
+ w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhma stack_n out_n VSS    VSS sky130_fd_pr__nfet_01v8
+ w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------
xqn Q hold_n VSS VSS sky130_fd_pr__nfet_01v8
+ w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xqp Q hold_n VDD VDD sky130_fd_pr__pfet_01v8
+ w=1.68 l=0.18 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

.ends
