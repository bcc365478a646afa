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

   reset_crossing slow_cold mismatch: supply=1.08, t_run=0.0001..0.0001(sigma 4.7e-11), sampled=-2.466e-06..1.0803(sigma 0.527), crossing_step=53..101(sigma 11.5), vstart_level=0.40886..0.42183(sigma 0.00343), vrst_level=0.40026..0.41332(sigma 0.00351), vstart_minus_vrst_mv=6.8682..10.092(sigma 0.979), vrst_v=0.40026..0.41332(sigma 0.00351)
   row reset_crossing, met on the schematic: 101 steps (at least 1, at most 127) at slow_cold sample 3; 20 values from 53 to 101
   row reset_crossing_extremes, met on the schematic: 101 steps (at least 1, at most 127) at slow_cold sample 3; 20 values from 53 to 101

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner slow_cold_high --samples 20``::

   reset_crossing slow_cold_high mismatch: supply=1.32, t_run=0.0001..0.0001(sigma 4.1e-11), sampled=-2.4173e-06..1.3202(sigma 0.642), crossing_step=54..102(sigma 11.5), vstart_level=0.40908..0.42206(sigma 0.00344), vrst_level=0.40045..0.41353(sigma 0.00352), vstart_minus_vrst_mv=6.891..10.117(sigma 0.98), vrst_v=0.40045..0.41353(sigma 0.00352)
   row reset_crossing, met on the schematic: 102 steps (at least 1, at most 127) at slow_cold_high sample 3; 20 values from 54 to 102
   row reset_crossing_extremes, met on the schematic: 102 steps (at least 1, at most 127) at slow_cold_high sample 3; 20 values from 54 to 102

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner fast_hot_low --samples 20``::

   reset_crossing fast_hot_low mismatch: supply=1.08, t_run=0.0001..0.0001(sigma 5.13e-11), sampled=1.0746e-06..1.0799(sigma 0.539), crossing_step=43..81(sigma 9.48), vstart_level=0.33012..0.34191(sigma 0.00311), vrst_level=0.32092..0.33306(sigma 0.00325), vstart_minus_vrst_mv=7.3997..10.505(sigma 0.938), vrst_v=0.32092..0.33306(sigma 0.00325)
   row reset_crossing, met on the schematic: 43 steps (at least 1, at most 127) at fast_hot_low sample 16; 20 values from 43 to 81
   row reset_crossing_extremes, met on the schematic: 43 steps (at least 1, at most 127) at fast_hot_low sample 16; 20 values from 43 to 81

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner slow_fast_passives --samples 20``::

   reset_crossing slow_fast_passives mismatch: supply=1.08, t_run=0.0001..0.0001(sigma 4.7e-11), sampled=-2.6702e-06..1.0803(sigma 0.54), crossing_step=43..82(sigma 9.49), vstart_level=0.40817..0.42106(sigma 0.00341), vrst_level=0.40026..0.41332(sigma 0.00351), vstart_minus_vrst_mv=6.1465..9.3467(sigma 0.979), vrst_v=0.40026..0.41332(sigma 0.00351)
   row reset_crossing, met on the schematic: 43 steps (at least 1, at most 127) at slow_fast_passives sample 16; 20 values from 43 to 82
   row reset_crossing_extremes, met on the schematic: 43 steps (at least 1, at most 127) at slow_fast_passives sample 16; 20 values from 43 to 82

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner fast_slow_passives --samples 20``::

   reset_crossing fast_slow_passives mismatch: supply=1.32, t_run=0.0001..0.0001(sigma 4.1e-11), sampled=1.8321e-06..1.3199(sigma 0.644), crossing_step=54..101(sigma 11.6), vstart_level=0.33131..0.34322(sigma 0.00314), vrst_level=0.32138..0.33356(sigma 0.00327), vstart_minus_vrst_mv=8.1668..11.277(sigma 0.94), vrst_v=0.32138..0.33356(sigma 0.00327)
   row reset_crossing, met on the schematic: 101 steps (at least 1, at most 127) at fast_slow_passives sample 3; 20 values from 54 to 101
   row reset_crossing_extremes, met on the schematic: 101 steps (at least 1, at most 127) at fast_slow_passives sample 3; 20 values from 54 to 101

hold_leakage (node, steering and comparator input)
--------------------------------------------------

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner slow_cold``::

   hold_leakage slow_cold temp=70: high_start=0.39514, high_stop=0.39515, cal_start=0.39021, cal_stop=0.35166, low_start=0.34917, low_stop=0.34918, vrst_level=0.39529, node_cap_pf=1.2135, low_level_below_vrst_mv=46.116, leakage_at_vrst_pa=0.054608, leakage_below_vrst_pa=0.073485, leakage_pa=0.073485
   row hold_leakage, met on the schematic: 0.073485 pA (at most 0.5) at slow_cold temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner slow_cold_high``::

   hold_leakage slow_cold_high temp=70: high_start=0.39535, high_stop=0.39536, cal_start=0.39045, cal_stop=0.35194, low_start=0.34942, low_stop=0.34944, vrst_level=0.39555, node_cap_pf=1.2159, low_level_below_vrst_mv=46.122, leakage_at_vrst_pa=0.054716, leakage_below_vrst_pa=0.07363, leakage_pa=0.07363
   row hold_leakage, met on the schematic: 0.0736301 pA (at most 0.5) at slow_cold_high temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner fast_hot_low``::

   hold_leakage fast_hot_low temp=70: high_start=0.32724, high_stop=0.32726, cal_start=0.32187, cal_stop=0.27951, low_start=0.27676, low_stop=0.27682, vrst_level=0.32744, node_cap_pf=1.0138, low_level_below_vrst_mv=50.684, leakage_at_vrst_pa=0.12052, leakage_below_vrst_pa=0.33229, leakage_pa=0.33229
   row hold_leakage, met on the schematic: 0.332289 pA (at most 0.5) at fast_hot_low temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner slow_fast_passives``::

   hold_leakage slow_fast_passives temp=70: high_start=0.39511, high_stop=0.39512, cal_start=0.38968, cal_stop=0.34713, low_start=0.34438, low_stop=0.3444, vrst_level=0.39529, node_cap_pf=1.005, low_level_below_vrst_mv=50.905, leakage_at_vrst_pa=0.055277, leakage_below_vrst_pa=0.076495, leakage_pa=0.076495
   row hold_leakage, met on the schematic: 0.076495 pA (at most 0.5) at slow_fast_passives temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner fast_slow_passives``::

   hold_leakage fast_slow_passives temp=70: high_start=0.32769, high_stop=0.32771, cal_start=0.32291, cal_stop=0.28499, low_start=0.28249, low_stop=0.28253, vrst_level=0.3279, node_cap_pf=1.2497, low_level_below_vrst_mv=45.415, leakage_at_vrst_pa=0.12358, leakage_below_vrst_pa=0.31173, leakage_pa=0.31173
   row hold_leakage, met on the schematic: 0.31173 pA (at most 0.5) at fast_slow_passives temp=70

comparator_noise (comparator)
-----------------------------

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner slow_cold``::

   comparator_noise slow_cold: offset_at_trip=-3.7498e-05, source=-3.75e-05, stage1_sweep=0.29763, vrst_sweep=0.40679, gain_low=48.734, pole=2467.4, switch_ratio_1meg=4.0549, trip_offset_uv=-37.498, output_at_trip_v=1.08, op_less_sweep_vrst_uv=-0.020284, op_less_sweep_stage1_mv=-42.437, switch_drop_uv=-0.0022759, stage1_v=0.25519, mirror_v=0.25835, stage1_gain_db=48.734, pole_khz=2.4674, density_10khz_nv=505.06, switch_pole_mhz=4.0549, input_noise_uv=42.578, input_noise_lsb=0.21802
   row comparator_noise, met on the schematic: 0.218016 LSB rms (at most 0.5) at slow_cold

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner slow_cold_high``::

   comparator_noise slow_cold_high: offset_at_trip=-3.4499e-05, source=-3.45e-05, stage1_sweep=0.29978, vrst_sweep=0.407, gain_low=48.865, pole=2445.5, switch_ratio_1meg=21.371, trip_offset_uv=-34.499, output_at_trip_v=1.32, op_less_sweep_vrst_uv=0.03245, op_less_sweep_stage1_mv=-43.725, switch_drop_uv=-0.00090849, stage1_v=0.25605, mirror_v=0.25844, stage1_gain_db=48.865, pole_khz=2.4455, density_10khz_nv=504.19, switch_pole_mhz=21.371, input_noise_uv=42.419, input_noise_lsb=0.2172
   row comparator_noise, met on the schematic: 0.217198 LSB rms (at most 0.5) at slow_cold_high

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner fast_hot_low``::

   comparator_noise fast_hot_low: offset_at_trip=0.00044443, source=0.00044443, stage1_sweep=0.1589, vrst_sweep=0.32743, gain_low=34.983, pole=4322.7, switch_ratio_1meg=24.443, trip_offset_uv=444.43, output_at_trip_v=1.0799, op_less_sweep_vrst_uv=-13.591, op_less_sweep_stage1_mv=-6.125, switch_drop_uv=-0.0047402, stage1_v=0.15277, mirror_v=0.11173, stage1_gain_db=34.983, pole_khz=4.3227, density_10khz_nv=629.16, switch_pole_mhz=24.443, input_noise_uv=62.453, input_noise_lsb=0.31978
   row comparator_noise, met on the schematic: 0.319777 LSB rms (at most 0.5) at fast_hot_low

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner slow_fast_passives``::

   comparator_noise slow_fast_passives: offset_at_trip=-3.7498e-05, source=-3.75e-05, stage1_sweep=0.29763, vrst_sweep=0.40679, gain_low=48.734, pole=2467.4, switch_ratio_1meg=4.9295, trip_offset_uv=-37.498, output_at_trip_v=1.08, op_less_sweep_vrst_uv=0.031052, op_less_sweep_stage1_mv=-42.437, switch_drop_uv=-0.0022306, stage1_v=0.25519, mirror_v=0.25835, stage1_gain_db=48.734, pole_khz=2.4674, density_10khz_nv=505.05, switch_pole_mhz=4.9295, input_noise_uv=42.579, input_noise_lsb=0.21802
   row comparator_noise, met on the schematic: 0.218017 LSB rms (at most 0.5) at slow_fast_passives

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner fast_slow_passives``::

   comparator_noise fast_slow_passives: offset_at_trip=0.0004615, source=0.00046149, stage1_sweep=0.16067, vrst_sweep=0.32788, gain_low=35.353, pole=4148, switch_ratio_1meg=38.133, trip_offset_uv=461.5, output_at_trip_v=1.3199, op_less_sweep_vrst_uv=0.92855, op_less_sweep_stage1_mv=-6.5293, switch_drop_uv=-0.012422, stage1_v=0.15414, mirror_v=0.11191, stage1_gain_db=35.353, pole_khz=4.148, density_10khz_nv=628.04, switch_pole_mhz=38.133, input_noise_uv=61.298, input_noise_lsb=0.31387
   row comparator_noise, met on the schematic: 0.313865 LSB rms (at most 0.5) at fast_slow_passives
