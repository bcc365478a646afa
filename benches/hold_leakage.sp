* tonslope node hold leakage
.include $ROOT/benches/channel_fixture.sp

* controls: reset to 100 us, hold with PD at the clamp, then ICAL onto the node to size the node's capacitance
vrst rst_in 0 pwl(0 0 10u {vddd} 100u {vddd} 100.005u 0)
vpre ramp_pre_in 0 pwl(0 0 10u {vddd})
vclamp pd_clamp_in 0 pwl(0 0 10u {vddd})
vcalint cal_int_in 0 pwl(0 0 420u 0 420.005u {vddd})
vdump cal_dump_in 0 pwl(0 0 10u {vddd} 419u {vddd} 419.005u 0)
vtrim4 trim4_in 0 pwl(0 0 10u {vddd})
vpdint pd_int_in 0 0
vramprun ramp_run_in 0 0
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0

.options method=gear
.control
set num_threads=1
save v(xchannel.xcore.int)
tran 100n 520u
meas tran hold_start find v(xchannel.xcore.int) at=150u
meas tran hold_stop find v(xchannel.xcore.int) at=400u
meas tran cal_start find v(xchannel.xcore.int) at=440u
meas tran cal_stop find v(xchannel.xcore.int) at=500u
* size the node from the 500 pA ICAL slope, then take the leakage from the hold slope
let hold_slope = (hold_stop - hold_start) / 250u
let cal_slope = (cal_stop - cal_start) / 60u
let node_cap = 500p / (hold_slope - cal_slope)
let leakage = abs(hold_slope * node_cap) * 1e12
let node_cap_pf = node_cap * 1e12
let hold_drift = (hold_stop - hold_start) * 1e6
echo "node_cap_pf = $&node_cap_pf"
echo "hold_drift_uv = $&hold_drift"
echo "leakage_pa = $&leakage"
.endc
.end
