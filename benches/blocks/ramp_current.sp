* tonslope ramp current at each trim bit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/channel_fixture.sp

* controls held: node in reset, photodiode at the clamp, ramp running into a probe
vrst rst_in 0 {vddd}
vpre ramp_pre_in 0 0
vrun ramp_run_in 0 {vddd}
vclamp pd_clamp_in 0 {vddd}
vdump cal_dump_in 0 {vddd}
vpdint pd_int_in 0 0
vcalint cal_int_in 0 0
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0
vtrim4 trim4_in 0 0

* supply levels, read back by the control block
vanalog analog_level 0 {vdd}
vdigital digital_level 0 {vddd}

* The probe holds the ramp at a mid-scale level and carries its current; its
* ac part gives the ramp's capacitance, comparator gate included.
vprobe xchannel.ramp 0 dc 0.35 ac 1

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

* levels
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
op
let vrst_v = v(xchannel.vrst)
let vstart_v = v(xchannel.vstart)
echo "vrst_v = $&vrst_v"
echo "vstart_v = $&vstart_v"
echo "probe_v = $read_level"

* ramp current at trim 0, each bit alone and all bits
let current = -i(vprobe)
echo "ramp_current_trim0 = $&current"
foreach bit 0 1 2 3 4
  alter vtrim$bit dc=$logic
  op
  let current = -i(vprobe)
  echo "ramp_current_bit$bit = $&current"
  alter vtrim$bit dc=0
end
foreach bit 0 1 2 3 4
  alter vtrim$bit dc=$logic
end
op
let current = -i(vprobe)
echo "ramp_current_trim31 = $&current"

* ramp capacitance at 1 kHz, trim 16
foreach bit 0 1 2 3
  alter vtrim$bit dc=0
end
ac lin 1 1k 1k
let ramp_cap = imag(-i(vprobe)) / (2 * pi * 1e3)
let ramp_cap = real(ramp_cap)
echo "ramp_cap = $&ramp_cap"
.endc
.end
