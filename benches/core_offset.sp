core_offset: offset of the drawn core's middle comparator by bisection
* ==============================================================================
* core_offset.sp : core alone, input at the flip of slice 2, less its tap
* ==============================================================================
.param lsb=31.25m

* supplies
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* bias, as in the bias cell
* A 20 uA nfet diode for the tails, a 70 uA pfet lvt diode for the load
* sources and a 0.9 VDD divider for the cascodes.
iref vbench vbn 20u
xvbn_diode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=12.8 l=0.5 nf=2
+ as=3.71 ad=1.86 ps=26.78 pd=13.39
xvbp_n vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=44.8 l=0.5 nf=4
+ as=6.5 ad=6.5 ps=52.4 pd=52.4
xvbp_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=88 l=1 nf=8
+ as=12.95 ad=12.2 ps=100 pd=94.7
xvbc_top vdd vbc 0 sky130_fd_pr__res_high_po w=0.69 l=8
xvbc_bot vbc 0   0 sky130_fd_pr__res_high_po w=0.69 l=72
xvbc_cap vbc 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* phases through inverter pairs
* One conversion: equalized until 5 ns, latch from 5.8 ns, Q read 2.65 ns
* later, after the slowest decision near the flip at ss_cold.
vphi2_src phi2_src 0 pwl(0 0 5.8n 0 5.83n {vdd})
veq_src   eq_src   0 pwl(0 0 0.1n 0 0.13n {vdd} 5n {vdd} 5.03n 0)
veqb_src  eqb_src  0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0 5n 0 5.03n {vdd})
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

xcore vh bot t1 t2 t3 top phi2 eq eqb q0 q1 q2 q3 vbn vbp vbc vdd 0 core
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
