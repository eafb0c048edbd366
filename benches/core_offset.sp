core_offset: offset of the drawn core's middle comparator by bisection
* ==============================================================================
* core_offset.sp : core alone, input at the flip of slice 2, less its tap
* ==============================================================================
.param lsb=31.25m

* supplies
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* bias, as in the bias cell
* A 20 uA nfet diode for the tails and a 70 uA pfet lvt diode for the load sources.
iref vbench vbn 20u
xvbn_diode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=6.4 l=0.5
+ as=1.86 ad=1.86 ps=13.38 pd=13.38
xvbp_n vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=22.4 l=0.5 nf=2
+ as=3.25 ad=3.25 ps=26.2 pd=26.2
xvbp_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4
+ as=5.8 ad=4.64 ps=40.9 pd=34.3

* phases through inverter pairs
* One conversion: equalize 0.4 to 0.8 ns, latch from 5.35 ns, Q read 3.1 ns
* later, after the slowest decision near the flip at ss_cold.
vphi2_src phi2_src 0 pwl(0 0 5.35n 0 5.38n {vdd})
veq_src   eq_src   0 pwl(0 0 0.4n 0 0.43n {vdd} 0.8n {vdd} 0.83n 0)
veqb_src  eqb_src  0 pwl(0 {vdd} 0.4n {vdd} 0.43n 0 0.8n 0 0.83n {vdd})
xphi2_drive1 phi2_src phi2_mid vbench bench_inverter
xphi2_drive2 phi2_mid phi2     vbench bench_inverter
xeq_drive1   eq_src   eq_mid   vbench bench_inverter
xeq_drive2   eq_mid   eq       vbench bench_inverter
xeqb_drive1  eqb_src  eqb_mid  vbench bench_inverter
xeqb_drive2  eqb_mid  eqb      vbench bench_inverter

.subckt bench_inverter in out vdd
xn out in 0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends

* segment ends, symmetric about 1.0 V so that T2 sits at 1.0 V
vbot bot 0 {1.0-2*lsb}
vtop top 0 {1.0+2*lsb}

* input: 1.0 V plus the searched offset, through the track switch's 60 ohm
vin_base vin_base 0 1.0
vin_step vin_src vin_base 0
rvin vin_src vh 60

xcore vh bot t1 t2 t3 top phi2 eq eqb q0 q1 q2 q3 vbn vbp vdd 0 core
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f

.control
set num_threads=1
save q2 t2 phi2

* bisection over +-40 mV to 0.6 mV
let low = -0.04
let high = 0.04
let middle = 0
repeat 7
  let middle = (low + high) / 2
  alter vin_step dc = middle
  tran 20p 8.5n 0 20p
  let decided = 0
  meas tran decided find v(q2) at=8.45n
  if decided > 0.9
    let high = middle
  else
    let low = middle
  end
end

meas tran tap avg v(t2) from=5n to=8.45n
let offset = 1000 * (1.0 + (low + high) / 2 - tap)
echo "offset_mv = $&offset"
.endc
.end
