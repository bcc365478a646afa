* tonslope node leakage in the hold
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/bench_sources.sp

* The channel's blocks, with the core's vrst taken through an ammeter so that
* the reset switch's share of the leakage can be told from the rest.
xbias vdd 0 iref vbp vbpc vbn vbnc vrst vclamp vstart iramp ramp_run tonslope_bias
xramp vdd 0 iramp vstart vbnc ramp_pre ramp_run trim0 trim1 trim2 trim3 trim4 ramp tonslope_ramp
vresetpath vrst vrst_core 0
xcore vdd 0 pd ical vbp vbpc vbnc vrst_core vclamp ramp rst pd_int pd_clamp cal_int cal_dump cmp
+ tonslope_core

* controls in the hold: node out of reset, photodiode and ICAL at the clamp, ramp in
* precharge above the node, so the comparator's int side carries the whole tail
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

* the probe holds the node and carries its leakage
vprobe xcore.int 0 dc 0.35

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
alter ical dc=500p

* node at vrst, then 50 mV below it, each level taken twice because the first
* operating point with the probe in place can leave the bias off its working point
foreach level 0 0.05
  op
  let read_level = v(vrst) - $level
  set read_level = $&read_level
  alter vprobe dc=$read_level
  op
  let read_level = v(vrst) - $level
  set read_level = $&read_level
  alter vprobe dc=$read_level
  op
  let below = v(vrst) - v(xcore.int)
  let drawn = -i(vprobe)
  let reset_path = -i(vresetpath)
  let rest = drawn - reset_path
  if $level = 0
    echo "leak_level_at_vrst_v = $&below"
    echo "leak_at_vrst = $&drawn"
    echo "leak_reset_at_vrst = $&reset_path"
    echo "leak_rest_at_vrst = $&rest"
  else
    echo "leak_level_below_v = $&below"
    echo "leak_below_vrst = $&drawn"
    echo "leak_reset_below_vrst = $&reset_path"
    echo "leak_rest_below_vrst = $&rest"
  end
end
.endc
.end
