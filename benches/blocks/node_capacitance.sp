* tonslope node capacitance and calibration current
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/channel_fixture.sp

* controls held: node out of reset, photodiode at the clamp, ICAL dumped, ramp in precharge
vrst rst_in 0 0
vpre ramp_pre_in 0 {vddd}
vrun ramp_run_in 0 0
vclamp pd_clamp_in 0 {vddd}
vdump cal_dump_in 0 {vddd}
vpdint pd_int_in 0 0
vcalint cal_int_in 0 0
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0
vtrim4 trim4_in 0 {vddd}

* supply levels, read back by the control block
vanalog analog_level 0 {vdd}
vdigital digital_level 0 {vddd}

* test photocurrent beside the bench's dark current
itest pd 0 0

* The probe holds the node at mid-scale and carries its current; its ac part
* gives the node's capacitance in each steering state.
vprobe xchannel.xcore.int 0 dc 0.35 ac 1

.control
set num_threads=1
* settled supplies in place of the fixture's start-up ramps
op
let supply = v(analog_level)
let logic = v(digital_level)
set supply = $&supply
set logic = $&logic
alter vsupply dc=$supply
alter vlogic dc=$logic
alter iref dc=50n

* hold the node 25 mV below vrst
op
let read_level = v(xchannel.vrst) - 0.025
set read_level = $&read_level
alter vprobe dc=$read_level
* The first operating point with the probe in place can leave the bias off
* its working point at fast_hot, so the level is taken again.
op
let read_level = v(xchannel.vrst) - 0.025
set read_level = $&read_level
alter vprobe dc=$read_level
echo "probe_v = $read_level"
let vrst_level = v(xchannel.vrst)
echo "vrst_v = $&vrst_level"

* hold: leakage drawn from the node
op
let held = -i(vprobe)
set held = $&held
echo "hold_current = $held"

* calibration current onto the held node
alter vdump dc=0
alter vcalint dc=$logic
op
let cal = -i(vprobe) - $held
echo "cal_current = $&cal"
ac lin 1 1k 1k
let cap = real(imag(-i(vprobe)) / (2 * pi * 1e3))
echo "hold_cal_cap = $&cap"
alter vcalint dc=0
alter vdump dc=$logic

* photodiode onto the node, dark current alone then with 500 pA
alter vclamp dc=0
alter vpdint dc=$logic
op
let dark = -i(vprobe) - $held
set dark = $&dark
echo "dark_path_current = $dark"
alter itest dc=500p
op
let gain = (-i(vprobe) - $held - $dark) / 500p
echo "photo_path_gain = $&gain"
alter itest dc=0

* capacitance in integration, and with ICAL on as well
ac lin 1 1k 1k
let cap = real(imag(-i(vprobe)) / (2 * pi * 1e3))
echo "integration_cap = $&cap"
alter vdump dc=0
alter vcalint dc=$logic
ac lin 1 1k 1k
let cap = real(imag(-i(vprobe)) / (2 * pi * 1e3))
echo "integration_cal_cap = $&cap"

* capacitance in hold
alter vcalint dc=0
alter vdump dc=$logic
alter vpdint dc=0
alter vclamp dc=$logic
ac lin 1 1k 1k
let cap = real(imag(-i(vprobe)) / (2 * pi * 1e3))
echo "hold_cap = $&cap"
.endc
.end
