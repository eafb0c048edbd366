wakeup: power-down release with a held code-14 input
* ==============================================================================
* wakeup.sp : codes after power-down release, clock running
* ==============================================================================
.include "$ROOT/benches/converter.spice"
.param fs_mhz=200
.param period={1u/fs_mhz}
.param lsb={0.5/16}
.param release=26.25n
.param first_fall={release+0.75*period}
.param latest={release+161n}
.csparam t_period={period}
.csparam t_release={release}
.csparam t_first_fall={first_fall}
.csparam t_latest={latest}
.csparam v_half={vdd/2}

* stimulus
* The operating point is found with PD high, so the run starts in power-down
* and five periods of it are enough for the reset and the clock to run. The
* release falls a quarter period after a CLK fall, so no conversion is
* sampled at the release itself.
vclk_src clk_src 0 pulse(0 {vdd} {period/2} 30p 30p {period/2-30p} {period})
vpd_src  pd_src  0 pwl(0 {vdd} {release} {vdd} {release+30p} 0)
vrst_src rst_src 0 pwl(0 0 {1.8*period} 0 {1.8*period+30p} {vdd})
vin_src  vin_src 0 {0.75+14.5*lsb}

.tran 20p {latest} 0 20p
.control
set num_threads=1
* The encoder's XSPICE devices make ngspice cut trtol from 7 to 1, which
* doubles the analog time points; xtrtol keeps the analog default.
set xtrtol=7
save clk pd xhaalo.vbn d3 d2 d1 d0

* stops
* The code sampled at a CLK fall is read 2.9 periods later, 0.1 period before
* a CLK fall. From the first fall after the release on, the run stops at each
* read and again just after that fall, and ends once ten codes in a row read
* 14, or at the latest end, which leaves room for the fall after the last read.
let first_read = t_first_fall + 2.9 * t_period
let read = first_read
let reads = 0
while read + 0.2 * t_period lt t_latest
  let after_fall = read + 0.2 * t_period
  stop when time = $&read
  stop when time = $&after_fall
  let read = read + t_period
  let reads = reads + 1
end

run
let held = 0
let checked = 0
while checked lt reads
  let last = length(time) - 1
  let code = 8 * (d3[last] gt v_half) + 4 * (d2[last] gt v_half)
  let code = code + 2 * (d1[last] gt v_half) + (d0[last] gt v_half)
  if code eq 14
    let held = held + 1
  else
    let held = 0
  end
  resume
  if held ge 10
    break
  end
  resume
  let checked = checked + 1
end
let ended_ns = time[length(time) - 1] * 1e9
echo "run_end_ns = $&ended_ns"

* The record is written as simulated. linearize would pad a stopped run out
* to the latest end.
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt clk pd xhaalo.vbn d3 d2 d1 d0
.endc
.end
