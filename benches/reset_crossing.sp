* tonslope reset read crossing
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

* controls: bias settle and node reset, two settle steps, then the 128-step reset read
.param t_reset_end = 98u
.param t_read = 100u
.param t_read_end = 228u
vrst rst_in 0 pwl(0 0 10u {vddd} {t_reset_end} {vddd} {t_reset_end + 5n} 0)
vpre ramp_pre_in 0 pwl(0 0 10u {vddd} {t_reset_end} {vddd} {t_reset_end + 5n} 0)
vrun ramp_run_in 0 pwl(0 0 {t_read} 0 {t_read + 5n} {vddd} {t_read_end} {vddd} {t_read_end + 5n} 0)
vclamp pd_clamp_in 0 pwl(0 0 10u {vddd})
vdump cal_dump_in 0 pwl(0 0 10u {vddd})
vtrim4 trim4_in 0 pwl(0 0 10u {vddd})
xbrst rst rst_in vddd 0 sg13g2_buf_1
xbpre ramp_pre ramp_pre_in vddd 0 sg13g2_buf_1
xbrun ramp_run ramp_run_in vddd 0 sg13g2_buf_1
xbclamp pd_clamp pd_clamp_in vddd 0 sg13g2_buf_1
xbpdint pd_int 0 vddd 0 sg13g2_buf_1
xbcalint cal_int 0 vddd 0 sg13g2_buf_1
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
save v(vdd) v(cmp) v(ramp_run) v(xchannel.ramp) v(xchannel.xcore.int) v(xchannel.vrst) v(xchannel.vstart)
tran 100n 240u
meas tran supply find v(vdd) at=50u
let half = supply / 2
meas tran t_run when v(ramp_run)=half rise=1
* count the high samples at the end of each read step up to the first low one, as the sequencer does
let crossing = 0
let stopped = 0
let step = 1
while step <= 128
  let at = t_run + step * 1u
  meas tran sampled find v(cmp) at=$&at
  if stopped = 0
    if sampled > half
      let crossing = crossing + 1
    else
      let stopped = 1
    end
  end
  let step = step + 1
end
echo "crossing_step = $&crossing"
meas tran vstart_level find v(xchannel.vstart) at=99u
meas tran vrst_level find v(xchannel.vrst) at=99u
let start_step = (vstart_level - vrst_level) * 1e3
echo "vstart_minus_vrst_mv = $&start_step"
echo "vrst_v = $&vrst_level"
.endc
.end
