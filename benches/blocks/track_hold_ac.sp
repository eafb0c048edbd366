track-and-hold block bench: on-resistance, bandwidth and hold capacitance
* ==============================================================================
* track_hold_ac.sp : track-and-hold on-resistance, bandwidth, hold capacitance
* ==============================================================================

* ------------------------------------------------------------------------------
* Comparator row on VH
* ------------------------------------------------------------------------------
* Taps are ideal sources through 500 ohm. The bias cell feeds the tails and load sources.
.subckt th_load VH VDD VSS
iref    VDD ibias 20u
vpd     pd    VSS 0
vrefp   vrefp VSS 1.25
xbias   ibias pd vbn vbp ltop vrefp VDD VSS bias
vtap1  tapsrc1  VSS 0.78125
rtap1  tapsrc1  tap1  500
xpre1  VH tap1  outp1  outn1  vbn vbp VDD VSS preamp
vtap2  tapsrc2  VSS 0.81250
rtap2  tapsrc2  tap2  500
xpre2  VH tap2  outp2  outn2  vbn vbp VDD VSS preamp
vtap3  tapsrc3  VSS 0.84375
rtap3  tapsrc3  tap3  500
xpre3  VH tap3  outp3  outn3  vbn vbp VDD VSS preamp
vtap4  tapsrc4  VSS 0.87500
rtap4  tapsrc4  tap4  500
xpre4  VH tap4  outp4  outn4  vbn vbp VDD VSS preamp
vtap5  tapsrc5  VSS 0.90625
rtap5  tapsrc5  tap5  500
xpre5  VH tap5  outp5  outn5  vbn vbp VDD VSS preamp
vtap6  tapsrc6  VSS 0.93750
rtap6  tapsrc6  tap6  500
xpre6  VH tap6  outp6  outn6  vbn vbp VDD VSS preamp
vtap7  tapsrc7  VSS 0.96875
rtap7  tapsrc7  tap7  500
xpre7  VH tap7  outp7  outn7  vbn vbp VDD VSS preamp
vtap8  tapsrc8  VSS 1.00000
rtap8  tapsrc8  tap8  500
xpre8  VH tap8  outp8  outn8  vbn vbp VDD VSS preamp
vtap9  tapsrc9  VSS 1.03125
rtap9  tapsrc9  tap9  500
xpre9  VH tap9  outp9  outn9  vbn vbp VDD VSS preamp
vtap10 tapsrc10 VSS 1.06250
rtap10 tapsrc10 tap10 500
xpre10 VH tap10 outp10 outn10 vbn vbp VDD VSS preamp
vtap11 tapsrc11 VSS 1.09375
rtap11 tapsrc11 tap11 500
xpre11 VH tap11 outp11 outn11 vbn vbp VDD VSS preamp
vtap12 tapsrc12 VSS 1.12500
rtap12 tapsrc12 tap12 500
xpre12 VH tap12 outp12 outn12 vbn vbp VDD VSS preamp
vtap13 tapsrc13 VSS 1.15625
rtap13 tapsrc13 tap13 500
xpre13 VH tap13 outp13 outn13 vbn vbp VDD VSS preamp
vtap14 tapsrc14 VSS 1.18750
rtap14 tapsrc14 tap14 500
xpre14 VH tap14 outp14 outn14 vbn vbp VDD VSS preamp
vtap15 tapsrc15 VSS 1.21875
rtap15 tapsrc15 tap15 500
xpre15 VH tap15 outp15 outn15 vbn vbp VDD VSS preamp
* VH bus, 200 um
cwire VH VSS 20f
.ends

* ------------------------------------------------------------------------------
* Supplies and static phases
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vss vss 0 0

* switch closed
vclk_on1 clk_on1 0 0
xdrv_on1_n phi1 clk_on1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.305 ad=0.87 ps=11.74 pd=6.58
xdrv_on1_p phi1 clk_on1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=2.61 ad=1.74 ps=20.74 pd=12.58
vclk_on2 clk_on2 0 {vdd}
xdrv_on2_n phi1b clk_on2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.305 ad=0.87 ps=11.74 pd=6.58
xdrv_on2_p phi1b clk_on2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=2.61 ad=1.74 ps=20.74 pd=12.58

* switch open
vclk_off1 clk_off1 0 {vdd}
xdrv_off1_n phi1_off clk_off1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.305 ad=0.87 ps=11.74 pd=6.58
xdrv_off1_p phi1_off clk_off1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=2.61 ad=1.74 ps=20.74 pd=12.58
vclk_off2 clk_off2 0 0
xdrv_off2_n phi1b_off clk_off2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.305 ad=0.87 ps=11.74 pd=6.58
xdrv_off2_p phi1b_off clk_off2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=2.61 ad=1.74 ps=20.74 pd=12.58

* ------------------------------------------------------------------------------
* On-resistance: 10 mV across the closed switch, slow ramp on the VH side
* ------------------------------------------------------------------------------
* The ramp source charges the hold capacitance, so vdelta carries the switch current alone.
vramp ron_vh 0 pwl(0 0.755 1u 1.255)
vdelta ron_vin ron_vh -10m
xron ron_vin ron_vh phi1 phi1b vdd vss track_hold

* ------------------------------------------------------------------------------
* Bandwidth: closed switch from the 1 kohm source
* ------------------------------------------------------------------------------
vsrc src 0 dc 1.0 ac 1
rsrc src vin 1k
xdut  vin vh phi1 phi1b vdd vss track_hold
xload vh vdd vss th_load

* ------------------------------------------------------------------------------
* Hold capacitance: open switch, current into VH
* ------------------------------------------------------------------------------
vsrc_off src_off 0 1.0
rsrc_off src_off vin_off 1k
xoff vin_off vh_off phi1_off phi1b_off vdd vss track_hold
xload_off vh_off vdd vss th_load
vbias_off bias_off 0 1.0
rbias_off bias_off vh_off 1g
iinj 0 vh_off dc 0 ac 1

.control
set num_threads=1
save i(vdelta)
tran 1n 1u
let ron = 10m / abs(i(vdelta))
let ron_max_ohm = vecmax(ron)
print ron_max_ohm

* one frequency at three input levels
save v(vh) v(vh_off)
alter vsrc dc=0.75
alter vbias_off dc=0.75
ac lin 1 96.875meg 96.875meg
let gain_low = db(mag(v(vh)))
let c_low = imag(1 / v(vh_off)) / (2 * pi * 96.875meg) * 1e15
alter vsrc dc=1.0
alter vbias_off dc=1.0
ac lin 1 96.875meg 96.875meg
let gain_mid = db(mag(v(vh)))
let c_mid = imag(1 / v(vh_off)) / (2 * pi * 96.875meg) * 1e15
alter vsrc dc=1.25
alter vbias_off dc=1.25
ac lin 1 96.875meg 96.875meg
let gain_high = db(mag(v(vh)))
let c_high = imag(1 / v(vh_off)) / (2 * pi * 96.875meg) * 1e15

let gain_db = real(ac1.gain_low)
if real(ac2.gain_mid) < gain_db
  let gain_db = real(ac2.gain_mid)
end
if real(ac3.gain_high) < gain_db
  let gain_db = real(ac3.gain_high)
end
let c_hold_ff = real(ac1.c_low)
if real(ac2.c_mid) > c_hold_ff
  let c_hold_ff = real(ac2.c_mid)
end
if real(ac3.c_high) > c_hold_ff
  let c_hold_ff = real(ac3.c_high)
end
print gain_db c_hold_ff

* per input level: 0.75, 1.0 and 1.25 V
let gain_low_db = real(ac1.gain_low)
let gain_mid_db = real(ac2.gain_mid)
let gain_high_db = real(ac3.gain_high)
let c_low_ff = real(ac1.c_low)
let c_mid_ff = real(ac2.c_mid)
let c_high_ff = real(ac3.c_high)
print gain_low_db gain_mid_db gain_high_db
print c_low_ff c_mid_ff c_high_ff
.endc
.end
