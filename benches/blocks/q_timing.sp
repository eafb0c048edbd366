q_timing: Q change after the sampling edge, for the encoder capture window
* ==============================================================================
* q_timing.sp : decision timing of one slice behind the real clock
* ==============================================================================
.include "$ROOT/cells/slice.spice"
.param period=5n
vdd    vdd    0 {vdd}
vdrive vdrive 0 {vdd}

* clock through an inverter pair
vclk_src clk_src 0 pulse(0 {vdd} {period/2} 30p 30p {period/2-30p} {period})
xclk_n1 clk_mid clk_src 0      0      sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclk_p1 clk_mid clk_src vdrive vdrive sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xclk_n2 clk     clk_mid 0      0      sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclk_p2 clk     clk_mid vdrive vdrive sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* bias
iref ibias_ref 0 20u
xbias_diode ibias_ref ibias_ref vdrive vdrive sky130_fd_pr__pfet_01v8 w=8 l=1
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
xbias_out ibias_pin ibias_ref vdrive vdrive sky130_fd_pr__pfet_01v8 w=8 l=1
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
vpd pd 0 0
vrefp vrefp 0 1.25
xbias ibias_pin pd vbn vbp ltop vrefp vdd 0 bias

* input alternating about the tap, 30 mV then half an LSB, through 1 kohm
vtap tap 0 1.0
vin_src vin_src 0 pwl(0 1.03 7.5n 1.03 7.55n 0.97 12.5n 0.97 12.55n 1.03 17.5n 1.03 17.55n 0.97
+ 22.5n 0.97 22.55n 1.016 27.5n 1.016 27.55n 0.984 32.5n 0.984 32.55n 1.016)
rvin vin_src vin 1k
xtrack vin vh phi1 phi1b vdd 0 track_hold
xclock clk phi1 phi1b phi2 vdd 0 clock_gen
xslice vh tap phi2 q vbn vbp vdd 0 slice
cq q 0 5f

* the other fourteen slices on VH and PHI2
xload1  vh tap phi2 q1  vbn vbp vdd 0 slice
xload2  vh tap phi2 q2  vbn vbp vdd 0 slice
xload3  vh tap phi2 q3  vbn vbp vdd 0 slice
xload4  vh tap phi2 q4  vbn vbp vdd 0 slice
xload5  vh tap phi2 q5  vbn vbp vdd 0 slice
xload6  vh tap phi2 q6  vbn vbp vdd 0 slice
xload7  vh tap phi2 q7  vbn vbp vdd 0 slice
xload8  vh tap phi2 q8  vbn vbp vdd 0 slice
xload9  vh tap phi2 q9  vbn vbp vdd 0 slice
xload10 vh tap phi2 q10 vbn vbp vdd 0 slice
xload11 vh tap phi2 q11 vbn vbp vdd 0 slice
xload12 vh tap phi2 q12 vbn vbp vdd 0 slice
xload13 vh tap phi2 q13 vbn vbp vdd 0 slice
xload14 vh tap phi2 q14 vbn vbp vdd 0 slice

.control
set num_threads=1
save clk q vdd
tran 10p 38n 0 10p
let half = v(vdd)[0] / 2
meas tran f1 when v(q)=$&half fall=1 td=10n
meas tran f2 when v(q)=$&half rise=1 td=15n
meas tran f3 when v(q)=$&half fall=1 td=20n
meas tran s1 when v(q)=$&half rise=1 td=25n
meas tran s2 when v(q)=$&half fall=1 td=30n
let fast_ns = (f1 - 10n) * 1e9
if (f2 - 15n) * 1e9 < fast_ns
  let fast_ns = (f2 - 15n) * 1e9
end
if (f3 - 20n) * 1e9 < fast_ns
  let fast_ns = (f3 - 20n) * 1e9
end
let slow_ns = (s1 - 25n) * 1e9
if (s2 - 30n) * 1e9 > slow_ns
  let slow_ns = (s2 - 30n) * 1e9
end
echo "q_delay_min_ns = $&fast_ns"
echo "q_delay_half_lsb_ns = $&slow_ns"
.endc
.end
