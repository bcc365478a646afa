* tonslope node integration with the photodiode and ICAL
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/channel_fixture.sp

* four integrations of 100 us, each after the sequencer's reset (one step with the
* photodiode at the clamp, then 23 with it on the node): dark current alone, with
* 500 pA more, with ICAL on, and with ICAL and 500 pA
vrst rst_in 0 pwl(0 0 10u {vddd} 100u {vddd} 100.005u 0 216u 0 216.005u {vddd} 240u {vddd} 240.005u 0
+ 356u 0 356.005u {vddd} 380u {vddd} 380.005u 0 496u 0 496.005u {vddd} 520u {vddd} 520.005u 0)
vpdint pd_int_in 0 pwl(0 0 77u 0 77.005u {vddd} 200u {vddd} 200.005u 0 217u 0 217.005u {vddd}
+ 340u {vddd} 340.005u 0 357u 0 357.005u {vddd} 480u {vddd} 480.005u 0 497u 0 497.005u {vddd}
+ 620u {vddd} 620.005u 0)
vclamp pd_clamp_in 0 pwl(0 0 10u {vddd} 77u {vddd} 77.005u 0 200u 0 200.005u {vddd} 217u {vddd} 217.005u 0
+ 340u 0 340.005u {vddd} 357u {vddd} 357.005u 0 480u 0 480.005u {vddd} 497u {vddd} 497.005u 0
+ 620u 0 620.005u {vddd})
vcalint cal_int_in 0 pwl(0 0 357u 0 357.005u {vddd} 480u {vddd} 480.005u 0 497u 0 497.005u {vddd}
+ 620u {vddd} 620.005u 0)
vdump cal_dump_in 0 pwl(0 0 10u {vddd} 357u {vddd} 357.005u 0 480u 0 480.005u {vddd} 497u {vddd}
+ 497.005u 0 620u 0 620.005u {vddd})
itest pd 0 pwl(0 0 205u 0 205.1u 500p 345u 500p 345.1u 0 485u 0 485.1u 500p)
vpre ramp_pre_in 0 pwl(0 0 10u {vddd})
vrun ramp_run_in 0 0
vtrim4 trim4_in 0 pwl(0 0 10u {vddd})
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0

.options method=gear
.control
set num_threads=1
save v(xchannel.xcore.int)
tran 100n 625u

* node fall from just after each rst fall to just after pd_int falls
meas tran dark_start find v(xchannel.xcore.int) at=100.5u
meas tran dark_stop find v(xchannel.xcore.int) at=201u
meas tran photo_start find v(xchannel.xcore.int) at=240.5u
meas tran photo_stop find v(xchannel.xcore.int) at=341u
meas tran cal_start find v(xchannel.xcore.int) at=380.5u
meas tran cal_stop find v(xchannel.xcore.int) at=481u
meas tran cal_photo_start find v(xchannel.xcore.int) at=520.5u
meas tran cal_photo_stop find v(xchannel.xcore.int) at=621u
let dark_drop = dark_start - dark_stop
let photo_drop = photo_start - photo_stop
let cal_drop = cal_start - cal_stop
let cal_photo_drop = cal_photo_start - cal_photo_stop
echo "dark_drop_v = $&dark_drop"
echo "photo_drop_v = $&photo_drop"
echo "cal_drop_v = $&cal_drop"
echo "cal_photo_drop_v = $&cal_photo_drop"

* node level just after each rst fall; current through the reset switch lowers it
echo "dark_start_v = $&dark_start"
echo "photo_start_v = $&photo_start"
echo "cal_start_v = $&cal_start"
echo "cal_photo_start_v = $&cal_photo_start"
.endc
.end
