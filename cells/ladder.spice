* ==============================================================================
* ladder.spice : four-unit res_high_po reference ladder segment
* ==============================================================================
.subckt ladder BOT T1 T2 T3 TOP VSS

* units of 500 ohm at tt
* 62 uA of ladder current, slowest tap mode under 0.5 ns with 40 fF taps
xunit1 BOT T1  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xunit2 T1  T2  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xunit3 T2  T3  VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
xunit4 T3  TOP VSS sky130_fd_pr__res_high_po w=2.85 l=3.13
.ends
