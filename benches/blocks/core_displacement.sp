* tonslope reads of a held node, as in a conversion
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/channel_fixture.sp

* controls on the sequencer's steps for two conversions of 667 steps, from 76 us
* and 743 us, the first of them dark and discarded as in the channel: 24 steps of
* reset with the photodiode on the node from the second, 100 of integration, hold
* and settle, the 384-step signal read, the node reset and the 128-step reset read.
* vrst and vstart recover from the first conversion for hundreds of microseconds,
* so the second starts from the levels that a conversion leaves.
vrst rst_in 0 pwl(0 0 10u {vddd} 100u {vddd} 100.005u 0 588u 0 588.005u {vddd} 612u {vddd}
+ 612.005u 0 743u 0 743.005u {vddd} 767u {vddd} 767.005u 0 1255u 0 1255.005u {vddd} 1279u {vddd}
+ 1279.005u 0)
vpre ramp_pre_in 0 pwl(0 0 10u {vddd} 202u {vddd} 202.005u 0 588u 0 588.005u {vddd} 612u {vddd}
+ 612.005u 0 742u 0 742.005u {vddd} 869u {vddd} 869.005u 0 1255u 0 1255.005u {vddd} 1279u {vddd}
+ 1279.005u 0)
vrun ramp_run_in 0 pwl(0 0 204u 0 204.005u {vddd} 588u {vddd} 588.005u 0 614u 0 614.005u {vddd}
+ 742u {vddd} 742.005u 0 871u 0 871.005u {vddd} 1255u {vddd} 1255.005u 0 1281u 0 1281.005u {vddd})
vclamp pd_clamp_in 0 pwl(0 0 10u {vddd} 77u {vddd} 77.005u 0 201u 0 201.005u {vddd} 744u {vddd}
+ 744.005u 0 868u 0 868.005u {vddd})
vpdint pd_int_in 0 pwl(0 0 77u 0 77.005u {vddd} 200u {vddd} 200.005u 0 744u 0 744.005u {vddd}
+ 867u {vddd} 867.005u 0)
vdump cal_dump_in 0 pwl(0 0 10u {vddd})
vcalint cal_int_in 0 0

* trim word, which the block runs set to the model's first pick, because vrst and
* vstart recover from a conversion by amounts that depend on the ramp's current
.param trim=16
.param bit0={trim - 2*floor(trim/2)}
.param bit1={floor(trim/2) - 2*floor(trim/4)}
.param bit2={floor(trim/4) - 2*floor(trim/8)}
.param bit3={floor(trim/8) - 2*floor(trim/16)}
.param bit4={floor(trim/16) - 2*floor(trim/32)}
vtrim0 trim0_in 0 pwl(0 0 10u {vddd*bit0})
vtrim1 trim1_in 0 pwl(0 0 10u {vddd*bit1})
vtrim2 trim2_in 0 pwl(0 0 10u {vddd*bit2})
vtrim3 trim3_in 0 pwl(0 0 10u {vddd*bit3})
vtrim4 trim4_in 0 pwl(0 0 10u {vddd*bit4})

* 500 pA in the second conversion lowers the held node to mid-scale. ICAL is not
* used, because its pin is still charging from the supply's start and adds
* several millivolts.
itest pd 0 pwl(0 0 650u 0 650.1u 500p)

.options method=gear
.control
set num_threads=1
save v(vdd) v(cmp) v(xchannel.ramp) v(xchannel.xcore.int) v(xchannel.vrst) v(xchannel.vstart) v(trim0_in) v(trim1_in) v(trim2_in) v(trim3_in) v(trim4_in)
tran 100n 1409u
meas tran supply find v(vdd) at=90u
meas tran trim0_level find v(trim0_in) at=90u
meas tran trim1_level find v(trim1_in) at=90u
meas tran trim2_level find v(trim2_in) at=90u
meas tran trim3_level find v(trim3_in) at=90u
meas tran trim4_level find v(trim4_in) at=90u
let half = supply / 2

* node 0.5 us after the first rst fall, and node, ramp and vrst at each read start
* and at each crossing
meas tran signal_cross when v(cmp)=half fall=1 td=871u
meas tran reset_cross when v(cmp)=half fall=1 td=1281u
meas tran signal_node_start find v(xchannel.xcore.int) at=870.9u
meas tran signal_ramp_start find v(xchannel.ramp) at=870.9u
meas tran signal_ramp_early find v(xchannel.ramp) at=876u
meas tran signal_node_cross find v(xchannel.xcore.int) when v(cmp)=half fall=1 td=871u
meas tran signal_ramp_cross find v(xchannel.ramp) when v(cmp)=half fall=1 td=871u
meas tran first_node_start find v(xchannel.xcore.int) at=767.5u
meas tran signal_vrst find v(xchannel.vrst) at=870.9u
meas tran signal_vstart find v(xchannel.vstart) at=870.9u
meas tran reset_vrst find v(xchannel.vrst) at=1280.9u
meas tran reset_vstart find v(xchannel.vstart) at=1280.9u
meas tran reset_node_start find v(xchannel.xcore.int) at=1280.9u
meas tran reset_ramp_start find v(xchannel.ramp) at=1280.9u
meas tran reset_node_cross find v(xchannel.xcore.int) when v(cmp)=half fall=1 td=1281u
meas tran reset_ramp_cross find v(xchannel.ramp) when v(cmp)=half fall=1 td=1281u

let signal_drop = signal_node_start - signal_node_cross
let signal_travel = signal_ramp_start - signal_ramp_cross
let reset_drop = reset_node_start - reset_node_cross
let reset_travel = reset_ramp_start - reset_ramp_cross
let follow = (signal_drop - reset_drop) / (signal_travel - reset_travel)
let signal_steps = (signal_cross - 871u) / 1u
let reset_steps = (reset_cross - 1281u) / 1u
let start_difference = signal_ramp_start - reset_ramp_start
let ramp_slope = (signal_ramp_early - signal_ramp_cross) / ((signal_cross - 876u) / 1u)
let reset_start_offset = reset_ramp_start - reset_vrst
let second_reset_step = reset_vrst - reset_node_start
let signal_node_below_vrst = reset_vrst - signal_node_start
let first_node_below_vrst = reset_vrst - first_node_start
let word = (trim0_level + 2 * trim1_level + 4 * trim2_level + 8 * trim3_level + 16 * trim4_level) / supply
echo "trim_word = $&word"
echo "signal_node_drop_v = $&signal_drop"
echo "signal_ramp_travel_v = $&signal_travel"
echo "signal_crossing_steps = $&signal_steps"
echo "reset_node_drop_v = $&reset_drop"
echo "reset_ramp_travel_v = $&reset_travel"
echo "reset_crossing_steps = $&reset_steps"
echo "signal_node_below_vrst_v = $&signal_node_below_vrst"
echo "node_follow = $&follow"
echo "ramp_slope_v = $&ramp_slope"
echo "start_difference_v = $&start_difference"
echo "reset_start_offset_v = $&reset_start_offset"
echo "second_reset_step_v = $&second_reset_step"
echo "first_node_below_vrst_v = $&first_node_below_vrst"

* node at each edge of the second conversion: before and after each rst fall and
* the pd_int fall, and its residue against vrst before each rst fall
meas tran first_reset_before find v(xchannel.xcore.int) at=766.9u
meas tran first_reset_vrst find v(xchannel.vrst) at=766.9u
meas tran pd_int_before find v(xchannel.xcore.int) at=866.9u
meas tran pd_int_after find v(xchannel.xcore.int) at=867.5u
meas tran second_reset_before find v(xchannel.xcore.int) at=1278.9u
meas tran second_reset_vrst find v(xchannel.vrst) at=1278.9u
meas tran second_reset_after find v(xchannel.xcore.int) at=1279.5u
let first_residue = first_reset_before - first_reset_vrst
let first_edge = first_node_start - first_reset_before
let pd_int_edge = pd_int_after - pd_int_before
let second_residue = second_reset_before - second_reset_vrst
let second_edge = second_reset_after - second_reset_before
echo "first_reset_residue_v = $&first_residue"
echo "first_reset_edge_raw_v = $&first_edge"
echo "pd_int_edge_raw_v = $&pd_int_edge"
echo "second_reset_residue_v = $&second_residue"
echo "second_reset_edge_v = $&second_edge"

* ramp against vstart and vrst's drift, as the channel bench reports them
let signal_ramp_below_vstart = signal_vstart - signal_ramp_start
let reset_ramp_below_vstart = reset_vstart - reset_ramp_start
let vrst_drift = reset_vrst - signal_vrst
echo "signal_ramp_below_vstart_v = $&signal_ramp_below_vstart"
echo "reset_ramp_below_vstart_v = $&reset_ramp_below_vstart"
echo "vrst_drift_v = $&vrst_drift"
.endc
.end
