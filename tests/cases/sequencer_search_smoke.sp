tonslope sequencer search smoke test through d_cosim

.param vddd=1.2
.csparam vddd={vddd}
.options noinit

* supply and host, with trim_load and convert low so that the search runs
vclock clock_source 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k
vreset rst_n 0 PWL(0 0 2u 0 2.005u {vddd})
vconvert convert 0 0
vtrim_load trim_load 0 0
vtrim trim_in 0 0

* comparator, high for 64 + D samples in the signal read of each calibrating
* conversion and 64 in every other read, so that the pairs differ by D = 140,
* 100, 135, 120 and 200 and the search keeps 16, drops 8, keeps 4, drops 2
* and keeps 1, each edge one clock before the sample that counts it, since
* cmp is registered
vcmp cmp 0 PWL(
+ 0.000u 0 861.000u 0 861.005u {vddd} 1065.000u {vddd}
+ 1065.005u 0 1271.000u 0 1271.005u {vddd} 1335.000u {vddd}
+ 1335.005u 0 1528.000u 0 1528.005u {vddd} 1592.000u {vddd}
+ 1592.005u 0 1938.000u 0 1938.005u {vddd} 2002.000u {vddd}
+ 2002.005u 0 2195.000u 0 2195.005u {vddd} 2359.000u {vddd}
+ 2359.005u 0 2605.000u 0 2605.005u {vddd} 2669.000u {vddd}
+ 2669.005u 0 2862.000u 0 2862.005u {vddd} 2926.000u {vddd}
+ 2926.005u 0 3272.000u 0 3272.005u {vddd} 3336.000u {vddd}
+ 3336.005u 0 3529.000u 0 3529.005u {vddd} 3728.000u {vddd}
+ 3728.005u 0 3939.000u 0 3939.005u {vddd} 4003.000u {vddd}
+ 4003.005u 0 4196.000u 0 4196.005u {vddd} 4260.000u {vddd}
+ 4260.005u 0 4606.000u 0 4606.005u {vddd} 4670.000u {vddd}
+ 4670.005u 0 4863.000u 0 4863.005u {vddd} 5047.000u {vddd}
+ 5047.005u 0 5273.000u 0 5273.005u {vddd} 5337.000u {vddd}
+ 5337.005u 0 5530.000u 0 5530.005u {vddd} 5594.000u {vddd}
+ 5594.005u 0 5940.000u 0 5940.005u {vddd} 6004.000u {vddd}
+ 6004.005u 0 6197.000u 0 6197.005u {vddd} 6461.000u {vddd}
+ 6461.005u 0 6607.000u 0 6607.005u {vddd} 6671.000u {vddd}
+ 6671.005u 0 6864.000u 0 6864.005u {vddd} 6928.000u {vddd}
+ 6928.005u 0 7274.000u 0 7274.005u {vddd} 7338.000u {vddd}
+ 7338.005u 0)

* input bridge, listed from digital_in[9] down to digital_in[0]
abridge_in [cmp trim_in trim_in trim_in trim_in trim_in trim_load convert rst_n clk]
+ [d_cmp d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_trim_load d_convert d_rst_n d_clk]
+ bridge_in
.model bridge_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=10p fall_delay=10p

* sequencer
asequencer
+ [d_cmp d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_trim_load d_convert d_rst_n d_clk]
+ [d_calibrated d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_ramp_run d_ramp_pre d_cal_dump d_cal_int d_pd_clamp d_pd_int d_rst]
+ sequencer
.model sequencer d_cosim simulation="build/cosim/tonslope_sequencer_cosim.so" delay=100p

* output bridge, listed from digital_out[21] down to digital_out[0]
abridge_out
+ [d_calibrated d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_ramp_run d_ramp_pre d_cal_dump d_cal_int d_pd_clamp d_pd_int d_rst]
+ [calibrated valid code7 code6 code5 code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0
+ ramp_run ramp_pre cal_dump cal_int pd_clamp pd_int rst]
+ bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=1n t_fall=1n

* trim word as a number
btrim trim 0 V=(v(trim0)+2*v(trim1)+4*v(trim2)+8*v(trim3)+16*v(trim4))/{vddd}

.control
set num_threads=1
save clk cal_int valid calibrated trim
tran 10n 7.45m

let half = vddd/2

* trial word of each pair, mid-conversion A
meas tran trim_pair0 find v(trim) at=1033.5u
meas tran trim_pair1 find v(trim) at=2367.5u
meas tran trim_pair2 find v(trim) at=3701.5u
meas tran trim_pair3 find v(trim) at=5035.5u
meas tran trim_pair4 find v(trim) at=6369.5u

* end of the search
meas tran calibrated_rise when v(calibrated)=$&half rise=1
meas tran trim_final find v(trim) at=7.44m
meas tran valid_area integ v(valid) from=0 to=7.45m
meas tran cal_int_area integ v(cal_int) from=0 to=7.45m

* report
let calibrated_us = calibrated_rise * 1e6
let search_trim_word = trim_final
let search_valid_clocks = valid_area / (vddd * 1u)
let cal_int_clocks = cal_int_area / (vddd * 1u)
echo
echo trim_pair0 = $&trim_pair0
echo trim_pair1 = $&trim_pair1
echo trim_pair2 = $&trim_pair2
echo trim_pair3 = $&trim_pair3
echo trim_pair4 = $&trim_pair4
echo calibrated_us = $&calibrated_us
echo search_trim_word = $&search_trim_word
echo search_valid_clocks = $&search_valid_clocks
echo cal_int_clocks = $&cal_int_clocks
.endc

.end
