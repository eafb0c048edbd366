track-and-hold block bench: on-resistance, bandwidth and hold capacitance
* ==============================================================================
* track_hold_ac.sp : track-and-hold on-resistance, bandwidth, hold capacitance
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
* Supplies
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vss vss 0 0

* ------------------------------------------------------------------------------
* On-resistance: 10 mV across the switch in every track window
* ------------------------------------------------------------------------------
* The bootstrap capacitor is charged in hold, so the switch runs from a 200 MS/s
* clock. The VH side ramps through the input range over 20 periods and the ramp
* source charges the hold capacitance, so vdelta carries the switch current alone.
vclk_ron1 clk_ron1 0 pulse({vdd} 0 0 30p 30p 2.47n 5n)
xdrv_ron1_n phi1_drv clk_ron1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.305 ad=0.87 ps=11.74 pd=6.58
xdrv_ron1_p phi1_drv clk_ron1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=2.61 ad=1.74 ps=20.74 pd=12.58
vclk_ron2 clk_ron2 0 pulse(0 {vdd} 0 30p 30p 2.47n 5n)
xdrv_ron2_n phi1b_drv clk_ron2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.305 ad=0.87 ps=11.74 pd=6.58
xdrv_ron2_p phi1b_drv clk_ron2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=2.61 ad=1.74 ps=20.74 pd=12.58

* phase current sense for the gate load
vsense1 phi1_drv  phi1_ron  0
vsense2 phi1b_drv phi1b_ron 0

vramp ron_vh 0 pwl(0 0.745 5n 0.745 105n 1.255)
vdelta ron_vin ron_vh -10m
xron ron_vin ron_vh phi1_ron phi1b_ron vdd vss track_hold

* last 1.2 ns of each track window
vwindow window 0 pulse(0 1 1.25n 10p 10p 1.2n 5n)

* ------------------------------------------------------------------------------
* Bandwidth: 10 mV sine at 96.875 MHz from the 1 kohm source
* ------------------------------------------------------------------------------
* One hold period charges the bootstrap capacitor, then the switch tracks. EQB
* stays high here because the equalizer only acts in the first 0.6 ns of a track.
vclk_trk1 clk_trk1 0 pwl(0 {vdd} 2.5n {vdd} 2.53n 0)
xdrv_trk1_n phi1_trk clk_trk1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.305 ad=0.87 ps=11.74 pd=6.58
xdrv_trk1_p phi1_trk clk_trk1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=2.61 ad=1.74 ps=20.74 pd=12.58
vclk_trk2 clk_trk2 0 pwl(0 0 2.5n 0 2.53n {vdd})
xdrv_trk2_n phi1b_trk clk_trk2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.305 ad=0.87 ps=11.74 pd=6.58
xdrv_trk2_p phi1b_trk clk_trk2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=2.61 ad=1.74 ps=20.74 pd=12.58

vsrc_low src_low 0 sin(0.75 10m 96.875meg)
rsrc_low src_low vin_low 1k
xdut_low vin_low vh_low phi1_trk phi1b_trk vdd vss track_hold
xload_low vh_low vss vdd vdd vss th_load

vsrc_mid src_mid 0 sin(1.0 10m 96.875meg)
rsrc_mid src_mid vin_mid 1k
xdut_mid vin_mid vh_mid phi1_trk phi1b_trk vdd vss track_hold
xload_mid vh_mid vss vdd vdd vss th_load

vsrc_high src_high 0 sin(1.25 10m 96.875meg)
rsrc_high src_high vin_high 1k
xdut_high vin_high vh_high phi1_trk phi1b_trk vdd vss track_hold
xload_high vh_high vss vdd vdd vss th_load

* ------------------------------------------------------------------------------
* Hold capacitance: open switch, current into VH
* ------------------------------------------------------------------------------
vclk_off1 clk_off1 0 {vdd}
xdrv_off1_n phi1_off clk_off1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.305 ad=0.87 ps=11.74 pd=6.58
xdrv_off1_p phi1_off clk_off1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=2.61 ad=1.74 ps=20.74 pd=12.58
vclk_off2 clk_off2 0 0
xdrv_off2_n phi1b_off clk_off2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.305 ad=0.87 ps=11.74 pd=6.58
xdrv_off2_p phi1b_off clk_off2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=2.61 ad=1.74 ps=20.74 pd=12.58
vsrc_off src_off 0 1.0
rsrc_off src_off vin_off 1k
xoff vin_off vh_off phi1_off phi1b_off vdd vss track_hold
xload_off vh_off vss vdd vdd vss th_load
vbias_off bias_off 0 1.0
rbias_off bias_off vh_off 1g
iinj 0 vh_off dc 0 ac 1

* Gear integration, because the trapezoidal rule rings in the current of the
* source-driven VIN node and corrupts R_on.
.options method=gear

.control
set num_threads=1

* hold capacitance at three input levels
save v(vh_off)
alter vsrc_off dc=0.75
alter vbias_off dc=0.75
ac lin 1 96.875meg 96.875meg
let c_low = imag(1 / v(vh_off)) / (2 * pi * 96.875meg) * 1e15
alter vsrc_off dc=1.0
alter vbias_off dc=1.0
ac lin 1 96.875meg 96.875meg
let c_mid = imag(1 / v(vh_off)) / (2 * pi * 96.875meg) * 1e15
alter vsrc_off dc=1.25
alter vbias_off dc=1.25
ac lin 1 96.875meg 96.875meg
let c_high = imag(1 / v(vh_off)) / (2 * pi * 96.875meg) * 1e15

* on-resistance and tracking
save i(vdelta) v(window) v(vdd) i(vsense1) i(vsense2) v(src_low) v(vh_low) v(src_mid) v(vh_mid) v(src_high) v(vh_high)
tran 5p 106n 0 10p
let ron = 10m / abs(i(vdelta)) * (v(window) gt 0.5)
let ron_max_ohm = vecmax(ron)
print ron_max_ohm

* charge into each phase on its rising edge, as a capacitance
let q_phi1 = -1
let q_phi1b = -1
let supply = -1
meas tran supply find v(vdd) at=1n
meas tran q_phi1  integ i(vsense1) from=49.95n to=50.6n
meas tran q_phi1b integ i(vsense2) from=52.45n to=53.1n
if supply < 0 or q_phi1 < 0 or q_phi1b < 0
  echo phase load measurement failed
else
  let phi1_load_ff = q_phi1 / supply * 1e15
  let phi1b_load_ff = q_phi1b / supply * 1e15
  print phi1_load_ff phi1b_load_ff
end

* two periods after 20 ns of tracking, correlated with the source frequency
linearize v(src_low) v(vh_low) v(src_mid) v(vh_mid) v(src_high) v(vh_high)
let start = 20n
let span = 2 / 96.875meg
let first = floor((start - time[0]) / (time[1] - time[0]))
let last = first + floor(span / (time[1] - time[0])) - 1
let t = time[first,last]
let sine = sin(2 * pi * 96.875meg * t)
let cosine = cos(2 * pi * 96.875meg * t)
let src_i = mean(v(src_low)[first,last] * sine)
let src_q = mean(v(src_low)[first,last] * cosine)
let amp_src_low = sqrt(src_i^2 + src_q^2)
let vh_i = mean(v(vh_low)[first,last] * sine)
let vh_q = mean(v(vh_low)[first,last] * cosine)
let gain_low_db = db(sqrt(vh_i^2 + vh_q^2) / amp_src_low)
let src_i = mean(v(src_mid)[first,last] * sine)
let src_q = mean(v(src_mid)[first,last] * cosine)
let amp_src_mid = sqrt(src_i^2 + src_q^2)
let vh_i = mean(v(vh_mid)[first,last] * sine)
let vh_q = mean(v(vh_mid)[first,last] * cosine)
let gain_mid_db = db(sqrt(vh_i^2 + vh_q^2) / amp_src_mid)
let src_i = mean(v(src_high)[first,last] * sine)
let src_q = mean(v(src_high)[first,last] * cosine)
let amp_src_high = sqrt(src_i^2 + src_q^2)
let vh_i = mean(v(vh_high)[first,last] * sine)
let vh_q = mean(v(vh_high)[first,last] * cosine)
let gain_high_db = db(sqrt(vh_i^2 + vh_q^2) / amp_src_high)
print gain_low_db gain_mid_db gain_high_db

* hold-node spread over the three levels
let c_low_ff = real(ac1.c_low)
let c_mid_ff = real(ac2.c_mid)
let c_high_ff = real(ac3.c_high)
let c_max = c_low_ff
let c_min = c_low_ff
if c_mid_ff > c_max
  let c_max = c_mid_ff
end
if c_mid_ff < c_min
  let c_min = c_mid_ff
end
if c_high_ff > c_max
  let c_max = c_high_ff
end
if c_high_ff < c_min
  let c_min = c_high_ff
end
let c_spread = c_max / c_min
print c_low_ff c_mid_ff c_high_ff c_spread
.endc
.end
