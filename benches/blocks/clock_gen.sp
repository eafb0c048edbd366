clock_gen block bench
* ==============================================================================
* clock_gen.sp : clock phase timing, overlap and power
* ==============================================================================
.param fs_mhz = 200
.param tper   = {1e-6/fs_mhz}
.csparam period = {tper}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vclock vclock 0 {vdd}
vtg    vtg    0 1.0

* ------------------------------------------------------------------------------
* CLK driver
* ------------------------------------------------------------------------------
* The pulse is inverted by the driver, so CLK starts high (track).
vpulse clk_in 0 pulse(0 {vdd} {tper / 2} 30p 30p {tper / 2 - 30p} {tper})
xdrv_n clk clk_in 0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrv_p clk clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------
xdut clk phi1 phi1b phi2 eq eqb vclock 0 clock_gen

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
save v(vdd) v(clk) v(phi1) v(phi1b) v(phi2f) v(eqb) v(eq) i(vclock)
let tstop = 5 * period
tran 1p $&tstop 0 5p

meas tran supply find v(vdd) at=0.1n
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply

* The third period is measured, from mid-track to mid-track.
let t0 = 2.25 * period

* Phase edges
let t_clk_fall = -1
let t_phi1_fall = -1
let t_phi1_rise = -1
let t_phi1b_rise = -1
let t_phi1b_fall = -1
let t_phi2_rise = -1
let t_phi2_fall = -1
let t_clk_rise = -1
let t_eq_start = -1
let t_eq_end = -1
meas tran t_clk_fall when v(clk)=$&half fall=1 td=$&t0
meas tran t_phi1_fall when v(phi1)=$&half fall=1 td=$&t0
meas tran t_phi1_rise when v(phi1)=$&half rise=1 td=$&t0
meas tran t_phi1b_rise when v(phi1b)=$&half rise=1 td=$&t0
meas tran t_phi1b_fall when v(phi1b)=$&half fall=1 td=$&t0
meas tran t_phi2_rise when v(phi2f)=$&half rise=1 td=$&t0
meas tran t_phi2_fall when v(phi2f)=$&half fall=1 td=$&t0
meas tran t_clk_rise when v(clk)=$&half rise=1 td=$&t0
meas tran t_eq_start when v(eqb)=$&half fall=1 td=$&t0
meas tran t_eq_end when v(eqb)=$&half rise=1 td=$&t_eq_start
let t_hold = -1
let t_eq_on = -1
let t_eq_off = -1
meas tran t_eq_on when v(eq)=$&half rise=1 td=$&t0
meas tran t_eq_off when v(eq)=$&half fall=1 td=$&t_eq_on
meas tran t_hold when v(phi1)=$&half fall=1 td=$&t_eq_end

* PHI2 10-90 edges
let t_r10 = -1
let t_r90 = -1
let t_f90 = -1
let t_f10 = -1
meas tran t_r10 when v(phi2f)=$&low rise=1 td=$&t0
meas tran t_r90 when v(phi2f)=$&high rise=1 td=$&t0
meas tran t_f90 when v(phi2f)=$&high fall=1 td=$&t0
meas tran t_f10 when v(phi2f)=$&low fall=1 td=$&t0

* Power over three whole periods
let t_from = period
let t_to = 4 * period
let i_avg = 1
meas tran i_avg avg i(vclock) from=$&t_from to=$&t_to

if t_clk_fall > 0 and t_phi1_fall > 0
  let phi1_fall_ps = (t_phi1_fall - t_clk_fall) * 1e12
  print phi1_fall_ps
end
if t_phi1_fall > 0 and t_phi2_rise > 0
  let gap_rise_ps = (t_phi2_rise - t_phi1_fall) * 1e12
  print gap_rise_ps
end
if t_phi2_fall > 0 and t_phi1_rise > 0
  let gap_fall_ps = (t_phi1_rise - t_phi2_fall) * 1e12
  print gap_fall_ps
end
if t_phi2_rise > 0 and t_phi2_fall > 0
  let phi2_high_ns = (t_phi2_fall - t_phi2_rise) * 1e9
  print phi2_high_ns
end
if t_r10 > 0 and t_r90 > 0 and t_f90 > 0 and t_f10 > 0
  let phi2_edge_ps = (t_r90 - t_r10) * 1e12
  if t_f10 - t_f90 > t_r90 - t_r10
    let phi2_edge_ps = (t_f10 - t_f90) * 1e12
  end
  print phi2_edge_ps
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
if t_phi1_fall > 0 and t_phi2_rise > 0
  let sample_overlap = 0
  if t_phi2_rise le t_phi1_fall
    let sample_overlap = 1
  end
  print sample_overlap
end
if t_clk_rise > 0 and t_eq_start > 0 and t_eq_end > 0 and t_hold > 0
  let eq_start_ps = (t_eq_start - t_clk_rise) * 1e12
  let eq_ns = (t_eq_end - t_eq_start) * 1e9
  let eq_to_hold_ns = (t_hold - t_eq_end) * 1e9
  print eq_start_ps eq_ns eq_to_hold_ns
end
if t_eq_on > 0 and t_eq_off > 0 and t_eq_start > 0 and t_eq_end > 0
  let eq_skew_ps = abs(t_eq_on - t_eq_start) * 1e12
  if abs(t_eq_off - t_eq_end) * 1e12 > eq_skew_ps
    let eq_skew_ps = abs(t_eq_off - t_eq_end) * 1e12
  end
  print eq_skew_ps
end
if i_avg < 0
  let p_uw = -i_avg * supply * 1e6
  print p_uw
end
.endc
.end
