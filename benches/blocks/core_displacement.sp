* tonslope held node displacement while the ramp runs
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/channel_fixture.sp

* controls: bias settle, node reset and precharge to 98 us, a read of the node at
* vrst, then ICAL lowers the held node by about 14 mV during the second precharge,
* and a second read
vrst rst_in 0 pwl(0 0 10u {vddd} 98u {vddd} 98.005u 0)
vpre ramp_pre_in 0 pwl(0 0 10u {vddd} 98u {vddd} 98.005u 0 200.5u 0 200.505u {vddd} 243u {vddd} 243.005u 0)
vrun ramp_run_in 0 pwl(0 0 100u 0 100.005u {vddd} 200u {vddd} 200.005u 0 245u 0 245.005u {vddd})
vclamp pd_clamp_in 0 pwl(0 0 10u {vddd})
vdump cal_dump_in 0 pwl(0 0 10u {vddd} 201u {vddd} 201.005u 0 231u 0 231.005u {vddd})
vcalint cal_int_in 0 pwl(0 0 201.5u 0 201.505u {vddd} 230.5u {vddd} 230.505u 0)
vtrim4 trim4_in 0 pwl(0 0 10u {vddd})
vpdint pd_int_in 0 0
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0

.options method=gear
.control
set num_threads=1
save v(vdd) v(cmp) v(xchannel.ramp) v(xchannel.xcore.int)
tran 100n 520u
meas tran supply find v(vdd) at=90u
let half = supply / 2

* node and ramp at each read start and at each crossing
meas tran first_cross when v(cmp)=half fall=1 td=100u
meas tran second_cross when v(cmp)=half fall=1 td=245u
meas tran first_node_start find v(xchannel.xcore.int) at=99.9u
meas tran first_ramp_start find v(xchannel.ramp) at=99.9u
meas tran first_node_cross find v(xchannel.xcore.int) when v(cmp)=half fall=1 td=100u
meas tran first_ramp_cross find v(xchannel.ramp) when v(cmp)=half fall=1 td=100u
meas tran second_node_start find v(xchannel.xcore.int) at=244.9u
meas tran second_ramp_start find v(xchannel.ramp) at=244.9u
meas tran second_node_cross find v(xchannel.xcore.int) when v(cmp)=half fall=1 td=245u
meas tran second_ramp_cross find v(xchannel.ramp) when v(cmp)=half fall=1 td=245u

let first_drop = first_node_start - first_node_cross
let first_travel = first_ramp_start - first_ramp_cross
let second_drop = second_node_start - second_node_cross
let second_travel = second_ramp_start - second_ramp_cross
let follow = (second_drop - first_drop) / (second_travel - first_travel)
let first_steps = (first_cross - 100u) / 1u
let second_steps = (second_cross - 245u) / 1u
echo "first_node_drop_v = $&first_drop"
echo "first_ramp_travel_v = $&first_travel"
echo "first_crossing_steps = $&first_steps"
echo "second_node_drop_v = $&second_drop"
echo "second_ramp_travel_v = $&second_travel"
echo "second_crossing_steps = $&second_steps"
echo "node_follow = $&follow"
.endc
.end
