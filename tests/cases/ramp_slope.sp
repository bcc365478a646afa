tonslope ramp slope, linearity and precharge

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include build/xschem/tonslope_bias.spice
.include build/xschem/tonslope_ramp.spice

.param vdd=1.2 trim=16
.param bit0={trim - 2*floor(trim/2)}
.param bit1={floor(trim/2) - 2*floor(trim/4)}
.param bit2={floor(trim/4) - 2*floor(trim/8)}
.param bit3={floor(trim/8) - 2*floor(trim/16)}
.param bit4={floor(trim/16) - 2*floor(trim/32)}

* supply and reference
vsupply vdd 0 {vdd}
iref vdd iref 50n
rref iref 0 1g
cref iref 0 1p

* controls: 40 us first precharge, 384 us signal run, 24 us precharge, 128 us reset run
vpre pre_in 0 PWL(0 {vdd} 40u {vdd} 40.005u 0 425u 0 425.005u {vdd} 449u {vdd} 449.005u 0)
vrun run_in 0 PWL(0 0 40.5u 0 40.505u {vdd} 424.5u {vdd} 424.505u 0 449.5u 0 449.505u {vdd}
+ 577.5u {vdd} 577.505u 0)
vtrim0 trim0_in 0 {vdd*bit0}
vtrim1 trim1_in 0 {vdd*bit1}
vtrim2 trim2_in 0 {vdd*bit2}
vtrim3 trim3_in 0 {vdd*bit3}
vtrim4 trim4_in 0 {vdd*bit4}
xbufpre ramp_pre pre_in vdd 0 sg13g2_buf_1
xbufrun ramp_run run_in vdd 0 sg13g2_buf_1
xbuftrim0 trim0 trim0_in vdd 0 sg13g2_buf_1
xbuftrim1 trim1 trim1_in vdd 0 sg13g2_buf_1
xbuftrim2 trim2 trim2_in vdd 0 sg13g2_buf_1
xbuftrim3 trim3 trim3_in vdd 0 sg13g2_buf_1
xbuftrim4 trim4 trim4_in vdd 0 sg13g2_buf_1

* bias, ramp and comparator input load
xbias vdd 0 iref vbp vbpc vbn vbnc vrst vclamp vstart iramp ramp_run tonslope_bias
xramp vdd 0 iramp vstart vbnc ramp_pre ramp_run trim0 trim1 trim2 trim3 trim4 ramp tonslope_ramp
ccomparator ramp 0 30f

.control
set num_threads=1
option method=gear reltol=1e-4
save ramp vstart ramp_pre ramp_run
let lsb = 195.3e-6

foreach code 16 0 31
  alterparam trim = $code
  reset
  echo running trim $code
  tran 1u 580u 0 0.2u

  * measure the residue just before the second precharge opens
  * Compare with vstart before the first release, because the precharge
  * step pulls vstart itself down and it recovers as slowly as the ramp.
  meas tran ramp_end find v(ramp) at=448.9u
  meas tran vstart_settled find v(vstart) at=39.9u
  let residue = (ramp_end - vstart_settled) * 1e6
  echo residue_trim$code = $&residue

  * fit a line to the signal run, one sample per step
  linearize ramp
  let first = 41
  let steps = 383
  let y = ramp[first, first + steps]
  let x = vector(steps + 1)
  let count = steps + 1
  let sx = mean(x) * count
  let sy = mean(y) * count
  let sxy = mean(x * y) * count
  let sxx = mean(x * x) * count
  let slope = (count * sxy - sx * sy) / (count * sxx - sx * sx)
  let offset = (sy - slope * sx) / count
  let deviation = abs(y - offset - slope * x) / lsb
  let slope_uv = -slope * 1e6
  let worst = vecmax(deviation)
  echo slope_trim$code = $&slope_uv
  echo nonlinearity_trim$code = $&worst
end
.endc

.end
