Crossings of the specification's ranges
=======================================

This file is written by ``benches/crossings.py`` (``make crossings``) from the
runs it lists, with each run's figures and rows as ``signoff sim`` printed them.
Each block's shortest bench runs once at each crossing, with the row's mismatch
samples where it has them.

The crossings are:

- ``slow_cold``: slow process, 0 C, 1.08 V, slow passives
- ``slow_cold_high``: slow process, 0 C, 1.32 V, slow passives
- ``fast_hot_low``: fast process, 70 C, 1.08 V, fast passives
- ``slow_fast_passives``: slow process, 0 C, 1.08 V, fast passives
- ``fast_slow_passives``: fast process, 70 C, 1.32 V, slow passives

reset_crossing (bias levels, comparator offset and delay)
---------------------------------------------------------

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner slow_cold --samples 20``::

   reset_crossing slow_cold mismatch: supply=1.08, t_run=0.0001..0.0001(sigma 4.7e-11), sampled=-2.8303e-06..1.0802(sigma 0.534), crossing_step=54..108(sigma 13.6), vstart_level=0.40886..0.42183(sigma 0.00343), vrst_level=0.40026..0.4133(sigma 0.00351), vstart_minus_vrst_mv=6.8662..10.091(sigma 0.98), vrst_v=0.40026..0.4133(sigma 0.00351)
   row reset_crossing, met on the schematic: 108 steps (at least 1, at most 127) at slow_cold sample 7; 20 values from 54 to 108
   row reset_crossing_extremes, met on the schematic: 108 steps (at least 1, at most 127) at slow_cold sample 7; 20 values from 54 to 108

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner slow_cold_high --samples 20``::

   reset_crossing slow_cold_high mismatch: supply=1.32, t_run=0.0001..0.0001(sigma 4.1e-11), sampled=-3.0806e-06..1.3202(sigma 0.651), crossing_step=55..108(sigma 13.5), vstart_level=0.40908..0.42206(sigma 0.00343), vrst_level=0.40045..0.4135(sigma 0.00351), vstart_minus_vrst_mv=6.8884..10.116(sigma 0.98), vrst_v=0.40045..0.4135(sigma 0.00351)
   row reset_crossing, met on the schematic: 108 steps (at least 1, at most 127) at slow_cold_high sample 7; 20 values from 55 to 108
   row reset_crossing_extremes, met on the schematic: 108 steps (at least 1, at most 127) at slow_cold_high sample 7; 20 values from 55 to 108

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner fast_hot_low --samples 20``::

   reset_crossing fast_hot_low mismatch: supply=1.08, t_run=0.0001..0.0001(sigma 5.13e-11), sampled=8.4836e-07..1.08(sigma 0.537), crossing_step=43..82(sigma 9.91), vstart_level=0.33012..0.34191(sigma 0.00311), vrst_level=0.32092..0.33306(sigma 0.00325), vstart_minus_vrst_mv=7.4011..10.502(sigma 0.938), vrst_v=0.32092..0.33306(sigma 0.00325)
   row reset_crossing, met on the schematic: 43 steps (at least 1, at most 127) at fast_hot_low sample 2; 20 values from 43 to 82
   row reset_crossing_extremes, met on the schematic: 43 steps (at least 1, at most 127) at fast_hot_low sample 2; 20 values from 43 to 82

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner slow_fast_passives --samples 20``::

   reset_crossing slow_fast_passives mismatch: supply=1.08, t_run=0.0001..0.0001(sigma 4.7e-11), sampled=-2.5693e-06..1.0803(sigma 0.539), crossing_step=44..87(sigma 11.1), vstart_level=0.40817..0.42106(sigma 0.00341), vrst_level=0.40026..0.4133(sigma 0.00351), vstart_minus_vrst_mv=6.1445..9.3455(sigma 0.979), vrst_v=0.40026..0.4133(sigma 0.00351)
   row reset_crossing, met on the schematic: 87 steps (at least 1, at most 127) at slow_fast_passives sample 7; 20 values from 44 to 87
   row reset_crossing_extremes, met on the schematic: 87 steps (at least 1, at most 127) at slow_fast_passives sample 7; 20 values from 44 to 87

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner fast_slow_passives --samples 20``::

   reset_crossing fast_slow_passives mismatch: supply=1.32, t_run=0.0001..0.0001(sigma 4.1e-11), sampled=2.6919e-06..1.32(sigma 0.653), crossing_step=55..102(sigma 11.9), vstart_level=0.33131..0.34322(sigma 0.00314), vrst_level=0.32138..0.33356(sigma 0.00327), vstart_minus_vrst_mv=8.1686..11.274(sigma 0.939), vrst_v=0.32138..0.33356(sigma 0.00327)
   row reset_crossing, met on the schematic: 102 steps (at least 1, at most 127) at fast_slow_passives sample 7; 20 values from 55 to 102
   row reset_crossing_extremes, met on the schematic: 102 steps (at least 1, at most 127) at fast_slow_passives sample 7; 20 values from 55 to 102

hold_leakage (node, steering and comparator input)
--------------------------------------------------

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner slow_cold``::

   hold_leakage slow_cold temp=70: high_start=0.39514, high_stop=0.39515, cal_start=0.39008, cal_stop=0.35143, low_start=0.34893, low_stop=0.34894, vrst_level=0.39529, node_cap_pf=1.2074, low_level_below_vrst_mv=46.357, leakage_at_vrst_pa=0.055004, leakage_below_vrst_pa=0.073786, leakage_pa=0.073786
   row hold_leakage, met on the schematic: 0.0737857 pA (at most 0.5) at slow_cold temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner slow_cold_high``::

   hold_leakage slow_cold_high temp=70: high_start=0.39535, high_stop=0.39536, cal_start=0.3903, cal_stop=0.35168, low_start=0.34916, low_stop=0.34917, vrst_level=0.39555, node_cap_pf=1.2093, low_level_below_vrst_mv=46.389, leakage_at_vrst_pa=0.055092, leakage_below_vrst_pa=0.073903, leakage_pa=0.073903
   row hold_leakage, met on the schematic: 0.0739034 pA (at most 0.5) at slow_cold_high temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner fast_hot_low``::

   hold_leakage fast_hot_low temp=70: high_start=0.32724, high_stop=0.32726, cal_start=0.32173, cal_stop=0.2792, low_start=0.27645, low_stop=0.2765, vrst_level=0.32744, node_cap_pf=1.0059, low_level_below_vrst_mv=50.997, leakage_at_vrst_pa=0.11959, leakage_below_vrst_pa=0.33195, leakage_pa=0.33195
   row hold_leakage, met on the schematic: 0.331946 pA (at most 0.5) at fast_hot_low temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner slow_fast_passives``::

   hold_leakage slow_fast_passives temp=70: high_start=0.39511, high_stop=0.39512, cal_start=0.38954, cal_stop=0.34685, low_start=0.3441, low_stop=0.34412, vrst_level=0.39529, node_cap_pf=0.99899, low_level_below_vrst_mv=51.185, leakage_at_vrst_pa=0.055499, leakage_below_vrst_pa=0.076589, leakage_pa=0.076589
   row hold_leakage, met on the schematic: 0.076589 pA (at most 0.5) at slow_fast_passives temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner fast_slow_passives``::

   hold_leakage fast_slow_passives temp=70: high_start=0.32769, high_stop=0.32771, cal_start=0.32276, cal_stop=0.2846, low_start=0.28209, low_stop=0.28214, vrst_level=0.3279, node_cap_pf=1.2359, low_level_below_vrst_mv=45.809, leakage_at_vrst_pa=0.12291, leakage_below_vrst_pa=0.31036, leakage_pa=0.31036
   row hold_leakage, met on the schematic: 0.310358 pA (at most 0.5) at fast_slow_passives temp=70

comparator_noise (comparator)
-----------------------------

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner slow_cold``::

   comparator_noise slow_cold: offset_at_trip=-3.7498e-05, source=-3.75e-05, stage1_sweep=0.25519, vrst_sweep=0.40679, gain_low=48.734, pole=2497.3, switch_ratio_1meg=4.0535, trip_offset_uv=-37.498, output_at_estimate_v=1.08, op_less_sweep_vrst_uv=0.15565, op_less_sweep_stage1_mv=-0.00030999, switch_drop_uv=-0.0022324, stage1_v=0.25519, mirror_v=0.25835, stage1_gain_db=48.734, pole_khz=2.4973, density_10khz_nv=505.06, switch_pole_mhz=4.0535, input_noise_uv=42.745, input_noise_lsb=0.21887
   row comparator_noise, met on the schematic: 0.218866 LSB rms (at most 0.5) at slow_cold

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner slow_cold_high``::

   comparator_noise slow_cold_high: offset_at_trip=-3.4499e-05, source=-3.45e-05, stage1_sweep=0.25605, vrst_sweep=0.407, gain_low=48.866, pole=2475, switch_ratio_1meg=21.363, trip_offset_uv=-34.499, output_at_estimate_v=1.32, op_less_sweep_vrst_uv=-0.17458, op_less_sweep_stage1_mv=0.00042695, switch_drop_uv=-0.00090607, stage1_v=0.25605, mirror_v=0.25844, stage1_gain_db=48.866, pole_khz=2.475, density_10khz_nv=504.19, switch_pole_mhz=21.363, input_noise_uv=42.583, input_noise_lsb=0.21804
   row comparator_noise, met on the schematic: 0.21804 LSB rms (at most 0.5) at slow_cold_high

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner fast_hot_low``::

   comparator_noise fast_hot_low: offset_at_trip=0.00044342, source=0.00044341, stage1_sweep=0.15272, vrst_sweep=0.32742, gain_low=34.965, pole=4362.1, switch_ratio_1meg=24.432, trip_offset_uv=443.42, output_at_estimate_v=1.0799, op_less_sweep_vrst_uv=0.46396, op_less_sweep_stage1_mv=7.8897e-05, switch_drop_uv=-0.0047434, stage1_v=0.15271, mirror_v=0.11173, stage1_gain_db=34.965, pole_khz=4.3621, density_10khz_nv=629.14, switch_pole_mhz=24.432, input_noise_uv=62.759, input_noise_lsb=0.32134
   row comparator_noise, met on the schematic: 0.321345 LSB rms (at most 0.5) at fast_hot_low

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner slow_fast_passives``::

   comparator_noise slow_fast_passives: offset_at_trip=-3.7498e-05, source=-3.75e-05, stage1_sweep=0.25519, vrst_sweep=0.40679, gain_low=48.734, pole=2497.3, switch_ratio_1meg=4.9274, trip_offset_uv=-37.498, output_at_estimate_v=1.08, op_less_sweep_vrst_uv=0.11166, op_less_sweep_stage1_mv=-0.00033094, switch_drop_uv=-0.0022322, stage1_v=0.25519, mirror_v=0.25835, stage1_gain_db=48.734, pole_khz=2.4973, density_10khz_nv=505.04, switch_pole_mhz=4.9274, input_noise_uv=42.745, input_noise_lsb=0.21887
   row comparator_noise, met on the schematic: 0.218867 LSB rms (at most 0.5) at slow_fast_passives

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner fast_slow_passives``::

   comparator_noise fast_slow_passives: offset_at_trip=0.0004615, source=0.00046149, stage1_sweep=0.15413, vrst_sweep=0.32788, gain_low=35.353, pole=4181.8, switch_ratio_1meg=38.12, trip_offset_uv=461.5, output_at_estimate_v=1.3199, op_less_sweep_vrst_uv=0.60389, op_less_sweep_stage1_mv=0.00046847, switch_drop_uv=-0.012422, stage1_v=0.15413, mirror_v=0.11191, stage1_gain_db=35.353, pole_khz=4.1818, density_10khz_nv=628.03, switch_pole_mhz=38.12, input_noise_uv=61.56, input_noise_lsb=0.31521
   row comparator_noise, met on the schematic: 0.31521 LSB rms (at most 0.5) at fast_slow_passives
