offset: mid-scale comparator offset of one core by bisection
* ==============================================================================
* offset.sp : input at the flip of the tap 8 comparator, less the tap
* ==============================================================================
.param fs_mhz=200
.param period={1u/fs_mhz}

* One conversion from the CLK fall at one period. Q is read 0.5 ns after the
* next CLK rise, once PHI2 has fallen and the SR latch holds what the encoder
* captures at the following fall, so a decision near the flip that is still
* regenerating at the strobe's end is read as the converter would read it.
.param fall={period}
.param read={fall+period/2+0.5n}
.csparam t_fall={fall}
.csparam t_read={read}
.csparam t_stop={read+50p}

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

* bisection to 0.625 mV
* The search starts over +-20 mV in six steps, which holds the flips of this
* comparator (their mean lies 8 to 13 mV up). A flip beyond that leaves it in
* an edge bin, so the edge is tested, then the band out to +-40 mV is
* searched. Every value tested is, to the bit, one that a seven-step search
* over +-40 mV would test, and the result is the same.
let low = -0.02
let high = 0.02
let steps = 6
let phase = 0
let side = 0
let inner = 0
let low_moved = 0
let high_moved = 0
while steps gt 0
  let middle = (low + high) / 2
  alter vin_step dc = middle
  tran 20p $&t_stop 0 20p
  let decided = 0
  meas tran decided find v(q8) at=$&t_read
  let above = decided gt 0.9
  if above
    let high = middle
    let high_moved = 1
  else
    let low = middle
    let low_moved = 1
  end
  let steps = steps - 1

  * next bracket
  * beyond: the flip lies past the edge just tested on that side
  let beyond = (side * (2 * above - 1)) lt 0
  if steps eq 0
    if phase eq 0
      if low_moved eq 0
        let side = -1
        let inner = high
        let low = -0.04
        let high = 0
        let steps = 1
      end
      if high_moved eq 0
        let side = 1
        let inner = low
        let low = 0
        let high = 0.04
        let steps = 1
      end
      let phase = 1
    else
      if phase eq 1
        if beyond
          let low = -0.04
          let high = -0.02
          if side gt 0
            let low = 0.02
            let high = 0.04
          end
          let steps = 5
        else
          let low = -0.02
          let high = inner
          if side gt 0
            let low = inner
            let high = 0.02
          end
        end
        let phase = 2
      end
    end
  end
end

* decision time of the last step, which sits next to the flip
let half = v(phi2)[0] / 2
meas tran strobe when v(phi2)=$&half rise=1 td=$&t_fall
let fall_p = 1
let fall_n = 1
meas tran fall_p when v(xcore.xlatch3.out_p)=$&half fall=1 td=$&strobe
meas tran fall_n when v(xcore.xlatch3.out_n)=$&half fall=1 td=$&strobe
let settled = fall_p
if fall_n < fall_p
  let settled = fall_n
end
let decision_ns = (settled - t_fall) * 1e9
let read_ns = (t_read - t_fall) * 1e9
echo "decision_ns = $&decision_ns"
echo "read_ns = $&read_ns"

meas tran tap avg v(tap8) from=$&t_fall to=$&t_read
let offset = 1000 * (1.0 + (low + high) / 2 - tap)
echo "offset_mv = $&offset"
.endc
.end
