track-and-hold block bench: step settling and pedestal at 200 MS/s
* ==============================================================================
* track_hold.sp : track-and-hold step settling and pedestal
* ==============================================================================

* ------------------------------------------------------------------------------
* Comparator row on VH
* ------------------------------------------------------------------------------
* Taps are ideal sources through 500 ohm. The bias cell feeds the tails and load sources.
.subckt th_load VH EQ EQB VDD VSS
iref    VDD ibias 20u
vpd     pd    VSS 0
vrefp   vrefp VSS 1.25
xbias   ibias pd vbn vbp vbc ltop vrefp VDD VSS bias
vtap1  tapsrc1  VSS 0.78125
rtap1  tapsrc1  tap1  500
xpre1  VH tap1  outp1  outn1  vbn vbp vbc EQ EQB VDD VSS preamp
vtap2  tapsrc2  VSS 0.81250
rtap2  tapsrc2  tap2  500
xpre2  VH tap2  outp2  outn2  vbn vbp vbc EQ EQB VDD VSS preamp
vtap3  tapsrc3  VSS 0.84375
rtap3  tapsrc3  tap3  500
xpre3  VH tap3  outp3  outn3  vbn vbp vbc EQ EQB VDD VSS preamp
vtap4  tapsrc4  VSS 0.87500
rtap4  tapsrc4  tap4  500
xpre4  VH tap4  outp4  outn4  vbn vbp vbc EQ EQB VDD VSS preamp
vtap5  tapsrc5  VSS 0.90625
rtap5  tapsrc5  tap5  500
xpre5  VH tap5  outp5  outn5  vbn vbp vbc EQ EQB VDD VSS preamp
vtap6  tapsrc6  VSS 0.93750
rtap6  tapsrc6  tap6  500
xpre6  VH tap6  outp6  outn6  vbn vbp vbc EQ EQB VDD VSS preamp
vtap7  tapsrc7  VSS 0.96875
rtap7  tapsrc7  tap7  500
xpre7  VH tap7  outp7  outn7  vbn vbp vbc EQ EQB VDD VSS preamp
vtap8  tapsrc8  VSS 1.00000
rtap8  tapsrc8  tap8  500
xpre8  VH tap8  outp8  outn8  vbn vbp vbc EQ EQB VDD VSS preamp
vtap9  tapsrc9  VSS 1.03125
rtap9  tapsrc9  tap9  500
xpre9  VH tap9  outp9  outn9  vbn vbp vbc EQ EQB VDD VSS preamp
vtap10 tapsrc10 VSS 1.06250
rtap10 tapsrc10 tap10 500
xpre10 VH tap10 outp10 outn10 vbn vbp vbc EQ EQB VDD VSS preamp
vtap11 tapsrc11 VSS 1.09375
rtap11 tapsrc11 tap11 500
xpre11 VH tap11 outp11 outn11 vbn vbp vbc EQ EQB VDD VSS preamp
vtap12 tapsrc12 VSS 1.12500
rtap12 tapsrc12 tap12 500
xpre12 VH tap12 outp12 outn12 vbn vbp vbc EQ EQB VDD VSS preamp
vtap13 tapsrc13 VSS 1.15625
rtap13 tapsrc13 tap13 500
xpre13 VH tap13 outp13 outn13 vbn vbp vbc EQ EQB VDD VSS preamp
vtap14 tapsrc14 VSS 1.18750
rtap14 tapsrc14 tap14 500
xpre14 VH tap14 outp14 outn14 vbn vbp vbc EQ EQB VDD VSS preamp
vtap15 tapsrc15 VSS 1.21875
rtap15 tapsrc15 tap15 500
xpre15 VH tap15 outp15 outn15 vbn vbp vbc EQ EQB VDD VSS preamp
* VH bus, 200 um
cwire VH VSS 20f
.ends

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vss vss 0 0

* CLK high is track; each phase has its own inverter driver
vclk1 clk1 0 pulse({vdd} 0 0 30p 30p 2.47n 5n)
xdrv1_n phi1 clk1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.305 ad=0.87 ps=11.74 pd=6.58
xdrv1_p phi1 clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=2.61 ad=1.74 ps=20.74 pd=12.58
vclk2 clk2 0 pulse(0 {vdd} 0 30p 30p 2.47n 5n)
xdrv2_n phi1b clk2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.305 ad=0.87 ps=11.74 pd=6.58
xdrv2_p phi1b clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=2.61 ad=1.74 ps=20.74 pd=12.58

* preamplifier outputs equalized for the first 0.6 ns of each track
veqb eqb 0 pulse({vdd} 0 0 30p 30p 0.57n 5n)
veq  eq  0 pulse(0 {vdd} 0 30p 30p 0.57n 5n)

* ------------------------------------------------------------------------------
* Input and device under test
* ------------------------------------------------------------------------------
* Full-scale steps arrive with the PHI1 rise, then the input rests at mid-scale.
vsrc src 0 pwl(0 0.75 20n 0.75 20.03n 1.25 40n 1.25 40.03n 0.75 60n 0.75 60.03n 1.0)
rsrc src vin 1k

xdut  vin vh phi1 phi1b vdd vss track_hold
xload vh eq eqb vdd vss th_load

.options reltol=1e-5 vntol=1e-8 abstol=1e-14 chgtol=1e-17

.control
set num_threads=1
save v(vh) v(phi1) v(phi1b)
tran 2p 80n 0 10p

* samples at the end of track and 1.5 ns into hold
let up_held = -1
let up_settled = -1
let down_held = -1
let down_settled = -1
let mid_track = -1
let mid_held = -1
meas tran up_held      find v(vh) at=24n
meas tran up_settled   find v(vh) at=39n
meas tran down_held    find v(vh) at=44n
meas tran down_settled find v(vh) at=59n
meas tran mid_track    find v(vh) at=77.4n
meas tran mid_held     find v(vh) at=79n

if up_held < 0 or up_settled < 0 or down_held < 0 or down_settled < 0
  echo step_err_lsb measurement failed
else
  let up_err = abs(up_held - up_settled) / 31.25m
  let down_err = abs(down_held - down_settled) / 31.25m
  if up_err > down_err
    let step_err_lsb = up_err
  else
    let step_err_lsb = down_err
  end
  print step_err_lsb
  let pedestal_hi_mv = (up_settled - 1.25) * 1000
  let pedestal_lo_mv = (down_settled - 0.75) * 1000
  print pedestal_hi_mv pedestal_lo_mv
end

if mid_track < 0 or mid_held < 0
  echo pedestal_mv measurement failed
else
  let pedestal_mv = (mid_held - mid_track) * 1000
  print pedestal_mv
end
.endc
.end
