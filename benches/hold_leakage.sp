* tonslope node hold leakage
.include $ROOT/spice/tonslope_core.spice
.include $ROOT/spice/tonslope_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vsupply vdd 0 pwl(0 0 10u {vdd})
vlogic vddd 0 pwl(0 0 10u {vddd})

* bench sources
iref vdd iref pwl(0 0 10u 50n)
rref iref 0 1g
cref iref 0 1p
* dark current, 2 pA at 70 C halving every 10 C
bpd pd 0 i = 2p * pow(2, (temper - 70) / 10)
cpd pd 0 1p
ical ical 0 500p
rcal ical 0 1t
ccal ical 0 1p

* controls: reset to 100 us, hold with PD at the clamp, then ICAL onto the node to size the node's capacitance
vrst rst_in 0 pwl(0 0 10u {vddd} 100u {vddd} 100.005u 0)
vpre ramp_pre_in 0 pwl(0 0 10u {vddd})
vclamp pd_clamp_in 0 pwl(0 0 10u {vddd})
vcalint cal_int_in 0 pwl(0 0 420u 0 420.005u {vddd})
vdump cal_dump_in 0 pwl(0 0 10u {vddd} 419u {vddd} 419.005u 0)
vtrim4 trim4_in 0 pwl(0 0 10u {vddd})
xbrst rst rst_in vddd 0 sg13g2_buf_1
xbpre ramp_pre ramp_pre_in vddd 0 sg13g2_buf_1
xbrun ramp_run 0 vddd 0 sg13g2_buf_1
xbclamp pd_clamp pd_clamp_in vddd 0 sg13g2_buf_1
xbpdint pd_int 0 vddd 0 sg13g2_buf_1
xbcalint cal_int cal_int_in vddd 0 sg13g2_buf_1
xbdump cal_dump cal_dump_in vddd 0 sg13g2_buf_1
xbtrim0 trim0 0 vddd 0 sg13g2_buf_1
xbtrim1 trim1 0 vddd 0 sg13g2_buf_1
xbtrim2 trim2 0 vddd 0 sg13g2_buf_1
xbtrim3 trim3 0 vddd 0 sg13g2_buf_1
xbtrim4 trim4 trim4_in vddd 0 sg13g2_buf_1

* channel and its comparator load
xchannel vdd 0 iref pd ical rst pd_int pd_clamp cal_int cal_dump ramp_pre ramp_run
+ trim0 trim1 trim2 trim3 trim4 cmp tonslope_channel
xbcmp cmp_out cmp vddd 0 sg13g2_buf_1

.options method=gear
.control
set num_threads=1
save v(xchannel.xcore.int)
tran 100n 520u
meas tran hold_start find v(xchannel.xcore.int) at=150u
meas tran hold_stop find v(xchannel.xcore.int) at=400u
meas tran cal_start find v(xchannel.xcore.int) at=440u
meas tran cal_stop find v(xchannel.xcore.int) at=500u
* size the node from the 500 pA ICAL slope, then take the leakage from the hold slope
let hold_slope = (hold_stop - hold_start) / 250u
let cal_slope = (cal_stop - cal_start) / 60u
let node_cap = 500p / (hold_slope - cal_slope)
let leakage = abs(hold_slope * node_cap) * 1e12
let node_cap_pf = node_cap * 1e12
let hold_drift = (hold_stop - hold_start) * 1e6
echo "node_cap_pf = $&node_cap_pf"
echo "hold_drift_uv = $&hold_drift"
echo "leakage_pa = $&leakage"
.endc
.end
