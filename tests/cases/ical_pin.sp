tonslope ICAL pin against its drain

.param vdd=1.2
.csparam vdd={vdd}
.options method=gear reltol=1e-4

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include build/xschem/tonslope_bias.spice
.include build/xschem/tonslope_steering.spice

* supplies and bias
vdd vdd 0 {vdd}
iref vdd iref 50n
rref iref 0 1g
cref iref 0 1p
* ramp_run low, as in the integration
xbias vdd 0 iref vbp vbpc vbn vbnc vrst vclamp vstart iramp 0 tonslope_bias

* ICAL as in the benches
ical ical 0 500p
rcal ical 0 1t
ccal ical 0 1p
cpd pd 0 1p

* node stepped 50 mV down and back, with ICAL steered to it
vint int 0 pwl(0 0.37 200u 0.37 201u 0.32 600u 0.32 601u 0.37)
vpdint pd_int 0 {vdd}
vclampc pd_clamp 0 0
vcalint cal_int 0 {vdd}
vdump cal_dump 0 0
xs vdd 0 pd ical vbp int vclamp pd_int pd_clamp cal_int cal_dump tonslope_steering

.control
set num_threads=1
tran 0.1u 1000u

* pin and delivered current before, during and after the step
meas tran pin_high find v(ical) at=199u
meas tran pin_low find v(ical) at=590u
meas tran pin_back find v(ical) at=990u
meas tran gate find v(xs.cal_gate) at=199u
meas tran current_high find i(vint) at=199u
meas tran current_low find i(vint) at=590u
let pin_move_uv = (pin_high - pin_low)*1e6
let pin_cap_ff = 1e15*1e-12*(pin_high - pin_low)/0.05
echo "pin_move_uv = $&pin_move_uv"
echo "pin_cap_on_node_ff = $&pin_cap_ff"
.endc
.end
