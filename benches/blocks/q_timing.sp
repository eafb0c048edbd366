q_timing: decision timing and memory of one slice behind the real front end
* ==============================================================================
* q_timing.sp : gain at the strobe, Q timing, decisions that follow
* ==============================================================================
.include "$ROOT/cells/slice.spice"
.param period=5n
.param lsb=31.25m
.param quarter={lsb/4}
.param tap_v=1.0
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
xbias ibias_pin pd vbn vbp vbc ltop vrefp vdd 0 bias

* taps
* The observed comparator is slice 2 of a drawn core, at the middle of its
* segment, which hangs from the rest of the ladder (750 ohm either end), so
* its tap sits at tap_v at every corner. The eleven load slices share a stiff
* tap, so their kick stays off the segment.
vbot bot_src 0 {tap_v-5*lsb}
rbot bot_src tap_bot 750
vtop top_src 0 {tap_v+5*lsb}
rtop top_src tap_top 750
vtap_load tap_load 0 {tap_v}

* input
* Conversion m samples at the CLK fall at m periods and tracks from half a
* period earlier. Full-scale inputs of either sign alternate with inputs a
* quarter LSB either side of the tap: +F -q +q -F +q -q +F +q -F -q +F -F +q.
.param hi={tap_v+0.25} lo={tap_v-0.25} up={tap_v+quarter} dn={tap_v-quarter}
vin_src vin_src 0 pwl(0 {hi}
+ 7.5n  {hi} 7.55n  {dn}  12.5n {dn} 12.55n {up}  17.5n {up} 17.55n {lo}
+ 22.5n {lo} 22.55n {up}  27.5n {up} 27.55n {dn}  32.5n {dn} 32.55n {hi}
+ 37.5n {hi} 37.55n {up}  42.5n {up} 42.55n {lo}  47.5n {lo} 47.55n {dn}
+ 52.5n {dn} 52.55n {hi}  57.5n {hi} 57.55n {lo}  62.5n {lo} 62.55n {up})
rvin vin_src vin 1k
xtrack vin vh phi1 phi1b vdd 0 track_hold
xclock clk vbn phi1 phi1b phi2 eq eqb vdd 0 clock_gen
xcore vh tap_bot tap1 tap tap3 tap_top phi2 eq eqb q_bot q1 q q3 vbn vbp vbc vdd 0 core
cq q 0 5f
cq_bot q_bot 0 5f
cq1 q1 0 5f
cq3 q3 0 5f

* the other eleven slices on VH and PHI2
xload1  vh tap_load phi2 eq eqb ql1  vbn vbp vbc vdd 0 slice
xload2  vh tap_load phi2 eq eqb ql2  vbn vbp vbc vdd 0 slice
xload3  vh tap_load phi2 eq eqb ql3  vbn vbp vbc vdd 0 slice
xload4  vh tap_load phi2 eq eqb ql4  vbn vbp vbc vdd 0 slice
xload5  vh tap_load phi2 eq eqb ql5  vbn vbp vbc vdd 0 slice
xload6  vh tap_load phi2 eq eqb ql6  vbn vbp vbc vdd 0 slice
xload7  vh tap_load phi2 eq eqb ql7  vbn vbp vbc vdd 0 slice
xload8  vh tap_load phi2 eq eqb ql8  vbn vbp vbc vdd 0 slice
xload9  vh tap_load phi2 eq eqb ql9  vbn vbp vbc vdd 0 slice
xload10 vh tap_load phi2 eq eqb ql10 vbn vbp vbc vdd 0 slice
xload11 vh tap_load phi2 eq eqb ql11 vbn vbp vbc vdd 0 slice

.control
set num_threads=1
save clk phi1 phi2 eq q vdd vh tap xcore.outp2 xcore.outn2
tran 10p 71n 0 20p

* expected decision and input size of conversions 1 to 13 (1 = full scale)
compose expect values 1 0 1 0 1 0 1 1 0 0 1 0 1
compose full   values 1 0 0 1 0 0 1 0 1 0 1 1 0
let half = v(vdd)[0] / 2
let diff = v(xcore.outp2) - v(xcore.outn2)
let common = (v(xcore.outp2) + v(xcore.outn2)) / 2
let errors = 0
let quarter_delay = 0
let full_delay = 0
let min_delay = 99
let setup = 99
let quarter_phi1 = 99
let timed_quarter = 0
let timed_full = 0
let count_all = 0
let sum_x = 0
let sum_y = 0
let sum_xy = 0
let sum_xx = 0
let count_after = 0
let after_x = 0
let after_y = 0
let after_xy = 0
let after_xx = 0
let vh_step = 0
let strobe_delay = 0
let release_lead = -99
let tap_step = 0
let cm_step = 0
let last_wrong = 0
let m = 1
while m le 13
  let fall = m * 5n
  let capture = fall + 5n
  meas tran hold when v(phi1)=$&half fall=1 td=$&fall
  meas tran release when v(eq)=$&half fall=1 td=$&fall
  meas tran strobe when v(phi2)=$&half rise=1 td=$&fall
  meas tran track when v(phi1)=$&half rise=1 td=$&fall
  meas tran level find v(q) at=$&capture
  let decided = level gt half
  let wrong = decided ne expect[m - 1]
  let errors = errors + wrong

  * phases, VH step from the hold to the strobe, gain on the held input
  * The held sample is read 300 ps after PHI1 falls, once the bootstrapped
  * switch is off and its pedestal has settled.
  let settled = hold + 300p
  meas tran vh_hold find v(vh) at=$&settled
  meas tran tap_hold find v(tap) at=$&settled
  meas tran vh_strobe find v(vh) at=$&strobe
  meas tran out_strobe find diff at=$&strobe
  let step = abs(vh_strobe - vh_hold) * 1000
  if step gt vh_step
    let vh_step = step
  end
  let lag = (strobe - hold) * 1e9
  if lag gt strobe_delay
    let strobe_delay = lag
  end
  let lead = (hold - release) * 1e9
  if lead gt release_lead
    let release_lead = lead
  end
  let held_in = vh_hold - tap_hold
  if full[m - 1] eq 0
    let count_all = count_all + 1
    let sum_x = sum_x + held_in
    let sum_y = sum_y + out_strobe
    let sum_xy = sum_xy + held_in * out_strobe
    let sum_xx = sum_xx + held_in * held_in
    if m gt 1
      if full[m - 2] eq 1
        if expect[m - 1] ne expect[m - 2]
          let count_after = count_after + 1
          let after_x = after_x + held_in
          let after_y = after_y + out_strobe
          let after_xy = after_xy + held_in * out_strobe
          let after_xx = after_xx + held_in * held_in
        end
      end
    end
  end

  * tap and output common mode across the strobe
  let before = strobe - 50p
  let after = strobe + 300p
  meas tran cm_before find common at=$&before
  meas tran cm_after find common at=$&after
  meas tran tap_before find v(tap) at=$&before
  meas tran tap_low min v(tap) from=$&strobe to=$&after
  meas tran tap_high max v(tap) from=$&strobe to=$&after
  let moved = abs(cm_after - cm_before) * 1000
  let kicked = abs(tap_high - tap_before) * 1000
  if abs(tap_low - tap_before) * 1000 gt kicked
    let kicked = abs(tap_low - tap_before) * 1000
  end
  if moved gt cm_step
    let cm_step = moved
  end
  if kicked gt tap_step
    let tap_step = kicked
  end

  * timing, where Q changes to the right decision from a right one
  if m gt 1
    if expect[m - 1] ne expect[m - 2]
      if wrong + last_wrong eq 0
        let change = 0
        meas tran change when v(q)=$&half cross=1 td=$&fall
        if change lt fall
          echo "q_timing: no Q change after the fall of conversion $&m"
          let errors = errors + 1
        end
        let delay = (change - fall) * 1e9
        let margin = (capture - change) * 1e9
        let ahead = (track - change) * 1e9
        if delay lt min_delay
          let min_delay = delay
        end
        if margin lt setup
          let setup = margin
        end
        if full[m - 1] eq 1
          let timed_full = timed_full + 1
          if delay gt full_delay
            let full_delay = delay
          end
        else
          let timed_quarter = timed_quarter + 1
          if delay gt quarter_delay
            let quarter_delay = delay
          end
          if ahead lt quarter_phi1
            let quarter_phi1 = ahead
          end
        end
      end
    end
  end
  let last_wrong = wrong
  let m = m + 1
end

* gain at the strobe
* The slope of the output at the strobe against the held input, fitted over
* the quarter-LSB conversions of both signs, so the comparator's own offset
* does not enter it. The intercept gives that offset at the input.
let gain_quarter = (count_all * sum_xy - sum_x * sum_y) / (count_all * sum_xx - sum_x * sum_x)
let offset_strobe = 1000 * (sum_x / count_all - sum_y / count_all / gain_quarter)
let gain_after_full = (count_after * after_xy - after_x * after_y) / (count_after * after_xx - after_x * after_x)

* Q is captured on the CLK fall that starts the next conversion, so the hold
* margin is the earliest Q change after a fall. 99 stands for a margin that
* no correct decision measured.
let coupling = 100 * tap_step / cm_step
echo "memory_errors = $&errors"
echo "timed_quarter_lsb = $&timed_quarter"
echo "timed_full_scale = $&timed_full"
echo "gain_strobe_after_full = $&gain_after_full"
echo "gain_strobe_quarter_lsb = $&gain_quarter"
echo "offset_at_strobe_mv = $&offset_strobe"
echo "strobe_after_hold_ns = $&strobe_delay"
echo "eq_release_before_hold_ns = $&release_lead"
echo "vh_step_hold_to_strobe_mv = $&vh_step"
echo "cm_step_strobe_mv = $&cm_step"
echo "tap_step_strobe_mv = $&tap_step"
echo "tap_coupling_pct = $&coupling"
echo "q_delay_quarter_lsb_ns = $&quarter_delay"
echo "q_delay_full_scale_ns = $&full_delay"
echo "phi1_margin_quarter_lsb_ns = $&quarter_phi1"
echo "setup_margin_ns = $&setup"
echo "hold_margin_ns = $&min_delay"
.endc
.end
