track-and-hold block bench: steps, pedestal, input dip and device stress
* ==============================================================================
* track_hold.sp : track-and-hold steps, pedestal, input dip, stress
* ==============================================================================

* ------------------------------------------------------------------------------
* Comparator row on VH
* ------------------------------------------------------------------------------
* Taps are ideal sources through 500 ohm.
.subckt th_load VH EQ EQB VBN VBP VBC VDD VSS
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
* Supplies, bias and clock
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vss   vss   0 0
iref  vdd   ibias 20u
vpd   pd    0 0
vrefp vrefp 0 1.25
xbias ibias pd vbn vbp vbc ltop vrefp vdd vss bias

* CLK high is track, through two bench inverters as in the converter bench
vclk_src clk_src 0 pulse(0 {vdd} 0 30p 30p 2.47n 5n)
xclk_n1 clk_mid clk_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclk_p1 clk_mid clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xclk_n2 clk     clk_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclk_p2 clk     clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xclock clk vbn phi1 phi1b phi2 eq eqb vdd vss clock_gen

* ------------------------------------------------------------------------------
* Input and device under test
* ------------------------------------------------------------------------------
* Full-scale steps arrive with the CLK rise, and every level is held for four
* conversions: 0.75 V, 1.25 V, 0.75 V, then mid-scale.
vsrc src 0 pwl(0 0.75 20n 0.75 20.03n 1.25 40n 1.25 40.03n 0.75 60n 0.75 60.03n 1.0)
rsrc src vin 1k

xdut  vin vh phi1 phi1b vdd vss track_hold
xload vh eq eqb vbn vbp vbc vdd vss th_load

.options reltol=1e-5 vntol=1e-8 abstol=1e-14 chgtol=1e-17

* Every node of the track-and-hold is written, because the post script checks
* the voltage between each pair of terminals of each device.
.control
set num_threads=1
save v(src) v(vin) v(vh) v(phi1) v(phi1b) v(vdd) v(vss) v(xdut.bottom) v(xdut.gate) v(xdut.mid) v(xdut.pass) v(xdut.top)
tran 2p 80n 0 10p
set wr_singlescale
set wr_vecnames
wrdata track_hold.txt v(src) v(vin) v(vh) v(phi1) v(phi1b) v(vdd) v(vss) v(xdut.bottom) v(xdut.gate) v(xdut.mid) v(xdut.pass) v(xdut.top)
.endc
.end
