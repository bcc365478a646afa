tonslope ICAL regulated common gate, step response
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/build/xschem/tonslope_bias.spice
.include $ROOT/build/xschem/tonslope_steering.spice
.temp 27
vdd vdd 0 1.2
iref vdd iref 50n
rref iref 0 1g
cref iref 0 1p
xbias vdd 0 iref vbp vbpc vbn vbnc vrst vclamp vstart iramp tonslope_bias
ical ical 0 500p
rcal ical 0 1t
ccal ical 0 1p
cpd pd 0 1p
vint int 0 pwl(0 0.37 200u 0.37 201u 0.32 600u 0.32 601u 0.37)
vpdint pd_int 0 1.2
vclampc pd_clamp 0 0
vcalint cal_int 0 1.2
vdump cal_dump 0 0
xs vdd 0 pd ical vbp int vclamp pd_int pd_clamp cal_int cal_dump tonslope_steering
* step the node 50 mV down and back with pd_int and cal_int on, so the loop follows its drain
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.1u 1000u
meas tran pin0 find v(ical) at=199u
meas tran pinmin min v(ical) from=200u to=600u
meas tran pinmax max v(ical) from=200u to=600u
meas tran pin1 find v(ical) at=590u
meas tran i0 find i(vint) at=150u
meas tran imax max i(vint) from=201u to=600u
meas tran imin min i(vint) from=201u to=600u
meas tran i1 find i(vint) at=590u
wrdata loop.dat v(ical) i(vint) v(xs.cal_gate)
.endc
.end
