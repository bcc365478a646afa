* tonslope reset read crossing
.include $ROOT/benches/channel_fixture.sp

* controls: bias settle and node reset, two settle steps, then the 128-step reset read
* The run ends with the read, before ramp_run falls, because that edge stalled one mismatch sample with 'timestep too small'.
.param t_reset_end = 98u
.param t_read = 100u
vrst rst_in 0 pwl(0 0 10u {vddd} {t_reset_end} {vddd} {t_reset_end + 5n} 0)
vpre ramp_pre_in 0 pwl(0 0 10u {vddd} {t_reset_end} {vddd} {t_reset_end + 5n} 0)
vrun ramp_run_in 0 pwl(0 0 {t_read} 0 {t_read + 5n} {vddd})
vclamp pd_clamp_in 0 pwl(0 0 10u {vddd})
vdump cal_dump_in 0 pwl(0 0 10u {vddd})
vtrim4 trim4_in 0 pwl(0 0 10u {vddd})
vpdint pd_int_in 0 0
vcalint cal_int_in 0 0
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0

.options method=gear
.control
set num_threads=1
save v(vdd) v(cmp) v(ramp_run) v(xchannel.ramp) v(xchannel.xcore.int) v(xchannel.vrst) v(xchannel.vstart)
tran 100n 229u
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
