tonslope comparator input noise, drawn core

.csparam vdd={vdd}
* KLU is not reliable in .noise, so keep the Sparse solver
.options sparse

* the bench sources, whose start-up ramps are replaced by settled levels below
.include $ROOT/benches/bench_sources.sp
.csparam vddd={vddd}

* controls in the reset: node on vrst, photodiode and ICAL on vclamp, ramp parked
vrst rst_in 0 {vddd}
vclamp pd_clamp_in 0 {vddd}
vdump cal_dump_in 0 {vddd}
vpdint pd_int_in 0 0
vcalint cal_int_in 0 0
vpre ramp_pre_in 0 0
vrun ramp_run_in 0 0
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0
vtrim4 trim4_in 0 0

* offset and noise source in series with the core's vrst, which the reset switch
* passes to int, while ramp sits on the bias's vrst
xbias vdd 0 iref vbp vbpc vbn vbnc vrst vclamp vstart iramp ramp_run tonslope_bias
vint vrst_core vrst 0 ac 1
vramp ramp vrst 0
xcore vdd 0 pd ical vbp vbpc vbnc vrst_core vclamp ramp rst pd_int pd_clamp cal_int cal_dump cmp
+ tonslope_core

.control
set num_threads=1
alter vsupply dc=$&vdd
alter vlogic dc=$&vddd
alter iref dc=50n
alter ical dc=500p
* The operating point at the trip falls back to a transient op, whose default
* 10 us leaves the nA bias unsettled, so it runs for 2 ms.
optran 1 1 1 1u 2m 0
let half = vdd/2
echo "comparator_noise: estimate from .noise"

* find the trip point of cmp in one sweep from well below it
* A sweep that starts near the trip fails to converge there, and its fallback
* leaves the bias unsettled, so the whole range is swept in 1 uV steps.
echo "comparator_noise: searching the trip point"
dc vint -5m 5m 1u
let offset = v(xcore.int) - v(ramp)
let drive = v(vrst_core) - v(vrst)
meas dc offset_at_trip find offset when v(cmp)=half
meas dc source find drive when v(cmp)=half
set trip = $&offset_at_trip
set source = $&source

* operating point 100 uV before the trip, with the ramp above the node
* At the trip itself the later stages' gain closes a loop through the
* extracted coupling back to stage1, and the small-signal figure there is not
* a stable number at fast_hot, so the estimate is taken where stage1 is still
* linear and the output side has settled at its rail.
let approach = $source - 100u
set approach = $&approach
meas dc stage1_sweep find v(xcore.xcomparator_stage1) at=$approach
meas dc vrst_sweep find v(vrst) at=$approach
set stage1_sweep = $&stage1_sweep
set vrst_sweep = $&vrst_sweep
alter vint dc = $approach
op
set stage1_v = $&v(xcore.xcomparator_stage1)
set mirror_v = $&v(xcore.xcomparator_mirror)
set output_v = $&v(cmp)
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
* so the figure is a small-signal estimate near the trip point.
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
echo "output_at_estimate_v = $output_v"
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
