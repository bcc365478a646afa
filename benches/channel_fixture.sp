* channel bench fixture

.include $ROOT/benches/bench_sources.sp
.include $ROOT/spice/tonslope_channel.spice

xchannel vdd 0 iref pd ical rst pd_int pd_clamp cal_int cal_dump ramp_pre ramp_run
+ trim0 trim1 trim2 trim3 trim4 cmp tonslope_channel
