slice_op: preamplifier operating point and gain at taps 1, 8 and 15
* ==============================================================================
* slice_op.sp : saturation margins, gain and latch input common mode
* ==============================================================================
.include "$ROOT/cells/slice.spice"
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* bias from the bench pfet mirror
iref ibias_ref 0 20u
xbias_diode ibias_ref ibias_ref vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=1
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
xbias_out ibias_pin ibias_ref vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=1
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
vpd pd 0 0
xbias ibias_pin pd vbn vbp vbc ltop vrefp_node vdd 0 bias
vrefp vrefp_node 0 1.25

* slices at the tap voltages, latches in reset
vtap1  tap1  0 0.78125
vtap8  tap8  0 1.0
vtap15 tap15 0 1.21875
vdiff1  in1  tap1  0
vdiff8  in8  tap8  0
vdiff15 in15 tap15 0
vclk clk 0 0
x1  in1  tap1  clk 0 vdd q1  vbn vbp vbc vdd 0 slice
x8  in8  tap8  clk 0 vdd q8  vbn vbp vbc vdd 0 slice
x15 in15 tap15 clk 0 vdd q15 vbn vbp vbc vdd 0 slice

* latch pair threshold at the lowest common mode, source grounded
xvth vdd x15.outp 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

.control
set num_threads=1
op
* tap 1
let pair = @m.x1.xpreamp.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.xpreamp.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let load = abs(@m.x1.xpreamp.xload_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xpreamp.xload_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail = @m.x1.xpreamp.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xpreamp.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let cascode = @m.x1.xpreamp.xcasc_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.xpreamp.xcasc_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_mv = pair * 1000
let load_mv = load * 1000
let tail_mv = tail * 1000
let cm = v(x1.outp)
echo "pair_margin_mv_tap1 = $&pair_mv"
echo "load_margin_mv_tap1 = $&load_mv"
echo "tail_margin_mv_tap1 = $&tail_mv"
let cascode_mv = cascode * 1000
echo "cascode_margin_mv_tap1 = $&cascode_mv"
echo "latch_cm_v_tap1 = $&cm"

* tap 8
let pair = @m.x8.xpreamp.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x8.xpreamp.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let load = abs(@m.x8.xpreamp.xload_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x8.xpreamp.xload_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail = @m.x8.xpreamp.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.x8.xpreamp.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let cascode = @m.x8.xpreamp.xcasc_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x8.xpreamp.xcasc_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_mv = pair * 1000
let load_mv = load * 1000
let tail_mv = tail * 1000
let cm = v(x8.outp)
echo "pair_margin_mv_tap8 = $&pair_mv"
echo "load_margin_mv_tap8 = $&load_mv"
echo "tail_margin_mv_tap8 = $&tail_mv"
let cascode_mv = cascode * 1000
echo "cascode_margin_mv_tap8 = $&cascode_mv"
echo "latch_cm_v_tap8 = $&cm"

* tap 15
let pair = @m.x15.xpreamp.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x15.xpreamp.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let load = abs(@m.x15.xpreamp.xload_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x15.xpreamp.xload_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail = @m.x15.xpreamp.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.x15.xpreamp.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let cascode = @m.x15.xpreamp.xcasc_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x15.xpreamp.xcasc_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_mv = pair * 1000
let load_mv = load * 1000
let tail_mv = tail * 1000
let cm = v(x15.outp)
echo "pair_margin_mv_tap15 = $&pair_mv"
echo "load_margin_mv_tap15 = $&load_mv"
echo "tail_margin_mv_tap15 = $&tail_mv"
let cascode_mv = cascode * 1000
echo "cascode_margin_mv_tap15 = $&cascode_mv"
echo "latch_cm_v_tap15 = $&cm"

* load sources
let src1 = (abs(@m.x1.xpreamp.xsrc_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xpreamp.xsrc_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let src8 = (abs(@m.x8.xpreamp.xsrc_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x8.xpreamp.xsrc_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let src15 = (abs(@m.x15.xpreamp.xsrc_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x15.xpreamp.xsrc_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "source_margin_mv_tap1 = $&src1"
echo "source_margin_mv_tap8 = $&src8"
echo "source_margin_mv_tap15 = $&src15"

* latch overdrive at the tap 15 common mode
let overdrive = @m.xvth.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xvth.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "latch_overdrive_v = $&overdrive"

let tail_ua = @m.x8.xpreamp.xtail.msky130_fd_pr__nfet_01v8[id] * 1e6
let diode_ua = abs(@m.x8.xpreamp.xload_p.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
echo "tail_ua = $&tail_ua"
echo "diode_ua = $&diode_ua"

* pair carrying the whole tail at the ends of the input range
alter vdiff1 dc = 0.46875
alter vdiff15 dc = -0.46875
op
let high = (@m.x1.xpreamp.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.xpreamp.xpair_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
let low = (@m.x15.xpreamp.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x15.xpreamp.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
let vbc = v(vbc)
echo "vbc_v = $&vbc"
echo "pair_margin_mv_vh125_tap1 = $&high"
echo "pair_margin_mv_vh075_tap15 = $&low"
alter vdiff1 dc = 0
alter vdiff15 dc = 0

dc vdiff1 -1m 1m 2m
let gain = (v(x1.outp)[1] - v(x1.outn)[1] - v(x1.outp)[0] + v(x1.outn)[0]) / 2m
echo "gain_tap1 = $&gain"
dc vdiff8 -1m 1m 2m
let gain = (v(x8.outp)[1] - v(x8.outn)[1] - v(x8.outp)[0] + v(x8.outn)[0]) / 2m
echo "gain_tap8 = $&gain"
dc vdiff15 -1m 1m 2m
let gain = (v(x15.outp)[1] - v(x15.outn)[1] - v(x15.outp)[0] + v(x15.outn)[0]) / 2m
echo "gain_tap15 = $&gain"
.endc
.end
