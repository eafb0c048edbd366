* ==============================================================================
* converter.spice : whole-converter testbench around the haalo macro
* ==============================================================================
* A deck that includes this file drives clk_src, pd_src, vin_src and rst_src
* and sets fs_mhz.

.include "$ROOT/cells/slice.spice"
.include "$ROOT/cells/haalo.spice"

* supplies
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vdrive vdrive 0 {vdd}

* references through their 100 ohm sources
vrefp_src refp_src 0 {vrefp}
rrefp_src refp_src vrefp_pin 100
vrefn_src refn_src 0 {vrefn}
rrefn_src refn_src vrefn_pin 100

* IBIAS from a pfet mirror on the bench supply
iref ibias_ref 0 20u
xbias_diode ibias_ref ibias_ref vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=1
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
xbias_out ibias_feed ibias_ref vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=1
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
vibias_meter ibias_feed ibias_pin 0

* input through its 1 kohm source
rvin_src vin_src vin_pin 1k

* clock and power-down drivers, on their own supply
xclk_drive1 clk_src clk_mid vdrive bench_inverter
xclk_drive2 clk_mid clk     vdrive bench_inverter
xpd_drive1  pd_src  pd_mid  vdrive bench_inverter
xpd_drive2  pd_mid  pd      vdrive bench_inverter

.subckt bench_inverter in out vdd
xn out in 0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends

* converter
xhaalo vin_pin vrefp_pin vrefn_pin ibias_pin clk pd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12
+ q13 q14 q15 vdd 0 haalo

* encoder input loads
cq1  q1  0 5f
cq2  q2  0 5f
cq3  q3  0 5f
cq4  q4  0 5f
cq5  q5  0 5f
cq6  q6  0 5f
cq7  q7  0 5f
cq8  q8  0 5f
cq9  q9  0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f

* encoder in d_cosim
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_level dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model encoder d_cosim simulation="$ROOT/build/cosim/haalo_encoder.so" delay=10p
aencoder_in [rst_src clk q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1]
+ [rst_n_d clk_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d]
+ to_logic
aencoder [rst_n_d clk_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d]
+ [d3_d d2_d d1_d d0_d] encoder
aencoder_out [d3_d d2_d d1_d d0_d] [d3 d2 d1 d0] to_level
