clock_gen block bench
* ==============================================================================
* clock_gen.sp : clock phase timing, power-down leakage and wake
* ==============================================================================
.param fs_mhz = 200
.param tper   = {1e-6/fs_mhz}
.csparam period = {tper}

* schedule
* Clocked through five periods, stopped with CLK high and power-down asserted,
* CLK taken low halfway, then power-down released and the clock restarted.
.param t_stop = {5.25 * tper}
.param hold_periods = 30
.param t_flip = {t_stop + hold_periods * tper}
.param t_wake = {t_flip + (hold_periods + 0.5) * tper}
.csparam stop_time = {t_stop}
.csparam flip_time = {t_flip}
.csparam wake_time = {t_wake}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vclock vclock 0 {vdd}
vtg    vtg    0 1.0

* ------------------------------------------------------------------------------
* CLK driver
* ------------------------------------------------------------------------------
* The driver inverts, so CLK starts high (track). The gate switches only while
* the pulse sits at the held level, so CLK never glitches.
vpulse clk_raw 0 pulse(0 {vdd} {tper / 2} 30p 30p {tper / 2 - 30p} {tper})
vrun   run     0 pwl(0 1 {t_stop} 1 {t_stop + 1p} 0 {t_wake} 0 {t_wake + 1p} 1)
vlevel level   0 pwl(0 0 {t_flip} 0 {t_flip + 30p} {vdd})
bgate  clk_in  0 v = v(clk_raw) * v(run) + v(level) * (1 - v(run))
xdrv_n clk clk_in 0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrv_p clk clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ------------------------------------------------------------------------------
* VBN bias
* ------------------------------------------------------------------------------
* 20 uA into the bias cell's diode. Power-down opens the source and clamps
* VBN, as the bias cell does.
vpd    pd  0   pwl(0 0 {t_stop} 0 {t_stop + 30p} {vdd} {t_wake} {vdd} {t_wake + 30p} 0)
ibias  0   vbn pwl(0 20u {t_stop} 20u {t_stop + 30p} 0 {t_wake} 0 {t_wake + 30p} 20u)
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=12.8 l=0.5 nf=2 as=3.71 ad=1.86 ps=26.78 pd=13.39
xclamp vbn pd  0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* VBN gate load: fifteen preamplifier tails and the VBP reference
* They give VBN the macro's capacitance, so the ramp's kick on VBN and the
* wake after power-down are those of the macro.
vtails tails 0 0.4
vvbp   vbpr  0 1.0
xtails tails vbn 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 m=15
+ as=5.8 ad=4.64 ps=42.9 pd=34.32
xvbpr  vbpr  vbn 0 0 sky130_fd_pr__nfet_01v8 w=89.6 l=0.5 nf=8
+ as=13.0 ad=13.0 ps=104.8 pd=104.8

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------
xdut clk vbn phi1 phi1b phi2 eq eqb vclock 0 clock_gen

* EQ and EQB buses: fifteen equalizers between outputs near 1.2 V, 200 um of wire each
veqo eqo 0 1.2
xeq1  eqo eqb eqo vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 as=8.7 ad=8.7 ps=60.6 pd=60.6
xeq2  eqo eq  eqo 0   sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 as=4.35 ad=4.35 ps=30.6 pd=30.6
ceqb  eqb 0 20f
ceq   eq  0 20f

* ------------------------------------------------------------------------------
* Track and hold switch loads
* ------------------------------------------------------------------------------
* PHI1: nfet switch and half-size pfet dummy
xsw1_n vtg phi1 vtg 0   sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsw1_p vtg phi1 vtg vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
cw1    phi1 0 10f

* PHI1B: pfet switch and half-size nfet dummy
xsw2_p vtg phi1b vtg vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xsw2_n vtg phi1b vtg 0   sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 as=1.16 ad=1.16 ps=8.58  pd=8.58
cw2    phi1b 0 10f

* ------------------------------------------------------------------------------
* PHI2 bus and latch clock inputs
* ------------------------------------------------------------------------------
* 200 um bus in four sections, 0.1 fF/um
rb1 phi2 b1    5
cb1 b1   0     5f
rb2 b1   b2    5
cb2 b2   0     5f
rb3 b2   b3    5
cb3 b3   0     5f
rb4 b3   phi2f 5
cb4 phi2f 0    5f

* Latch site: preamplifier output impedance, latch and encoder input
.subckt latch_site CLK INP INN VDD VSS
rp    INP inp_l 6k
rn    INN inn_l 6k
xlatch inp_l inn_l CLK q VDD VSS latch
cq    q   VSS 5f
.ends

* Inputs held 10 mV apart around 0.8 V
vinp inp 0 0.805
vinn inn 0 0.795

xl1  b1    inp inn vdd 0 latch_site
xl2  b1    inp inn vdd 0 latch_site
xl3  b1    inp inn vdd 0 latch_site
xl4  b1    inp inn vdd 0 latch_site
xl5  b2    inp inn vdd 0 latch_site
xl6  b2    inp inn vdd 0 latch_site
xl7  b2    inp inn vdd 0 latch_site
xl8  b2    inp inn vdd 0 latch_site
xl9  b3    inp inn vdd 0 latch_site
xl10 b3    inp inn vdd 0 latch_site
xl11 b3    inp inn vdd 0 latch_site
xl12 b3    inp inn vdd 0 latch_site
xl13 phi2f inp inn vdd 0 latch_site
xl14 phi2f inp inn vdd 0 latch_site
xl15 phi2f inp inn vdd 0 latch_site

.control
set num_threads=1
save v(vdd) v(clk) v(vbn) v(phi1) v(phi1b) v(phi2f) v(eqb) v(eq) i(vclock)
let tstop = wake_time + 10.25 * period
tran 1p $&tstop 0 5p

meas tran supply find v(vdd) at=0.1n
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply

* ------------------------------------------------------------------------------
* Phase edges
* ------------------------------------------------------------------------------
* The third period is measured, from mid-track to mid-track.
let t0 = 2.25 * period
let t_clk_fall = -1
let t_clk_rise = -1
let t_phi1_fall = -1
let t_phi1_rise = -1
let t_phi1b_rise = -1
let t_phi1b_fall = -1
let t_phi2_rise = -1
let t_phi2_fall = -1
let t_eq_fall = -1
let t_eq_rise = -1
let t_eqb_rise = -1
let t_eqb_fall = -1
meas tran t_clk_fall when v(clk)=$&half fall=1 td=$&t0
meas tran t_clk_rise when v(clk)=$&half rise=1 td=$&t0
meas tran t_phi1_fall when v(phi1)=$&half fall=1 td=$&t0
meas tran t_phi1_rise when v(phi1)=$&half rise=1 td=$&t0
meas tran t_phi1b_rise when v(phi1b)=$&half rise=1 td=$&t0
meas tran t_phi1b_fall when v(phi1b)=$&half fall=1 td=$&t0
meas tran t_phi2_rise when v(phi2f)=$&half rise=1 td=$&t0
meas tran t_phi2_fall when v(phi2f)=$&half fall=1 td=$&t0
meas tran t_eq_fall when v(eq)=$&half fall=1 td=$&t0
meas tran t_eq_rise when v(eq)=$&half rise=1 td=$&t0
meas tran t_eqb_rise when v(eqb)=$&half rise=1 td=$&t0
meas tran t_eqb_fall when v(eqb)=$&half fall=1 td=$&t0

* far-end PHI2 10-90 edges
let t_r10 = -1
let t_r90 = -1
let t_f90 = -1
let t_f10 = -1
meas tran t_r10 when v(phi2f)=$&low rise=1 td=$&t0
meas tran t_r90 when v(phi2f)=$&high rise=1 td=$&t0
meas tran t_f90 when v(phi2f)=$&high fall=1 td=$&t0
meas tran t_f10 when v(phi2f)=$&low fall=1 td=$&t0

* ------------------------------------------------------------------------------
* Power, leakage and wake
* ------------------------------------------------------------------------------
let t_from = period
let t_to = 4 * period
let i_avg = 1
meas tran i_avg avg i(vclock) from=$&t_from to=$&t_to

* Leakage is averaged over the last 50 ns of each held level.
let high_from = flip_time - 50n
let low_from = wake_time - 50n
let i_high = 1
let i_low = 1
meas tran i_high avg i(vclock) from=$&high_from to=$&flip_time
meas tran i_low avg i(vclock) from=$&low_from to=$&wake_time

* PHI2 in power-down, the first PHI2 after it and the last one of the run
let t_pd_phi2 = -1
let t_wake_phi2 = -1
let t_wake_phi1 = -1
let t_last_phi1 = -1
let t_last_phi2 = -1
meas tran t_pd_phi2 when v(phi2f)=$&half rise=1 td=$&stop_time
meas tran t_wake_phi2 when v(phi2f)=$&half rise=1 td=$&wake_time
if t_wake_phi2 > 0
  meas tran t_wake_phi1 when v(phi1)=$&half fall=last from=$&flip_time to=$&t_wake_phi2
end
let t_last = tstop - period
meas tran t_last_phi1 when v(phi1)=$&half fall=1 td=$&t_last
meas tran t_last_phi2 when v(phi2f)=$&half rise=1 td=$&t_last_phi1

* VBN disturbance over the measured period
let t1 = t0 + period
let vbn_pp = -1
meas tran vbn_pp pp v(vbn) from=$&t0 to=$&t1

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if t_clk_fall > 0 and t_phi1_fall > 0
  let hold_ps = (t_phi1_fall - t_clk_fall) * 1e12
  print hold_ps
end
if t_phi1_fall > 0 and t_eq_fall > 0 and t_eqb_rise > 0
  let eq_release_ps = (t_eq_fall - t_phi1_fall) * 1e12
  let eqb_release_ps = (t_eqb_rise - t_phi1_fall) * 1e12
  print eq_release_ps eqb_release_ps
end
if t_phi1_fall > 0 and t_phi2_rise > 0
  let phi2_delay_ps = (t_phi2_rise - t_phi1_fall) * 1e12
  print phi2_delay_ps
end
if t_phi1_rise > 0 and t_phi2_fall > 0
  let phi2_fall_ps = (t_phi2_fall - t_phi1_rise) * 1e12
  print phi2_fall_ps
end
if t_phi2_fall > 0 and t_eq_rise > 0 and t_eqb_fall > 0
  let eq_start_ps = (t_eq_rise - t_phi2_fall) * 1e12
  let eqb_start_ps = (t_eqb_fall - t_phi2_fall) * 1e12
  print eq_start_ps eqb_start_ps
end
if t_eq_fall > 0 and t_eqb_rise > 0 and t_eq_rise > 0 and t_eqb_fall > 0
  let eq_skew_ps = abs(t_eq_fall - t_eqb_rise) * 1e12
  if abs(t_eq_rise - t_eqb_fall) * 1e12 > eq_skew_ps
    let eq_skew_ps = abs(t_eq_rise - t_eqb_fall) * 1e12
  end
  print eq_skew_ps
end
if t_r10 > 0 and t_r90 > 0 and t_f90 > 0 and t_f10 > 0
  let phi2_rise_time_ps = (t_r90 - t_r10) * 1e12
  let phi2_fall_time_ps = (t_f10 - t_f90) * 1e12
  print phi2_rise_time_ps phi2_fall_time_ps
end
if t_phi1_fall > 0 and t_phi1b_rise > 0 and t_phi1_rise > 0 and t_phi1b_fall > 0
  let phi1b_skew_ps = abs(t_phi1b_rise - t_phi1_fall) * 1e12
  if abs(t_phi1b_fall - t_phi1_rise) > abs(t_phi1b_rise - t_phi1_fall)
    let phi1b_skew_ps = abs(t_phi1b_fall - t_phi1_rise) * 1e12
  end
  print phi1b_skew_ps
end
if t_phi1_fall > 0 and t_phi1_rise > 0
  let track_ns = (t_phi1_fall - t_phi1_rise) * 1e9
  if track_ns < 0
    let track_ns = track_ns + period * 1e9
  end
  print track_ns
end
if i_avg < 0
  let p_uw = -i_avg * supply * 1e6
  print p_uw
end
let i_held_high_na = -i_high * 1e9
let i_held_low_na = -i_low * 1e9
print i_held_high_na i_held_low_na

* 1 when PHI2 rose while VBN was held at VSS
let pd_phi2 = 0
if t_pd_phi2 > 0 and t_pd_phi2 < wake_time
  let pd_phi2 = 1
end
print pd_phi2
if t_wake_phi2 > 0 and t_wake_phi1 > 0
  let wake_phi2_ns = (t_wake_phi2 - wake_time) * 1e9
  let wake_delay_ps = (t_wake_phi2 - t_wake_phi1) * 1e12
  print wake_phi2_ns wake_delay_ps
end
if t_last_phi1 > 0 and t_last_phi2 > 0
  let end_delay_ps = (t_last_phi2 - t_last_phi1) * 1e12
  print end_delay_ps
end
if vbn_pp > 0
  let vbn_pp_mv = vbn_pp * 1e3
  print vbn_pp_mv
end
.endc
.end
