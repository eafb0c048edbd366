latch block bench
* ==============================================================================
* latch.sp : StrongARM latch decisions, kickback and power
* ==============================================================================

* The input common mode follows the preamplifier's output common mode over
* the supply (0.906 V at 1.62 V, 1.256 V at 1.8 V, 1.61 V at 1.98 V in the
* slice_op bench), so ss_cold sees the low end of the range.
.param vcm = {0.906 + (vdd - 1.62) * 1.96}
.param rsrc = 6k
.param csrc = 10f

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vdrive vdrive 0 {vdd}

* ------------------------------------------------------------------------------
* PHI2 driver
* ------------------------------------------------------------------------------
* Nine 200 MHz periods, then CLK held high and low for 100 ns each to show
* any static current.
vclock clk_in 0 pwl(
+ 0       {vdd}
+ 2.45n   {vdd}  2.48n   0  4.95n   0  4.98n   {vdd}
+ 7.45n   {vdd}  7.48n   0  9.95n   0  9.98n   {vdd}
+ 12.45n  {vdd}  12.48n  0  14.95n  0  14.98n  {vdd}
+ 17.45n  {vdd}  17.48n  0  19.95n  0  19.98n  {vdd}
+ 22.45n  {vdd}  22.48n  0  24.95n  0  24.98n  {vdd}
+ 27.45n  {vdd}  27.48n  0  29.95n  0  29.98n  {vdd}
+ 32.45n  {vdd}  32.48n  0  34.95n  0  34.98n  {vdd}
+ 37.45n  {vdd}  37.48n  0  39.95n  0  39.98n  {vdd}
+ 42.45n  {vdd}  42.48n  0  44.95n  0  44.98n  {vdd}
+ 47.45n  {vdd}  47.48n  0  147.45n 0  147.48n {vdd})
xdriver_n clk_out clk_in 0      0      sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdriver_p clk_out clk_in vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Zero-volt source senses the CLK pin charge
vclk clk_out clk 0

* ------------------------------------------------------------------------------
* Preamplifier outputs
* ------------------------------------------------------------------------------
* Differential input per conversion in mV: -10 to set Q low, then
* +4 -4 +4 -4 +1 -1 +1 -1, and +4 ahead of the long holds. Each step lands
* 0.5 ns into the reset phase, 2 ns ahead of its decision.
vsp src_p 0 pwl(
+ 0      {vcm - 0.0050}  5.50n  {vcm - 0.0050}
+ 5.53n  {vcm + 0.0020}  10.50n {vcm + 0.0020}
+ 10.53n {vcm - 0.0020}  15.50n {vcm - 0.0020}
+ 15.53n {vcm + 0.0020}  20.50n {vcm + 0.0020}
+ 20.53n {vcm - 0.0020}  25.50n {vcm - 0.0020}
+ 25.53n {vcm + 0.0005}  30.50n {vcm + 0.0005}
+ 30.53n {vcm - 0.0005}  35.50n {vcm - 0.0005}
+ 35.53n {vcm + 0.0005}  40.50n {vcm + 0.0005}
+ 40.53n {vcm - 0.0005}  45.50n {vcm - 0.0005}
+ 45.53n {vcm + 0.0020})
vsn src_n 0 pwl(
+ 0      {vcm + 0.0050}  5.50n  {vcm + 0.0050}
+ 5.53n  {vcm - 0.0020}  10.50n {vcm - 0.0020}
+ 10.53n {vcm + 0.0020}  15.50n {vcm + 0.0020}
+ 15.53n {vcm - 0.0020}  20.50n {vcm - 0.0020}
+ 20.53n {vcm + 0.0020}  25.50n {vcm + 0.0020}
+ 25.53n {vcm - 0.0005}  30.50n {vcm - 0.0005}
+ 30.53n {vcm + 0.0005}  35.50n {vcm + 0.0005}
+ 35.53n {vcm - 0.0005}  40.50n {vcm - 0.0005}
+ 40.53n {vcm + 0.0005}  45.50n {vcm + 0.0005}
+ 45.53n {vcm - 0.0020})
rsp src_p inp {rsrc}
rsn src_n inn {rsrc}
csp inp 0 {csrc}
csn inn 0 {csrc}

* ------------------------------------------------------------------------------
* Latch and encoder load
* ------------------------------------------------------------------------------
xdut inp inn clk q vdd 0 latch
cq   q   0   5f

.control
set num_threads=1
save v(vdd) v(clk) v(q) v(inp) v(inn) v(src_p) v(src_n) i(vdd) i(vclk)
tran 2p 247.5n 0 5p

meas tran supply find v(vdd) at=0.1n
let half = supply / 2
let kick_p = abs(v(inp) - v(src_p))
let kick_n = abs(v(inn) - v(src_n))

* Decisions
let worst_4mv = 0
let worst_1mv = 0
let good = 1
let kick = 0
let kick_eval = 0
let k = 1
while k < 9
  let t_rise = 2.5e-9 + 5e-9 * k
  let t_look = t_rise - 0.4e-9
  let t_sample = t_rise + 4.8e-9
  let t_from = t_rise - 1e-9
  let t_to = t_rise + 2.9e-9
  let t_end = t_rise + 2.45e-9
  let t_open = t_rise - 0.1e-9

  let t_clk = -1
  meas tran t_clk when v(clk)=$&half rise=1 td=$&t_look

  * Q must cross toward the expected side before CLK falls
  let expect_high = k - 2 * floor(k / 2)
  let q_before = -1
  let q_after = -1
  meas tran q_before find v(q) at=$&t_look
  meas tran q_after find v(q) at=$&t_end
  let crossed = 0
  if expect_high > 0.5
    if q_before < half
      if q_after > half
        let crossed = 1
      end
    end
  else
    if q_before > half
      if q_after < half
        let crossed = 1
      end
    end
  end
  let delay = 99e-9
  if crossed < 0.5
    let good = 0
  end
  if crossed > 0.5
    let t_q = -1
    meas tran t_q when v(q)=$&half cross=1 td=$&t_clk
    if t_q > t_clk
      let delay = t_q - t_clk
    end
  end
  if k < 5
    if delay > worst_4mv
      let worst_4mv = delay
    end
  else
    if delay > worst_1mv
      let worst_1mv = delay
    end
  end

  let q_sample = -1
  meas tran q_sample find v(q) at=$&t_sample
  if expect_high > 0.5
    if q_sample < 0.9 * supply
      let good = 0
    end
  else
    if q_sample > 0.1 * supply
      let good = 0
    end
  end

  let peak_p = 1
  let peak_n = 1
  meas tran peak_p max kick_p from=$&t_from to=$&t_to
  meas tran peak_n max kick_n from=$&t_from to=$&t_to
  if peak_p > kick
    let kick = peak_p
  end
  if peak_n > kick
    let kick = peak_n
  end

  * Evaluation phase alone, while the track-and-hold is in hold
  let peak_p = 1
  let peak_n = 1
  meas tran peak_p max kick_p from=$&t_open to=$&t_end
  meas tran peak_n max kick_n from=$&t_open to=$&t_end
  if peak_p > kick_eval
    let kick_eval = peak_p
  end
  if peak_n > kick_eval
    let kick_eval = peak_n
  end
  let k = k + 1
end

* CLK pin charge over one rising edge
let q_clk = 0
meas tran q_clk integ i(vclk) from=12.2n to=13.4n

* Supply power over eight whole periods
let i_avg = 0
meas tran i_avg avg i(vdd) from=5n to=45n

* Supply current late in the long CLK high and CLK low holds
let i_high = 1
let i_low = 1
meas tran i_high avg i(vdd) from=142n to=147n
meas tran i_low avg i(vdd) from=242n to=247n

let decide_ns_4mv = worst_4mv * 1e9
let decide_ns_1mv = worst_1mv * 1e9
let q_ok = good
let kick_mv = kick * 1e3
let kick_eval_mv = kick_eval * 1e3
let p_uw = -i_avg * supply * 1e6
let c_clk_ff = q_clk / supply * 1e15
let i_static_na = abs(i_low) * 1e9
if abs(i_high) > abs(i_low)
  let i_static_na = abs(i_high) * 1e9
end
print decide_ns_4mv decide_ns_1mv q_ok kick_mv kick_eval_mv p_uw c_clk_ff i_static_na
.endc
.end
