ladder: tap accuracy and settling of the whole reference ladder
* ==============================================================================
* ladder.sp : sixteen units with the switch, sources and 40 fF taps
* ==============================================================================
vdd vdd 0 {vdd}
vrefp_src refp_src 0 {vrefp}
rrefp_src refp_src vrefp_pin 100
vrefn_src refn_src 0 {vrefn}
rrefn_src refn_src vrefn_pin 100
vpd pd 0 0
vibias ibias 0 0
xbias ibias pd vbn vbp vbc ltop vrefp_pin vdd 0 bias

* ladder as at the top level
xunit_bottom vrefn_pin tap1 0 sky130_fd_pr__res_high_po w=5.7 l=1.35
xsegment1 tap1 tap2 tap3 tap4 tap5 0 ladder
xsegment2 tap5 tap6 tap7 tap8 tap9 0 ladder
xsegment3 tap9 tap10 tap11 tap12 tap13 0 ladder
xunit13 tap13 tap14 0 sky130_fd_pr__res_high_po w=5.7 l=3.13
xunit14 tap14 tap15 0 sky130_fd_pr__res_high_po w=5.7 l=3.13
xunit_top tap15 ltop 0 sky130_fd_pr__res_high_po w=11.4 l=1.98
xdecap13 tap13 0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xdecap14 tap14 0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xdecap15 tap15 0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
c1  tap1  0 40f
c2  tap2  0 40f
c3  tap3  0 40f
c4  tap4  0 40f
c5  tap5  0 40f
c6  tap6  0 40f
c7  tap7  0 40f
c8  tap8  0 40f
c9  tap9  0 40f
c10 tap10 0 40f
c11 tap11 0 40f
c12 tap12 0 40f
c13 tap13 0 40f
c14 tap14 0 40f
c15 tap15 0 40f

* charge kick into tap 8 at 1 ns
ikick 0 tap8 pulse(0 1m 1n 1p 1p 10p 1)

.control
set num_threads=1
op
let lsb = (v(refp_src) - v(refn_src)) / 16
let error = vector(15)
let error[0] = abs(v(tap1) - v(refn_src) - 1 * lsb) * 1000
let error[1] = abs(v(tap2) - v(refn_src) - 2 * lsb) * 1000
let error[2] = abs(v(tap3) - v(refn_src) - 3 * lsb) * 1000
let error[3] = abs(v(tap4) - v(refn_src) - 4 * lsb) * 1000
let error[4] = abs(v(tap5) - v(refn_src) - 5 * lsb) * 1000
let error[5] = abs(v(tap6) - v(refn_src) - 6 * lsb) * 1000
let error[6] = abs(v(tap7) - v(refn_src) - 7 * lsb) * 1000
let error[7] = abs(v(tap8) - v(refn_src) - 8 * lsb) * 1000
let error[8] = abs(v(tap9) - v(refn_src) - 9 * lsb) * 1000
let error[9] = abs(v(tap10) - v(refn_src) - 10 * lsb) * 1000
let error[10] = abs(v(tap11) - v(refn_src) - 11 * lsb) * 1000
let error[11] = abs(v(tap12) - v(refn_src) - 12 * lsb) * 1000
let error[12] = abs(v(tap13) - v(refn_src) - 13 * lsb) * 1000
let error[13] = abs(v(tap14) - v(refn_src) - 14 * lsb) * 1000
let error[14] = abs(v(tap15) - v(refn_src) - 15 * lsb) * 1000
let worst = maximum(error)
echo "tap_error_max_mv = $&worst"
tran 1p 4n
let base = v(tap8)[0]
meas tran early find v(tap8) at=2n
meas tran late find v(tap8) at=3n
let slow_ns = 1 / ln((early - base) / (late - base))
echo "slow_mode_ns = $&slow_ns"
.endc
.end
