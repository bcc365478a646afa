* tonslope reads of a held node, as in a conversion
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/channel_fixture.sp

* controls on the sequencer's steps: bias settle with the node in reset, the
* 128-step ramp run of a preceding conversion's reset read from 110 us, then a
* conversion from 239 us: 24 steps of reset with the photodiode on the node from
* the second, 100 of integration, hold and settle, the 384-step signal read, the
* node reset and the 128-step reset read
vrst rst_in 0 pwl(0 0 10u {vddd} 263u {vddd} 263.005u 0 751u 0 751.005u {vddd} 775u {vddd} 775.005u 0)
vpre ramp_pre_in 0 pwl(0 0 10u {vddd} 108u {vddd} 108.005u 0 238u 0 238.005u {vddd} 365u {vddd}
+ 365.005u 0 751u 0 751.005u {vddd} 775u {vddd} 775.005u 0)
vrun ramp_run_in 0 pwl(0 0 110u 0 110.005u {vddd} 238u {vddd} 238.005u 0 367u 0 367.005u {vddd}
+ 751u {vddd} 751.005u 0 777u 0 777.005u {vddd})
vclamp pd_clamp_in 0 pwl(0 0 10u {vddd} 240u {vddd} 240.005u 0 364u 0 364.005u {vddd})
vpdint pd_int_in 0 pwl(0 0 240u 0 240.005u {vddd} 363u {vddd} 363.005u 0)
vdump cal_dump_in 0 pwl(0 0 10u {vddd})
vcalint cal_int_in 0 0
vtrim4 trim4_in 0 pwl(0 0 10u {vddd})
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0

* 500 pA lowers the held node to mid-scale. ICAL is not used, because its pin
* is still charging from the supply's start and adds several millivolts.
itest pd 0 pwl(0 0 20u 0 20.1u 500p)

.options method=gear
.control
set num_threads=1
save v(vdd) v(cmp) v(xchannel.ramp) v(xchannel.xcore.int) v(xchannel.vrst) v(xchannel.vstart)
tran 100n 905u
meas tran supply find v(vdd) at=90u
let half = supply / 2

* node 0.5 us after the first rst fall, and node, ramp and vrst at each read start
* and at each crossing
meas tran signal_cross when v(cmp)=half fall=1 td=367u
meas tran reset_cross when v(cmp)=half fall=1 td=777u
meas tran signal_node_start find v(xchannel.xcore.int) at=366.9u
meas tran signal_ramp_start find v(xchannel.ramp) at=366.9u
meas tran signal_node_cross find v(xchannel.xcore.int) when v(cmp)=half fall=1 td=367u
meas tran signal_ramp_cross find v(xchannel.ramp) when v(cmp)=half fall=1 td=367u
meas tran first_node_start find v(xchannel.xcore.int) at=263.5u
meas tran signal_vrst find v(xchannel.vrst) at=366.9u
meas tran signal_vstart find v(xchannel.vstart) at=366.9u
meas tran reset_vrst find v(xchannel.vrst) at=776.9u
meas tran reset_vstart find v(xchannel.vstart) at=776.9u
meas tran reset_node_start find v(xchannel.xcore.int) at=776.9u
meas tran reset_ramp_start find v(xchannel.ramp) at=776.9u
meas tran reset_node_cross find v(xchannel.xcore.int) when v(cmp)=half fall=1 td=777u
meas tran reset_ramp_cross find v(xchannel.ramp) when v(cmp)=half fall=1 td=777u

let signal_drop = signal_node_start - signal_node_cross
let signal_travel = signal_ramp_start - signal_ramp_cross
let reset_drop = reset_node_start - reset_node_cross
let reset_travel = reset_ramp_start - reset_ramp_cross
let follow = (signal_drop - reset_drop) / (signal_travel - reset_travel)
let signal_steps = (signal_cross - 367u) / 1u
let reset_steps = (reset_cross - 777u) / 1u
let start_difference = signal_ramp_start - reset_ramp_start
let reset_start_offset = reset_ramp_start - reset_vrst
let second_reset_step = reset_vrst - reset_node_start
let signal_node_below_vrst = reset_vrst - signal_node_start
let first_node_below_vrst = reset_vrst - first_node_start
echo "signal_node_drop_v = $&signal_drop"
echo "signal_ramp_travel_v = $&signal_travel"
echo "signal_crossing_steps = $&signal_steps"
echo "reset_node_drop_v = $&reset_drop"
echo "reset_ramp_travel_v = $&reset_travel"
echo "reset_crossing_steps = $&reset_steps"
echo "signal_node_below_vrst_v = $&signal_node_below_vrst"
echo "node_follow = $&follow"
echo "start_difference_v = $&start_difference"
echo "reset_start_offset_v = $&reset_start_offset"
echo "second_reset_step_v = $&second_reset_step"
echo "first_node_below_vrst_v = $&first_node_below_vrst"

* ramp against vstart and vrst's drift, as the channel bench reports them
let signal_ramp_below_vstart = signal_vstart - signal_ramp_start
let reset_ramp_below_vstart = reset_vstart - reset_ramp_start
let vrst_drift = reset_vrst - signal_vrst
echo "signal_ramp_below_vstart_v = $&signal_ramp_below_vstart"
echo "reset_ramp_below_vstart_v = $&reset_ramp_below_vstart"
echo "vrst_drift_v = $&vrst_drift"
.endc
.end
