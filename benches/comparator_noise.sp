tonslope comparator input noise, drawn core
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam vdd={vdd}
* KLU is not reliable in .noise, so keep the Sparse solver
.options sparse

* supplies and reference
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
iref vdd iref 50n
rref iref 0 1g
cref iref 0 1p
xbias vdd 0 iref vbp vbpc vbn vbnc vrst vclamp vstart iramp tonslope_bias

* photodiode and calibration current
bpd pd 0 i = 2p * pow(2, (temper - 70) / 10)
cpd pd 0 1p
ical ical 0 500p
rcal ical 0 1t
ccal ical 0 1p

* controls in the reset: node on vrst, photodiode and ICAL on vclamp
vrst rst_in 0 {vddd}
vclamp pd_clamp_in 0 {vddd}
vdump cal_dump_in 0 {vddd}
vpdint pd_int_in 0 0
vcalint cal_int_in 0 0
xbrst rst rst_in vddd 0 sg13g2_buf_1
xbpdint pd_int pd_int_in vddd 0 sg13g2_buf_1
xbclamp pd_clamp pd_clamp_in vddd 0 sg13g2_buf_1
xbcalint cal_int cal_int_in vddd 0 sg13g2_buf_1
xbdump cal_dump cal_dump_in vddd 0 sg13g2_buf_1

* offset and noise source in series with the core's vrst, which the reset switch
* passes to int, while ramp sits on the bias's vrst
vint vrst_core vrst 0 ac 1
vramp ramp vrst 0
xcore vdd 0 pd ical vbp vbpc vbnc vrst_core vclamp ramp rst pd_int pd_clamp cal_int cal_dump cmp_out
+ tonslope_core
xbcmp cmp cmp_out vddd 0 sg13g2_buf_1

.control
set num_threads=1
* The operating point at the trip falls back to a transient op, whose default
* 10 us leaves the nA bias unsettled, so it runs for 2 ms.
optran 1 1 1 1u 2m 0
let half = vdd/2
echo "comparator_noise: estimate from .noise"

* find the trip point of cmp_out in one sweep from well below it
* A sweep that starts near the trip fails to converge there, and its fallback
* leaves the bias unsettled, so the whole range is swept in 1 uV steps.
echo "comparator_noise: searching the trip point"
dc vint -5m 5m 1u
let offset = v(xcore.int) - v(ramp)
let drive = v(vrst_core) - v(vrst)
meas dc offset_at_trip find offset when v(cmp_out)=half
meas dc source find drive when v(cmp_out)=half
meas dc stage1_sweep find v(xcore.xcomparator_stage1) when v(cmp_out)=half
meas dc vrst_sweep find v(vrst) when v(cmp_out)=half
set trip = $&offset_at_trip
set source = $&source
set stage1_sweep = $&stage1_sweep
set vrst_sweep = $&vrst_sweep

* operating point at the trip
alter vint dc = $source
op
set stage1_v = $&v(xcore.xcomparator_stage1)
set mirror_v = $&v(xcore.xcomparator_mirror)
set output_v = $&v(cmp_out)
let vrst_error = (v(vrst) - $vrst_sweep) * 1e6
let stage1_error = (v(xcore.xcomparator_stage1) - $stage1_sweep) * 1e3
set vrst_error = $&vrst_error
set stage1_error = $&stage1_error
let switch_drop = (v(vrst_core) - v(xcore.int)) * 1e6
set switch_drop = $&switch_drop

* gain and pole of the first stage, and the switch's pole from int's phase at 1 MHz
echo "comparator_noise: small-signal gain"
ac dec 20 100 100Meg
let gain_db = vdb(xcore.xcomparator_stage1)
meas ac gain_low find gain_db at=100
let corner_db = gain_low - 3
meas ac pole when gain_db=corner_db fall=1
let switch_transfer = v(xcore.int)/v(vrst_core)
let switch_ratio = -real(switch_transfer)/imag(switch_transfer)
meas ac switch_ratio_1meg find switch_ratio at=1Meg
set gain_db = $&gain_low
set pole = $&pole
let switch_pole = 1Meg*switch_ratio_1meg
set switch_pole = $&switch_pole

* noise at the first-stage output, referred through the low-frequency gain
* ngspice has no periodic noise analysis and its devices are silent in transient,
* so the figure is a small-signal estimate at the trip point.
* The band is the first stage's own pole, because stage two and the inverter
* are much faster, so the integral up to 100 MHz covers pi/2 times the pole.
* The lower edge of 100 Hz is below 1/(2 pi T) for the 0.2 to 0.6 ms between
* the reset and signal crossings, where double sampling removes the noise.
* The reset switch only stands in for the node here and is off in the reads.
* Its noise stays in the figure, because Magic numbers the extracted devices
* anew with each layout change; its pole with the node lies far above the band.
echo "comparator_noise: noise"
noise v(xcore.xcomparator_stage1) vint dec 20 100 100Meg 1
setplot previous
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let density = inoise_spectrum[40]
let total = integ(onoise_spectrum^2)
let noise_uv = sqrt(total[length(total)-1])/gain*1e6
let noise_lsb = noise_uv/195.3
set density = $&density

* report
let trip_uv = $trip*1e6
let pole_khz = $pole/1e3
let switch_pole_mhz = $switch_pole/1e6
let density_nv = $density*1e9
echo "trip_offset_uv = $&trip_uv"
echo "output_at_trip_v = $output_v"
echo "op_less_sweep_vrst_uv = $vrst_error"
echo "op_less_sweep_stage1_mv = $stage1_error"
echo "switch_drop_uv = $switch_drop"
echo "stage1_v = $stage1_v"
echo "mirror_v = $mirror_v"
echo "stage1_gain_db = $gain_db"
echo "pole_khz = $&pole_khz"
echo "density_10khz_nv = $&density_nv"
echo "switch_pole_mhz = $&switch_pole_mhz"
echo "input_noise_uv = $&noise_uv"
echo "input_noise_lsb = $&noise_lsb"
.endc

.end
