tonslope comparator input noise

.param vdd=1.2
.csparam vdd={vdd}
* KLU is not reliable in .noise, so keep the Sparse solver
.options sparse

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include build/xschem/tonslope_bias.spice
.include build/xschem/tonslope_comparator.spice

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 50n
rref iref 0 1g
cref iref 0 1p
xbias vdd 0 iref vbp vbpc vbn vbnc vrst vclamp vstart iramp tonslope_bias

* comparator with both inputs at vrst, offset source on int
vint int vrst 0 ac 1
vramp ramp vrst 0
xcomparator vdd 0 ramp int vbp vbpc out tonslope_comparator
xbuffer buffered out vdd 0 sg13g2_buf_1

.control
set num_threads=1
let half = vdd/2

* find the trip point of out, coarse then fine
echo "comparator_noise: searching the trip point"
dc vint -5m 5m 5u
let offset = v(int) - v(vrst)
meas dc coarse find offset when v(out)=half
let low = coarse - 10u
let high = coarse + 10u
dc vint $&low $&high 10n
let offset = v(int) - v(vrst)
meas dc fine find offset when v(out)=half
set trip = $&fine

* operating point at the trip
alter vint dc = $trip
op
set stage1_v = $&v(xcomparator.stage1)
set mirror_v = $&v(xcomparator.mirror)
let gm = @n.xcomparator.xmint.nsg13_lv_pmos[gm]
let id = abs(@n.xcomparator.xmint.nsg13_lv_pmos[ids])
set pair_gm = $&gm
set pair_id = $&id

* gain and pole of the first stage
echo "comparator_noise: small-signal gain"
ac dec 20 100 100Meg
let gain_db = vdb(xcomparator.stage1)
meas ac gain_low find gain_db at=100
let corner_db = gain_low - 3
meas ac pole when gain_db=corner_db fall=1
set gain_db = $&gain_low
set pole = $&pole

* noise at the first-stage output, referred through the low-frequency gain
* The band is the first stage's own pole, because stage two and the inverter
* are much faster, so the integral up to 100 MHz covers pi/2 times the pole.
* The lower edge of 100 Hz is below 1/(2 pi T) for the 0.2 to 0.6 ms between
* the reset and signal crossings, where double sampling removes the noise.
echo "comparator_noise: noise"
noise v(xcomparator.stage1) vint dec 20 100 100Meg
setplot previous
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let density = inoise_spectrum[40]
let total = integ(onoise_spectrum^2)
let noise_uv = sqrt(total[length(total)-1])/gain*1e6
let noise_lsb = noise_uv/195.3
set density = $&density

* lower bound from the pair's shot noise over the same band
let floor_psd = 2*2*1.602e-19*$pair_id/$pair_gm^2
let floor_uv = sqrt(floor_psd*pi/2*$pole)*1e6

* report
let trip_uv = $trip*1e6
let pole_khz = $pole/1e3
let gm_us = $pair_gm*1e6
let density_nv = $density*1e9
echo "trip_offset_uv = $&trip_uv"
echo "stage1_v = $stage1_v"
echo "mirror_v = $mirror_v"
echo "stage1_gain_db = $gain_db"
echo "pole_khz = $&pole_khz"
echo "pair_gm_us = $&gm_us"
echo "density_10khz_nv = $&density_nv"
echo "pair_floor_uv = $&floor_uv"
echo "input_noise_uv = $&noise_uv"
echo "input_noise_lsb = $&noise_lsb"
.endc

.end
