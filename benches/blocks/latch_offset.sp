latch_offset: StrongARM offset at a set input common mode
* ==============================================================================
* latch_offset.sp : latch offset from a slow differential ramp
* ==============================================================================

* The common mode spans the preamplifier's: 0.95 V at ss_cold, 1.31 V at tt
* and 1.67 V at ff_hot (slice_op at tap 8).
.param vcm={0.95 + (vdd - 1.62) * 2.0}
.csparam v_half={vdd/2}

* supplies and latch clock
vdd    vdd    0 {vdd}
vdrive vdrive 0 {vdd}
vclk_src clk_src 0 pulse(0 {vdd} 2.6n 30p 30p 2.4n 5n)
xdriver_n clk clk_src 0      0      sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdriver_p clk clk_src vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* input
* -81 to +79 mV over 80 decisions, 2 mV a decision, about the common mode
vramp ramp 0 pwl(0 -0.081 400n 0.079)
ep inp 0 vol='{vcm} + v(ramp) / 2'
en inn 0 vol='{vcm} - v(ramp) / 2'

xdut inp inn clk q vdd 0 latch
cq   q   0   5f

.tran 20p 400n 0 50p
.control
set num_threads=1
save q
run
meas tran flip when v(q)=$&v_half rise=1 td=10n
let offset = (-0.081 + flip / 400n * 0.160 - 0.001) * 1000
echo "latch_offset_mv = $&offset"
.endc
.end
