tonslope sequencer smoke test through d_cosim

.param vddd=1.2
.csparam vddd={vddd}
.options noinit

* supply and host
vclock clock_source 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k
vreset rst_n 0 PWL(0 0 2u 0 2.005u {vddd})
vconvert convert 0 {vddd}
vtrim_load trim_load 0 {vddd}
vtrim_high trim_high 0 {vddd}
vtrim_low trim_low 0 0

* comparator, high for 40 and 10 samples in the first delivered conversion
* (code 30) and for 5 and 20 in the second (code 0), each edge one clock
* before the sample that counts it, since cmp is registered
vcmp cmp 0 PWL(
+ 0 {vddd} 901u {vddd} 901.005u 0
+ 999u 0 999.005u {vddd} 1281u {vddd} 1281.005u 0
+ 1449u 0 1449.005u {vddd} 1533u {vddd} 1533.005u 0
+ 1599u 0 1599.005u {vddd} 1958u {vddd} 1958.005u 0)

* input bridge, listed from digital_in[9] down to digital_in[0]
* trim_in is 21, loaded at the end of the settle clocks
abridge_in [cmp trim_high trim_low trim_high trim_low trim_high trim_load convert rst_n clk]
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

* words as numbers
bcode code 0 V=(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)
+ +16*v(code4)+32*v(code5)+64*v(code6)+128*v(code7))/{vddd}
btrim trim 0 V=(v(trim0)+2*v(trim1)+4*v(trim2)+8*v(trim3)+16*v(trim4))/{vddd}

.control
set num_threads=1
save clk rst pd_int pd_clamp cal_int cal_dump ramp_pre ramp_run valid calibrated code trim
tran 10n 2.2m

let half = vddd/2

* first conversion timing
meas tran rst_fall when v(rst)=$&half fall=1
meas tran pd_int_rise when v(pd_int)=$&half rise=1
meas tran pd_int_fall when v(pd_int)=$&half fall=1
meas tran ramp_run_rise when v(ramp_run)=$&half rise=1
meas tran ramp_run_fall when v(ramp_run)=$&half fall=1

* delivered results
meas tran valid_rise1 when v(valid)=$&half rise=1
meas tran valid_fall1 when v(valid)=$&half fall=1
meas tran valid_rise2 when v(valid)=$&half rise=2
let sample1 = valid_rise1 + 500n
let sample2 = valid_rise2 + 500n
meas tran code1 find v(code) at=$&sample1
meas tran code2 find v(code) at=$&sample2
meas tran valid_area integ v(valid) from=0 to=2.2m

* static outputs
meas tran trim_final find v(trim) at=2.1m
meas tran cal_int_max max v(cal_int)
meas tran calibrated_max max v(calibrated)

* report
let first_rst_fall_us = rst_fall * 1e6
let pd_int_high_us = (pd_int_fall - pd_int_rise) * 1e6
let integration_us = (pd_int_fall - rst_fall) * 1e6
let signal_read_us = (ramp_run_fall - ramp_run_rise) * 1e6
let first_valid_us = valid_rise1 * 1e6
let valid_width_us = (valid_fall1 - valid_rise1) * 1e6
let valid_clocks = valid_area / (vddd * 1u)
let first_code = code1
let second_code = code2
let trim_word = trim_final
let cal_int_high = cal_int_max / vddd
let calibrated_high = calibrated_max / vddd
echo
echo first_rst_fall_us = $&first_rst_fall_us
echo pd_int_high_us = $&pd_int_high_us
echo integration_us = $&integration_us
echo signal_read_us = $&signal_read_us
echo first_valid_us = $&first_valid_us
echo valid_width_us = $&valid_width_us
echo valid_clocks = $&valid_clocks
echo first_code = $&first_code
echo second_code = $&second_code
echo trim_word = $&trim_word
echo cal_int_high = $&cal_int_high
echo calibrated_high = $&calibrated_high
.endc

.end
