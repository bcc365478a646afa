* tonslope core hold leakage, drawn core
* The bias and ramp come from their schematics, since the core is the only cell here.
.include $ROOT/build/xschem/tonslope_bias.spice
.include $ROOT/build/xschem/tonslope_ramp.spice
.include $ROOT/benches/hold_leakage.sp
