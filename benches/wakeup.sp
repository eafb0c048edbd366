wakeup: power-down release with a held code-14 input
* ==============================================================================
* wakeup.sp : codes after power-down release, clock running
* ==============================================================================
.include "$ROOT/benches/converter.spice"
.param fs_mhz=200
.param period={1u/fs_mhz}
.param lsb={0.5/16}
.param release=50n

* stimulus
vclk_src clk_src 0 pulse(0 {vdd} {period/2} 30p 30p {period/2-30p} {period})
vpd_src  pd_src  0 pwl(0 {vdd} {release} {vdd} {release+30p} 0)
vrst_src rst_src 0 pwl(0 0 {1.8*period} 0 {1.8*period+30p} {vdd})
vin_src  vin_src 0 {0.75+14.5*lsb}

.tran 20p {release+160n} 0 20p
.control
set num_threads=1
* The encoder's XSPICE devices make ngspice cut trtol from 7 to 1, which
* doubles the analog time points; xtrtol keeps the analog default.
set xtrtol=7
save clk pd xhaalo.vbn d3 d2 d1 d0
run
set wr_singlescale
set wr_vecnames
linearize
wrdata wakeup.txt clk pd xhaalo.vbn d3 d2 d1 d0
.endc
.end
