* ==============================================================================
* ladder.spice : four-unit res_high_po reference ladder segment
* ==============================================================================
.subckt ladder BOT T1 T2 T3 TOP VSS

* units of 250 ohm at tt, 125 uA of ladder current
* 250 rather than 500 ohm halves the tap bounce that the preamplifier gates
* leave at the strobe with 90 fF of decoupling on every tap. Each unit is two
* parallel 500 ohm halves, drawn mirrored about the segment centre so that a
* linear gradient cancels; series halves would add a contact pair each.
xunit1a BOT T1  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xunit1b BOT T1  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xunit2a T1  T2  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xunit2b T1  T2  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xunit3a T2  T3  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xunit3b T2  T3  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xunit4a T3  TOP VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xunit4b T3  TOP VSS sky130_fd_pr__res_high_po w=2.85 l=3.13

* tap decoupling, 90 fF each
* The preamplifier tails follow VH, and each tap sees its tail through the
* input pair's gate capacitance (about 10 fF against 27 fF of tap). The
* decoupling cuts that share of every VH and latch edge by about four.
xdecap_bot BOT VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xdecap1    T1  VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xdecap2    T2  VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xdecap3    T3  VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
.ends
