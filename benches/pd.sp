pd: power-down current with the clock held low, then high
* ==============================================================================
* pd.sp : supply, reference and IBIAS current in power-down
* ==============================================================================
.include "$ROOT/benches/converter.spice"
.param fs_mhz=200

* stimulus
* Four conversions run before power-down, so every latch holds a decision.
* Held from the start instead, a NAND SR latch sits at its balanced operating
* point in simulation and draws crowbar current that silicon would not.
.param period=5n
vclk_src clk_src 0 pwl(0 0 {period/2} 0 {period/2+30p} {vdd} {period} {vdd} {period+30p} 0
+ {1.5*period} 0 {1.5*period+30p} {vdd} {2*period} {vdd} {2*period+30p} 0
+ {2.5*period} 0 {2.5*period+30p} {vdd} {3*period} {vdd} {3*period+30p} 0
+ {3.5*period} 0 {3.5*period+30p} {vdd} {4*period} {vdd} {4*period+30p} 0
+ 300n 0 300.03n {vdd})
vpd_src  pd_src  0 pwl(0 0 {4.5*period} 0 {4.5*period+30p} {vdd})
vrst_src rst_src 0 pwl(0 0 {1.8*period} 0 {1.8*period+30p} {vdd})
vin_src  vin_src 0 1.0

* Gear integration, because the trapezoidal rule rings on idle nodes with long steps
.option method=gear
.tran 100p 600n 0 0.5n
.control
set num_threads=1
* The encoder's XSPICE devices make ngspice cut trtol from 7 to 1, which
* doubles the analog time points; xtrtol keeps the analog default.
set xtrtol=7
save i(vdd) i(vrefp_src) i(vrefn_src) i(vibias_meter)
run
let macro = abs(i(vdd)) + abs(i(vrefp_src)) + abs(i(vrefn_src)) + abs(i(vibias_meter))
meas tran low_ua avg macro from=240n to=290n
meas tran high_ua avg macro from=540n to=590n
if low_ua > high_ua
  let worst = low_ua * 1e6
else
  let worst = high_ua * 1e6
end
let low = low_ua * 1e6
let high = high_ua * 1e6
echo "i_pd_low_ua = $&low"
echo "i_pd_high_ua = $&high"
echo "i_pd_ua = $&worst"
.endc
.end
