bias_wake: VBN settling after power-down release, ladder switch resistance
* ==============================================================================
* bias_wake.sp : bias release with fifteen preamplifier tails on VBN
* ==============================================================================
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vdrive vdrive 0 {vdd}

* IBIAS from the bench pfet mirror
iref ibias_ref 0 20u
xbias_diode ibias_ref ibias_ref vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=1
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
xbias_out ibias_pin ibias_ref vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=1
+ as=2.32 ad=2.32 ps=16.58 pd=16.58

* PD through an inverter pair, released at 20 ns
vpd_src pd_src 0 pwl(0 {vdd} 20n {vdd} 20.03n 0)
xpd_n1 pd_mid pd_src 0      0      sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpd_p1 pd_mid pd_src vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpd_n2 pd     pd_mid 0      0      sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpd_p2 pd     pd_mid vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* bias, the ladder below LTOP as its 7.5 kohm to the bottom reference
vrefp_src refp_src 0 {vrefp}
rrefp_src refp_src vrefp_pin 100
xbias ibias_pin pd vbn vbp vbc ltop vrefp_pin vdd 0 bias
rladder ltop ladder_bottom 7.5k
vrefn_src ladder_bottom 0 {vrefn}
cltop ltop 0 40f
cvbn vbn 0 20f

* fifteen preamplifier tails on VBN
vin in 0 1.0
x1  in in o1p  o1n  vbn vbp vbc 0 vdd vdd 0 preamp
x2  in in o2p  o2n  vbn vbp vbc 0 vdd vdd 0 preamp
x3  in in o3p  o3n  vbn vbp vbc 0 vdd vdd 0 preamp
x4  in in o4p  o4n  vbn vbp vbc 0 vdd vdd 0 preamp
x5  in in o5p  o5n  vbn vbp vbc 0 vdd vdd 0 preamp
x6  in in o6p  o6n  vbn vbp vbc 0 vdd vdd 0 preamp
x7  in in o7p  o7n  vbn vbp vbc 0 vdd vdd 0 preamp
x8  in in o8p  o8n  vbn vbp vbc 0 vdd vdd 0 preamp
x9  in in o9p  o9n  vbn vbp vbc 0 vdd vdd 0 preamp
x10 in in o10p o10n vbn vbp vbc 0 vdd vdd 0 preamp
x11 in in o11p o11n vbn vbp vbc 0 vdd vdd 0 preamp
x12 in in o12p o12n vbn vbp vbc 0 vdd vdd 0 preamp
x13 in in o13p o13n vbn vbp vbc 0 vdd vdd 0 preamp
x14 in in o14p o14n vbn vbp vbc 0 vdd vdd 0 preamp
x15 in in o15p o15n vbn vbp vbc 0 vdd vdd 0 preamp

.control
set num_threads=1
save vbn ltop vrefp_pin ladder_bottom pd
tran 20p 120n
let final = v(vbn)[length(v(vbn)) - 1]
let low = final * 0.99
meas tran settled when v(vbn) = low rise=1
let vbn_ns = (settled - 20.015n) * 1e9
let ron = (v(vrefp_pin)[length(v(vbn)) - 1] - v(ltop)[length(v(vbn)) - 1]) / (v(ltop)[length(v(vbn)) - 1] - v(ladder_bottom)[length(v(vbn)) - 1]) * 7.5k
echo "vbn_final_v = $&final"
echo "vbn_settle_ns = $&vbn_ns"
echo "switch_ron_ohm = $&ron"
.endc
.end
