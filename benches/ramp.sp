ramp: whole converter on an eighth-LSB ramp
* ==============================================================================
* ramp.sp : 144 conversions of a slow ramp, eighth-LSB apart
* ==============================================================================
.include "$ROOT/benches/converter.spice"
.param fs_mhz=200
.param period={1u/fs_mhz}
.param lsb={0.5/16}

* stimulus
* The ramp crosses 0.75 V + (n + 1/2) LSB/8 at the fall that samples point n,
* n = -8 to 135, from the fourth fall on.
.param first_fall={4*period}
.param v_first={0.75+(-8+0.5)*lsb/8}
vclk_src clk_src 0 pulse(0 {vdd} {period/2} 30p 30p {period/2-30p} {period})
vpd_src  pd_src  0 0
vrst_src rst_src 0 pwl(0 0 {1.8*period} 0 {1.8*period+30p} {vdd})
vin_src  vin_src 0 pwl(0 {v_first-4*lsb/8} {first_fall+150*period} {v_first+150*lsb/8})

.tran 20p {first_fall+148*period} 0 50p
.control
set num_threads=1
* The encoder's XSPICE devices make ngspice cut trtol from 7 to 1, which
* doubles the analog time points; xtrtol keeps the analog default.
set xtrtol=7
save clk vin_src d3 d2 d1 d0
run
set wr_singlescale
set wr_vecnames
linearize
wrdata ramp.txt clk vin_src d3 d2 d1 d0
.endc
.end
