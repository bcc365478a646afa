* tonslope ramp travel over a whole signal read
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/channel_fixture.sp

* one conversion on the sequencer's steps up to the end of the signal read: reset
* to 100 us, integration to 200 us, hold and settle, then the 384-step read from
* 204 us. 2.2 nA lowers the node about 110 mV, below the ramp's lowest level at
* any word, so the comparator never flips and the ramp sees the load it has before
* every crossing.
vrst rst_in 0 pwl(0 0 10u {vddd} 100u {vddd} 100.005u 0)
vpre ramp_pre_in 0 pwl(0 0 10u {vddd} 202u {vddd} 202.005u 0)
vrun ramp_run_in 0 pwl(0 0 204u 0 204.005u {vddd})
vclamp pd_clamp_in 0 pwl(0 0 10u {vddd} 77u {vddd} 77.005u 0 201u 0 201.005u {vddd})
vpdint pd_int_in 0 pwl(0 0 77u 0 77.005u {vddd} 200u {vddd} 200.005u 0)
vdump cal_dump_in 0 pwl(0 0 10u {vddd})
vcalint cal_int_in 0 0
itest pd 0 2.2n

* trim word, which the block runs set to the model's first pick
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

.options method=gear
.control
set num_threads=1
save v(vdd) v(cmp) v(xchannel.ramp) v(xchannel.xcore.int) v(trim0_in) v(trim1_in) v(trim2_in) v(trim3_in) v(trim4_in)
tran 100n 589u
meas tran supply find v(vdd) at=90u
meas tran trim0_level find v(trim0_in) at=90u
meas tran trim1_level find v(trim1_in) at=90u
meas tran trim2_level find v(trim2_in) at=90u
meas tran trim3_level find v(trim3_in) at=90u
meas tran trim4_level find v(trim4_in) at=90u
let word = (trim0_level + 2 * trim1_level + 4 * trim2_level + 8 * trim3_level + 16 * trim4_level) / supply
echo "trim_word = $&word"

* ramp's fall from its start at each clock edge of the read, where the counter samples cmp
meas tran ramp_start find v(xchannel.ramp) at=203.9u
let step = 1
while step < 385
  let at = 204u + step * 1u
  meas tran ramp_level find v(xchannel.ramp) at=$&at
  let travel = ramp_start - ramp_level
  echo "ramp_travel_$&step = $&travel"
  let step = step + 1
end

* the node must stay below the ramp to the read's end, and cmp high
meas tran node_end find v(xchannel.xcore.int) at=588u
meas tran cmp_low min v(cmp) from=205u to=588u
let clearance = ramp_level - node_end
let cmp_share = cmp_low / supply
echo "clearance_v = $&clearance"
echo "cmp_low_share = $&cmp_share"
.endc
.end
