offset: mid-scale comparator offset of one core by bisection
* ==============================================================================
* offset.sp : input at the flip of the tap 8 comparator, less the tap
* ==============================================================================
.param fs_mhz=200
.param period={1u/fs_mhz}

* supplies and references
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vrefp_src refp_src 0 {vrefp}
rrefp_src refp_src vrefp_pin 100
vrefn_src refn_src 0 {vrefn}
rrefn_src refn_src vrefn_pin 100

* IBIAS from a pfet mirror on the bench supply
iref ibias_ref 0 20u
xbias_diode ibias_ref ibias_ref vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=1
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
xbias_out ibias_pin ibias_ref vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=1
+ as=2.32 ad=2.32 ps=16.58 pd=16.58

* clock through an inverter pair
vclk_src clk_src 0 pulse(0 {vdd} {period/2} 30p 30p {period/2-30p} {period})
xclk_n1 clk_mid clk_src 0      0      sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclk_p1 clk_mid clk_src vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xclk_n2 clk     clk_mid 0      0      sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclk_p2 clk     clk_mid vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* input: the nominal tap 8 plus the searched offset, through 1 kohm
vin_base vin_base 0 1.0
vin_step vin_src vin_base 0
rvin_src vin_src vin_pin 1k

* front end and bias
xtrack vin_pin vh phi1 phi1b vdd 0 track_hold
xclock clk vbn phi1 phi1b phi2 eq eqb vdd 0 clock_gen
vpd pd 0 0
xbias ibias_pin pd vbn vbp vbc ltop vrefp_pin vdd 0 bias

* ladder, with the core at taps 5 to 8
xunit_bottom vrefn_pin tap1 0 sky130_fd_pr__res_high_po w=5.7 l=1.35
xsegment1 tap1 tap2 tap3 tap4 tap5 0 ladder
xcore vh tap5 tap6 tap7 tap8 tap9 phi2 eq eqb q5 q6 q7 q8 vbn vbp vbc vdd 0 core
xsegment3 tap9 tap10 tap11 tap12 tap13 0 ladder
xunit13 tap13 tap14 0 sky130_fd_pr__res_high_po w=5.7 l=3.13
xunit14 tap14 tap15 0 sky130_fd_pr__res_high_po w=5.7 l=3.13
xunit_top tap15 ltop 0 sky130_fd_pr__res_high_po w=11.4 l=1.98
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f

* hold node starts at the tap, so one track phase settles it to a few uV
.ic v(vh)=1.0

.control
set num_threads=1
save q8 tap8 phi2 xcore.xlatch3.out_p xcore.xlatch3.out_n

* bisection over +-40 mV to 0.6 mV, one conversion at the 5 ns CLK fall each
* Q is read 50 ps before the capture edge, because the drawn core at ss_cold
* sets Q about 2.4 ns after the CLK fall.
let low = -0.04
let high = 0.04
let middle = 0
repeat 7
  let middle = (low + high) / 2
  alter vin_step dc = middle
  tran 20p 7.5n 0 20p
  let decided = 0
  meas tran decided find v(q8) at=7.45n
  if decided > 0.9
    let high = middle
  else
    let low = middle
  end
end

* decision time of the last step, which sits nearest the flip
let half = v(phi2)[0] / 2
meas tran strobe when v(phi2)=$&half rise=1 td=5n
let fall_p = 1
let fall_n = 1
meas tran fall_p when v(xcore.xlatch3.out_p)=$&half fall=1 td=$&strobe
meas tran fall_n when v(xcore.xlatch3.out_n)=$&half fall=1 td=$&strobe
let settled = fall_p
if fall_n < fall_p
  let settled = fall_n
end
let decision_ns = (settled - 5n) * 1e9
let read_ns = 7.45 - 5
echo "decision_ns = $&decision_ns"
echo "read_ns = $&read_ns"

meas tran tap avg v(tap8) from=5n to=7.45n
let offset = 1000 * (1.0 + (low + high) / 2 - tap)
echo "offset_mv = $&offset"
.endc
.end
