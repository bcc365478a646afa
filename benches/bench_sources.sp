* bench sources for the channel and the core

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vsupply vdd 0 pwl(0 0 10u {vdd})
vlogic vddd 0 pwl(0 0 10u {vddd})

* reference, photodiode and calibration current
iref vdd iref pwl(0 0 10u 50n)
rref iref 0 1g
cref iref 0 1p
* dark current, 2 pA at 70 C halving every 10 C
bpd pd 0 i = 2p * pow(2, (temper - 70) / 10)
cpd pd 0 1p
* ICAL starts with the supply, so the pins never pull below ground
ical ical 0 pwl(0 0 10u 500p)
rcal ical 0 1t
ccal ical 0 1p

* control buffers, driven by each bench's <control>_in nodes
xbrst rst rst_in vddd 0 sg13g2_buf_1
xbpdint pd_int pd_int_in vddd 0 sg13g2_buf_1
xbclamp pd_clamp pd_clamp_in vddd 0 sg13g2_buf_1
xbcalint cal_int cal_int_in vddd 0 sg13g2_buf_1
xbdump cal_dump cal_dump_in vddd 0 sg13g2_buf_1
xbpre ramp_pre ramp_pre_in vddd 0 sg13g2_buf_1
xbrun ramp_run ramp_run_in vddd 0 sg13g2_buf_1
xbtrim0 trim0 trim0_in vddd 0 sg13g2_buf_1
xbtrim1 trim1 trim1_in vddd 0 sg13g2_buf_1
xbtrim2 trim2 trim2_in vddd 0 sg13g2_buf_1
xbtrim3 trim3 trim3_in vddd 0 sg13g2_buf_1
xbtrim4 trim4 trim4_in vddd 0 sg13g2_buf_1

* comparator load
xbcmp cmp_out cmp vddd 0 sg13g2_buf_1
