tonslope comparator delay on a falling ramp

.param vdd=1.2
.csparam vdd={vdd}
.options method=gear reltol=1e-4 noinit

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include build/xschem/tonslope_bias.spice
.include build/xschem/tonslope_comparator.spice

* supplies, the comparator on its own source
vdd vdd 0 {vdd}
vdd_comparator vdd_comparator 0 {vdd}
iref vdd iref 50n
rref iref 0 1g
cref iref 0 1p
* ramp_run high, as in a read
xbias vdd 0 iref vbp vbpc vbn vbnc vrst vclamp vstart iramp vdd tonslope_bias

* int held at vrst, ramp from 12.5 mV above it falling at 196 uV/us
vint int vrst 0
vramp ramp vrst PWL(0 12.5m 20u 12.5m 148u -12.588m)
xcomparator vdd_comparator 0 ramp int vbp vbpc out tonslope_comparator
xbuffer buffered out vdd 0 sg13g2_buf_1

.control
set num_threads=1
let half = vdd/2

* static trip with the ramp held at its start
echo "comparator_delay: static trip"
dc vint 7.5m 17.5m 2u
let offset = v(int) - v(ramp)
meas dc trip find offset when v(out)=half
set trip = $&trip

* ramp crossing
echo "comparator_delay: transient"
tran 50n 160u
let difference = v(ramp) - v(int)
meas tran crossing when difference=0 fall=1
meas tran fall when v(out)=half fall=1
meas tran current avg i(vdd_comparator) from=1u to=160u
meas tran current_high avg i(vdd_comparator) from=1u to=80u

* report
let delay_us = (fall - crossing)*1e6
let dynamic_us = delay_us - $trip/196e-6
let offset_uv = $trip*1e6
let supply_na = -current*1e9
let supply_high_na = -current_high*1e9
echo "offset_uv = $&offset_uv"
echo "delay_us = $&delay_us"
echo "dynamic_delay_us = $&dynamic_us"
echo "supply_na = $&supply_na"
echo "supply_before_crossing_na = $&supply_high_na"
.endc

.end
