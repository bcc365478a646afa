* tonslope node integration with the photodiode and ICAL
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/channel_fixture.sp

* four integrations of 100 us, each after a 30 us reset with the photodiode on the node:
* dark current alone, with 500 pA more, with ICAL on, and with ICAL and 500 pA
vrst rst_in 0 pwl(0 0 10u {vddd} 100u {vddd} 100.005u 0 210u 0 210.005u {vddd} 240u {vddd} 240.005u 0
+ 350u 0 350.005u {vddd} 380u {vddd} 380.005u 0 490u 0 490.005u {vddd} 520u {vddd} 520.005u 0)
vpdint pd_int_in 0 pwl(0 0 70u 0 70.005u {vddd} 200u {vddd} 200.005u 0 210u 0 210.005u {vddd}
+ 340u {vddd} 340.005u 0 350u 0 350.005u {vddd} 480u {vddd} 480.005u 0 490u 0 490.005u {vddd}
+ 620u {vddd} 620.005u 0)
vclamp pd_clamp_in 0 pwl(0 0 10u {vddd} 69u {vddd} 69.005u 0 201u 0 201.005u {vddd} 209u {vddd} 209.005u 0
+ 341u 0 341.005u {vddd} 349u {vddd} 349.005u 0 481u 0 481.005u {vddd} 489u {vddd} 489.005u 0
+ 621u 0 621.005u {vddd})
vcalint cal_int_in 0 pwl(0 0 350u 0 350.005u {vddd} 480u {vddd} 480.005u 0 490u 0 490.005u {vddd}
+ 620u {vddd} 620.005u 0)
vdump cal_dump_in 0 pwl(0 0 10u {vddd} 349u {vddd} 349.005u 0 481u 0 481.005u {vddd} 489u {vddd}
+ 489.005u 0 621u 0 621.005u {vddd})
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
.endc
.end
