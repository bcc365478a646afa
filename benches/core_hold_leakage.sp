* tonslope core hold leakage, drawn core
.include $ROOT/build/xschem/tonslope_bias.spice
.include $ROOT/build/xschem/tonslope_ramp.spice
.include $ROOT/benches/bench_sources.sp

* bias and ramp from their schematics, the core drawn
xbias vdd 0 iref vbp vbpc vbn vbnc vrst vclamp vstart iramp tonslope_bias
xramp vdd 0 iramp vstart vbnc ramp_pre ramp_run trim0 trim1 trim2 trim3 trim4 ramp tonslope_ramp
xcore vdd 0 pd ical vbp vbpc vbnc vrst vclamp ramp rst pd_int pd_clamp cal_int cal_dump cmp tonslope_core

* controls: reset to 100 us, hold at vrst, 200 us of ICAL onto the node through
* the photodiode's switch and the calibration switch, then hold 50 mV lower
vrst rst_in 0 pwl(0 0 10u {vddd} 100u {vddd} 100.005u 0)
vpre ramp_pre_in 0 pwl(0 0 10u {vddd})
vclamp pd_clamp_in 0 pwl(0 0 10u {vddd} 310u {vddd} 310.005u 0 512u 0 512.005u {vddd})
vdump cal_dump_in 0 pwl(0 0 10u {vddd} 310u {vddd} 310.005u 0 512u 0 512.005u {vddd})
vpdint pd_int_in 0 pwl(0 0 311u 0 311.005u {vddd} 511u {vddd} 511.005u 0)
vcalint cal_int_in 0 pwl(0 0 311u 0 311.005u {vddd} 511u {vddd} 511.005u 0)
vtrim4 trim4_in 0 pwl(0 0 10u {vddd})
vramprun ramp_run_in 0 0
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0

.options method=gear
.control
set num_threads=1
save v(xcore.int) v(vrst)
tran 100n 720u

* take each hold's slope over 180 us, clear of the switch edges
meas tran high_start find v(xcore.int) at=120u
meas tran high_stop find v(xcore.int) at=300u
meas tran cal_start find v(xcore.int) at=330u
meas tran cal_stop find v(xcore.int) at=500u
meas tran low_start find v(xcore.int) at=530u
meas tran low_stop find v(xcore.int) at=710u
meas tran vrst_level find v(vrst) at=300u
let high_slope = (high_stop - high_start) / 180u
let low_slope = (low_stop - low_start) / 180u
let cal_slope = (cal_stop - cal_start) / 170u

* size the node from ICAL and the photodiode's 2 pA, with half the mean hold
* slope acting on both, then drop the photodiode's 1 pF
let total_cap = 502p / ((high_slope + low_slope) / 4 - cal_slope)
let node_cap = total_cap - 1p
let leakage_high = abs(high_slope * node_cap) * 1e12
let leakage_low = abs(low_slope * node_cap) * 1e12
let leakage = leakage_high
if leakage_low > leakage_high
  let leakage = leakage_low
end
let node_cap_pf = node_cap * 1e12
let low_drop = (vrst_level - low_start) * 1e3
let high_current = high_slope * node_cap * 1e12
let low_current = low_slope * node_cap * 1e12
echo "node_cap_pf = $&node_cap_pf"
echo "low_level_below_vrst_mv = $&low_drop"
echo "leakage_at_vrst_pa = $&high_current"
echo "leakage_below_vrst_pa = $&low_current"
echo "leakage_pa = $&leakage"
.endc
.end
