* tonslope node integration with the photodiode and ICAL
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/channel_fixture.sp

* six integrations of 100 us, each after the sequencer's reset (one step with the
* photodiode at the clamp, then 23 with it on the node): dark current alone, with
* 500 pA more, with ICAL on, with ICAL and 500 pA, and a calibration pair (B then A)
* on a steady background of 399 pA
* The clamp and the dump close one step after pd_int and cal_int open, as the
* sequencer's hold does.
* The first reset lasts 600 us, because ICAL's pin charges its 1 pF through the
* common gate's own 500 pA, with a time constant of 70 to 85 us, and must have settled
* before ICAL joins the node.
vrst rst_in 0 pwl(0 0 10u {vddd} 600u {vddd} 600.005u 0 716u 0 716.005u {vddd} 740u {vddd} 740.005u 0
+ 856u 0 856.005u {vddd} 880u {vddd} 880.005u 0 996u 0 996.005u {vddd} 1020u {vddd} 1020.005u 0
+ 1136u 0 1136.005u {vddd} 1160u {vddd} 1160.005u 0 1276u 0 1276.005u {vddd} 1300u {vddd} 1300.005u 0)
vpdint pd_int_in 0 pwl(0 0 577u 0 577.005u {vddd} 700u {vddd} 700.005u 0 717u 0 717.005u {vddd}
+ 840u {vddd} 840.005u 0 857u 0 857.005u {vddd} 980u {vddd} 980.005u 0 997u 0 997.005u {vddd}
+ 1120u {vddd} 1120.005u 0 1137u 0 1137.005u {vddd} 1260u {vddd} 1260.005u 0 1277u 0 1277.005u {vddd}
+ 1400u {vddd} 1400.005u 0)
vclamp pd_clamp_in 0 pwl(0 0 10u {vddd} 577u {vddd} 577.005u 0 701u 0 701.005u {vddd} 717u {vddd} 717.005u 0
+ 841u 0 841.005u {vddd} 857u {vddd} 857.005u 0 981u 0 981.005u {vddd} 997u {vddd} 997.005u 0
+ 1121u 0 1121.005u {vddd} 1137u {vddd} 1137.005u 0 1261u 0 1261.005u {vddd} 1277u {vddd} 1277.005u 0
+ 1401u 0 1401.005u {vddd})
vcalint cal_int_in 0 pwl(0 0 857u 0 857.005u {vddd} 980u {vddd} 980.005u 0 997u 0 997.005u {vddd}
+ 1120u {vddd} 1120.005u 0 1277u 0 1277.005u {vddd} 1400u {vddd} 1400.005u 0)
vdump cal_dump_in 0 pwl(0 0 10u {vddd} 857u {vddd} 857.005u 0 981u 0 981.005u {vddd} 997u {vddd}
+ 997.005u 0 1121u 0 1121.005u {vddd} 1277u {vddd} 1277.005u 0 1401u 0 1401.005u {vddd})
itest pd 0 pwl(0 0 705u 0 705.1u 500p 845u 500p 845.1u 0 985u 0 985.1u 500p 1125u 500p 1125.1u 399p)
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
tran 100n 1405u

* node fall from just after each rst fall to just after pd_int falls
meas tran dark_start find v(xchannel.xcore.int) at=600.5u
meas tran dark_stop find v(xchannel.xcore.int) at=700.9u
meas tran photo_start find v(xchannel.xcore.int) at=740.5u
meas tran photo_stop find v(xchannel.xcore.int) at=840.9u
meas tran cal_start find v(xchannel.xcore.int) at=880.5u
meas tran cal_stop find v(xchannel.xcore.int) at=980.9u
meas tran cal_photo_start find v(xchannel.xcore.int) at=1020.5u
meas tran cal_photo_stop find v(xchannel.xcore.int) at=1120.9u
meas tran background_start find v(xchannel.xcore.int) at=1160.5u
meas tran background_stop find v(xchannel.xcore.int) at=1260.9u
meas tran background_cal_start find v(xchannel.xcore.int) at=1300.5u
meas tran background_cal_stop find v(xchannel.xcore.int) at=1400.9u
let dark_drop = dark_start - dark_stop
let photo_drop = photo_start - photo_stop
let cal_drop = cal_start - cal_stop
let cal_photo_drop = cal_photo_start - cal_photo_stop
echo "dark_drop_v = $&dark_drop"
echo "photo_drop_v = $&photo_drop"
echo "cal_drop_v = $&cal_drop"
echo "cal_photo_drop_v = $&cal_photo_drop"
let background_drop = background_start - background_stop
let background_cal_drop = background_cal_start - background_cal_stop
echo "background_drop_v = $&background_drop"
echo "background_cal_drop_v = $&background_cal_drop"

* node's step at the pd_int fall alone, and with cal_int falling beside it
meas tran dark_edge_before find v(xchannel.xcore.int) at=699.9u
meas tran dark_edge_after find v(xchannel.xcore.int) at=700.5u
meas tran cal_edge_before find v(xchannel.xcore.int) at=979.9u
meas tran cal_edge_after find v(xchannel.xcore.int) at=980.5u
let dark_edge = dark_edge_after - dark_edge_before
let cal_edge = cal_edge_after - cal_edge_before
echo "dark_pd_int_edge_raw_v = $&dark_edge"
echo "cal_pd_int_edge_raw_v = $&cal_edge"

* node level just after each rst fall; current through the reset switch lowers it
echo "dark_start_v = $&dark_start"
echo "photo_start_v = $&photo_start"
echo "cal_start_v = $&cal_start"
echo "cal_photo_start_v = $&cal_photo_start"
echo "background_start_v = $&background_start"
echo "background_cal_start_v = $&background_cal_start"
.endc
.end
