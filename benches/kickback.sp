kickback: mid-scale tap disturbance with held inputs
* ==============================================================================
* kickback.sp : tap 8 kickback with five held inputs
* ==============================================================================
.include "$ROOT/benches/converter.spice"
.param fs_mhz=200
.param period={1u/fs_mhz}
.param lsb={0.5/16}

* stimulus
* Five held inputs, three conversions each, changing at rising CLK edges:
* code 0 centre, tap 8 - LSB/2, tap 8, tap 8 + LSB/2, code 15 centre.
.param edge=50p
.param t1={3.5*period} t2={6.5*period} t3={9.5*period} t4={12.5*period} t5={15.5*period}
vclk_src clk_src 0 pulse(0 {vdd} {period/2} 30p 30p {period/2-30p} {period})
vpd_src  pd_src  0 0
vrst_src rst_src 0 pwl(0 0 {1.8*period} 0 {1.8*period+30p} {vdd})
vin_src  vin_src 0 pwl(0 {0.75+0.5*lsb}
+ {t1} {0.75+0.5*lsb} {t1+edge} {1.0-0.5*lsb}
+ {t2} {1.0-0.5*lsb}  {t2+edge} 1.0
+ {t3} 1.0            {t3+edge} {1.0+0.5*lsb}
+ {t4} {1.0+0.5*lsb}  {t4+edge} {0.75+15.5*lsb})

.tran 20p {t5} 0 20p
.control
set num_threads=1
* The encoder's XSPICE devices make ngspice cut trtol from 7 to 1, which
* doubles the analog time points; xtrtol keeps the analog default.
set xtrtol=7
save clk xhaalo.tap8
run
set wr_singlescale
set wr_vecnames
linearize
wrdata kickback.txt clk xhaalo.tap8
.endc
.end
