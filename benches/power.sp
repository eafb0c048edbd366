power: converter power at 200 MS/s on the full-scale sine
* ==============================================================================
* power.sp : supply, reference and IBIAS power while converting
* ==============================================================================
.include "$ROOT/benches/converter.spice"
.param fs_mhz=200
.param period={1u/fs_mhz}
.param fin={31/64*fs_mhz*1e6}

* Power is averaged over 16 whole periods after the first, a quarter of the
* sampled sine's 64 levels. Where the window starts moved that average by
* 1.3% (tt, core schematic), against a limit with over 40% to spare, and
* 32 periods moved it by 0.06% at twice the CPU time.
.param settle=1
.param window=16
.csparam t_from={settle*period}
.csparam t_to={(settle+window)*period}

* stimulus
vclk_src clk_src 0 pulse(0 {vdd} {period/2} 30p 30p {period/2-30p} {period})
vpd_src  pd_src  0 0
vrst_src rst_src 0 pwl(0 0 {1.8*period} 0 {1.8*period+30p} {vdd})
vin_src  vin_src 0 sin(1.0 0.25 {fin} 0 0 0)

.tran 20p {(settle+window)*period} 0 20p
.control
set num_threads=1
* The encoder's XSPICE devices make ngspice cut trtol from 7 to 1, which
* doubles the analog time points; xtrtol keeps the analog default.
set xtrtol=7
save vdd refp_src refn_src vbench i(vdd) i(vrefp_src) i(vrefn_src) i(vibias_meter)
run
let supply = -v(vdd) * i(vdd)
let top = -v(refp_src) * i(vrefp_src)
let bottom = v(refn_src) * i(vrefn_src)
let feed = v(vbench) * i(vibias_meter)
meas tran supply_w avg supply from=$&t_from to=$&t_to
meas tran top_w avg top from=$&t_from to=$&t_to
meas tran bottom_w avg bottom from=$&t_from to=$&t_to
meas tran feed_w avg feed from=$&t_from to=$&t_to
let total = (supply_w + top_w + abs(bottom_w) + feed_w) * 1e3
let analog = supply_w * 1e3
echo "p_supply_mw = $&analog"
echo "p_mw = $&total"
.endc
.end
