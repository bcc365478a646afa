* tonslope channel
.subckt tonslope_channel vdd vss iref pd ical rst pd_int pd_clamp cal_int cal_dump ramp_pre ramp_run
+ trim0 trim1 trim2 trim3 trim4 cmp
xbias vdd vss iref vbp vbpc vbn vbnc vrst vclamp vstart iramp ramp_run tonslope_bias
xramp vdd vss iramp vstart vbnc ramp_pre ramp_run trim0 trim1 trim2 trim3 trim4 ramp tonslope_ramp
xcore vdd vss pd ical vbp vbpc vbnc vrst vclamp ramp rst pd_int pd_clamp cal_int cal_dump cmp tonslope_core
.ends tonslope_channel
