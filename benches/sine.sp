sine: whole converter on a near-Nyquist full-scale sine
* ==============================================================================
* sine.sp : codes and tap 8 bounce on a near-Nyquist sine
* ==============================================================================
.include "$ROOT/benches/converter.spice"
.param fs_mhz=200
.param period={1u/fs_mhz}
.param fin={31/64*fs_mhz*1e6}

* stimulus
vclk_src clk_src 0 pulse(0 {vdd} {period/2} 30p 30p {period/2-30p} {period})
vpd_src  pd_src  0 0
vrst_src rst_src 0 pwl(0 0 {1.8*period} 0 {1.8*period+30p} {vdd})
vin_src  vin_src 0 sin(1.0 0.25 {fin} 0 0 0)

* The last 64 codes start at the second CLK fall, the first after reset. The
* codes repeat every 64 conversions from there on, so a later start gives
* the same set.
.tran 20p {69*period} 0 100p
.control
set num_threads=1
* The encoder's XSPICE devices make ngspice cut trtol from 7 to 1, which
* doubles the analog time points; xtrtol keeps the analog default.
set xtrtol=7
save clk d3 d2 d1 d0 xhaalo.tap8 xhaalo.phi2
run
set wr_singlescale
set wr_vecnames
linearize
wrdata sine.txt clk d3 d2 d1 d0 xhaalo.tap8 xhaalo.phi2
.endc
.end
