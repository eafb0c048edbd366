pd: power-down current with the clock held low, then high
* ==============================================================================
* pd.sp : supply, reference and IBIAS current in power-down
* ==============================================================================
.include "$ROOT/benches/converter.spice"
.param fs_mhz=200

* stimulus
vclk_src clk_src 0 pwl(0 0 300n 0 300.03n {vdd})
vpd_src  pd_src  0 {vdd}
vrst_src rst_src 0 0
vin_src  vin_src 0 1.0

* gear integration: trapezoidal rings at the idle nodes with long steps
.option method=gear
.tran 100p 600n 0 1n
.control
set num_threads=1
save i(vdd) i(vrefp_src) i(vrefn_src) i(vibias_meter)
run
let macro = abs(i(vdd)) + abs(i(vrefp_src)) + abs(i(vrefn_src)) + abs(i(vibias_meter))
meas tran low_ua avg macro from=250n to=300n
meas tran high_ua avg macro from=550n to=600n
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
