* tonslope supply current by block and pin levels
.include $ROOT/benches/bench_sources.sp

* blocks of tonslope_channel, each on its own supply probe
vbias_supply vdd vdd_bias 0
vramp_supply vdd vdd_ramp 0
vcore_supply vdd vdd_core 0
xbias vdd_bias 0 iref vbp vbpc vbn vbnc vrst vclamp vstart iramp ramp_run tonslope_bias
xramp vdd_ramp 0 iramp vstart vbnc ramp_pre ramp_run trim0 trim1 trim2 trim3 trim4 ramp tonslope_ramp
xcore vdd_core 0 pd ical vbp vbpc vbnc vrst vclamp ramp rst pd_int pd_clamp cal_int cal_dump cmp tonslope_core

* controls: reset and precharge to 300 us, two settle steps, then the ramp runs
vrst rst_in 0 pwl(0 0 10u {vddd} 300u {vddd} 300.005u 0)
vpre ramp_pre_in 0 pwl(0 0 10u {vddd} 300u {vddd} 300.005u 0)
vrun ramp_run_in 0 pwl(0 0 302u 0 302.005u {vddd})
vclamp pd_clamp_in 0 pwl(0 0 10u {vddd})
vdump cal_dump_in 0 pwl(0 0 10u {vddd})
vtrim4 trim4_in 0 pwl(0 0 10u {vddd})
vpdint pd_int_in 0 0
vcalint cal_int_in 0 0
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0

.options method=gear
.control
set num_threads=1
save v(vdd) v(cmp) v(iref) v(ical) v(pd) v(vrst) v(vclamp) v(vstart) i(vbias_supply) i(vramp_supply) i(vcore_supply) i(vsupply)
tran 100n 400u

* average each supply over the reset and over the read, while cmp is still high
meas tran supply find v(vdd) at=250u
meas tran bias_reset avg i(vbias_supply) from=200u to=300u
meas tran ramp_reset avg i(vramp_supply) from=200u to=300u
meas tran core_reset avg i(vcore_supply) from=200u to=300u
meas tran total_reset avg i(vsupply) from=200u to=300u
meas tran bias_read avg i(vbias_supply) from=305u to=340u
meas tran ramp_read avg i(vramp_supply) from=305u to=340u
meas tran core_read avg i(vcore_supply) from=305u to=340u
meas tran total_read avg i(vsupply) from=305u to=340u
meas tran cmp_read find v(cmp) at=340u

* the bench's IREF is drawn from vdd beside the blocks
let iref_reset = -total_reset - bias_reset - ramp_reset - core_reset
let iref_read = -total_read - bias_read - ramp_read - core_read
let bias_reset_nw = bias_reset * supply * 1e9
let ramp_reset_nw = ramp_reset * supply * 1e9
let core_reset_nw = core_reset * supply * 1e9
let iref_reset_nw = iref_reset * supply * 1e9
let total_reset_nw = -total_reset * supply * 1e9
let bias_read_nw = bias_read * supply * 1e9
let ramp_read_nw = ramp_read * supply * 1e9
let core_read_nw = core_read * supply * 1e9
let iref_read_nw = iref_read * supply * 1e9
let total_read_nw = -total_read * supply * 1e9
let cmp_high = cmp_read / supply
echo "bias_reset_nw = $&bias_reset_nw"
echo "ramp_reset_nw = $&ramp_reset_nw"
echo "comparator_reset_nw = $&core_reset_nw"
echo "iref_reset_nw = $&iref_reset_nw"
echo "total_reset_nw = $&total_reset_nw"
echo "bias_read_nw = $&bias_read_nw"
echo "ramp_read_nw = $&ramp_read_nw"
echo "comparator_read_nw = $&core_read_nw"
echo "iref_read_nw = $&iref_read_nw"
echo "total_read_nw = $&total_read_nw"
echo "cmp_high_at_read_end = $&cmp_high"

* weight the two states by their steps in a conversion, since vstart's switched
* units run only while ramp_run is low (155 of 667 steps)
let bias_conversion_nw = (155 * bias_reset_nw + 512 * bias_read_nw) / 667
let ramp_conversion_nw = (155 * ramp_reset_nw + 512 * ramp_read_nw) / 667
let core_conversion_nw = (155 * core_reset_nw + 512 * core_read_nw) / 667
let iref_conversion_nw = (155 * iref_reset_nw + 512 * iref_read_nw) / 667
let total_conversion_nw = (155 * total_reset_nw + 512 * total_read_nw) / 667
echo "bias_conversion_nw = $&bias_conversion_nw"
echo "ramp_conversion_nw = $&ramp_conversion_nw"
echo "comparator_conversion_nw = $&core_conversion_nw"
echo "iref_conversion_nw = $&iref_conversion_nw"
echo "total_conversion_nw = $&total_conversion_nw"

* pin and level voltages in the reset, photodiode and ICAL at the clamp and the dump
meas tran iref_v find v(iref) at=250u
meas tran ical_v find v(ical) at=250u
meas tran pd_v find v(pd) at=250u
meas tran vrst_v find v(vrst) at=250u
meas tran vclamp_v find v(vclamp) at=250u
meas tran vstart_v find v(vstart) at=250u
.endc
.end
