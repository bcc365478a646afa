* tonslope core
.subckt tonslope_core vdd vss pd ical vbp vbpc vbnc vrst vclamp ramp rst pd_int pd_clamp cal_int cal_dump cmp
xnode vss int vrst rst tonslope_node
xsteering vdd vss pd ical vbp int vclamp pd_int pd_clamp cal_int cal_dump tonslope_steering
xcomparator vdd vss ramp int vbp vbpc cmp tonslope_comparator
.ends tonslope_core
