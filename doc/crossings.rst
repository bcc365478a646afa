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

   reset_crossing slow_cold mismatch: supply=1.08, t_run=0.0001..0.0001(sigma 4.7e-11), sampled=-6.3009e-07..1.0803(sigma 0.505), crossing_step=57..121(sigma 17.9), vstart_level=0.40972..0.42279(sigma 0.00346), vrst_level=0.40027..0.41332(sigma 0.00351), vstart_minus_vrst_mv=7.7502..10.993(sigma 0.981), vrst_v=0.40027..0.41331(sigma 0.00351)
   row reset_crossing, met on the schematic: 121 steps (at least 1, at most 127) at slow_cold sample 17; 20 values from 57 to 121
   row reset_crossing_extremes, met on the schematic: 121 steps (at least 1, at most 127) at slow_cold sample 17; 20 values from 57 to 121

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner slow_cold_high --samples 20``::

   reset_crossing slow_cold_high mismatch: supply=1.32, t_run=0.0001..0.0001(sigma 4.1e-11), sampled=-5.0345e-07..1.3202(sigma 0.614), crossing_step=58..122(sigma 18), vstart_level=0.40995..0.42303(sigma 0.00346), vrst_level=0.40048..0.41353(sigma 0.00351), vstart_minus_vrst_mv=7.7744..11.019(sigma 0.982), vrst_v=0.40048..0.41353(sigma 0.00351)
   row reset_crossing, met on the schematic: 122 steps (at least 1, at most 127) at slow_cold_high sample 17; 20 values from 58 to 122
   row reset_crossing_extremes, met on the schematic: 122 steps (at least 1, at most 127) at slow_cold_high sample 17; 20 values from 58 to 122

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner fast_hot_low --samples 20``::

   reset_crossing fast_hot_low mismatch: supply=1.08, t_run=0.0001..0.0001(sigma 5.13e-11), sampled=1.449e-07..1.08(sigma 0.539), crossing_step=45..95(sigma 14.1), vstart_level=0.3308..0.34266(sigma 0.00312), vrst_level=0.32092..0.33306(sigma 0.00325), vstart_minus_vrst_mv=8.1285..11.224(sigma 0.938), vrst_v=0.32092..0.33306(sigma 0.00325)
   row reset_crossing, met on the schematic: 95 steps (at least 1, at most 127) at fast_hot_low sample 16; 20 values from 45 to 95
   row reset_crossing_extremes, met on the schematic: 95 steps (at least 1, at most 127) at fast_hot_low sample 16; 20 values from 45 to 95

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner slow_fast_passives --samples 20``::

   reset_crossing slow_fast_passives mismatch: supply=1.08, t_run=0.0001..0.0001(sigma 4.7e-11), sampled=-4.2385e-06..1.0803(sigma 0.538), crossing_step=45..98(sigma 14.8), vstart_level=0.40888..0.42185(sigma 0.00343), vrst_level=0.40027..0.41332(sigma 0.00351), vstart_minus_vrst_mv=6.8679..10.083(sigma 0.98), vrst_v=0.40027..0.41331(sigma 0.00351)
   row reset_crossing, met on the schematic: 98 steps (at least 1, at most 127) at slow_fast_passives sample 17; 20 values from 45 to 98
   row reset_crossing_extremes, met on the schematic: 98 steps (at least 1, at most 127) at slow_fast_passives sample 17; 20 values from 45 to 98

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner fast_slow_passives --samples 20``::

   reset_crossing fast_slow_passives mismatch: supply=1.32, t_run=0.0001..0.0001(sigma 4.1e-11), sampled=2.0897e-06..1.32(sigma 0.623), crossing_step=59..119(sigma 17.1), vstart_level=0.33214..0.34413(sigma 0.00316), vrst_level=0.32138..0.33356(sigma 0.00327), vstart_minus_vrst_mv=9.0613..12.16(sigma 0.939), vrst_v=0.32138..0.33356(sigma 0.00327)
   row reset_crossing, met on the schematic: 119 steps (at least 1, at most 127) at fast_slow_passives sample 16; 20 values from 59 to 119
   row reset_crossing_extremes, met on the schematic: 119 steps (at least 1, at most 127) at fast_slow_passives sample 16; 20 values from 59 to 119

hold_leakage (node, steering and comparator input)
--------------------------------------------------

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner slow_cold``::

   hold_leakage slow_cold temp=70: high_start=0.39514, high_stop=0.39514, cal_start=0.39032, cal_stop=0.352, low_start=0.3495, low_stop=0.34951, vrst_level=0.39529, node_cap_pf=1.2267, low_level_below_vrst_mv=45.793, leakage_at_vrst_pa=0.036119, leakage_below_vrst_pa=0.074282, leakage_pa=0.074282
   row hold_leakage, met on the schematic: 0.0742819 pA (at most 0.5) at slow_cold temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner slow_cold_high``::

   hold_leakage slow_cold_high temp=70: high_start=0.39535, high_stop=0.39536, cal_start=0.39055, cal_stop=0.35227, low_start=0.34975, low_stop=0.34976, vrst_level=0.39555, node_cap_pf=1.2291, low_level_below_vrst_mv=45.801, leakage_at_vrst_pa=0.036191, leakage_below_vrst_pa=0.074431, leakage_pa=0.074431
   row hold_leakage, met on the schematic: 0.0744309 pA (at most 0.5) at slow_cold_high temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner fast_hot_low``::

   hold_leakage fast_hot_low temp=70: high_start=0.32724, high_stop=0.32726, cal_start=0.32197, cal_stop=0.27973, low_start=0.27696, low_stop=0.27702, vrst_level=0.32744, node_cap_pf=1.0192, low_level_below_vrst_mv=50.482, leakage_at_vrst_pa=0.11664, leakage_below_vrst_pa=0.33521, leakage_pa=0.33521
   row hold_leakage, met on the schematic: 0.335209 pA (at most 0.5) at fast_hot_low temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner slow_fast_passives``::

   hold_leakage slow_fast_passives temp=70: high_start=0.39511, high_stop=0.39511, cal_start=0.38979, cal_stop=0.34748, low_start=0.34472, low_stop=0.34474, vrst_level=0.39529, node_cap_pf=1.0165, low_level_below_vrst_mv=50.565, leakage_at_vrst_pa=0.036707, leakage_below_vrst_pa=0.077368, leakage_pa=0.077368
   row hold_leakage, met on the schematic: 0.0773676 pA (at most 0.5) at slow_fast_passives temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner fast_slow_passives``::

   hold_leakage fast_slow_passives temp=70: high_start=0.32769, high_stop=0.32771, cal_start=0.323, cal_stop=0.2852, low_start=0.28268, low_stop=0.28273, vrst_level=0.3279, node_cap_pf=1.2564, low_level_below_vrst_mv=45.219, leakage_at_vrst_pa=0.12076, leakage_below_vrst_pa=0.31411, leakage_pa=0.31411
   row hold_leakage, met on the schematic: 0.314107 pA (at most 0.5) at fast_slow_passives temp=70

comparator_noise (comparator)
-----------------------------

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner slow_cold``::

   comparator_noise slow_cold: coarse=-3.75e-05, fine=-3.8855e-05, gain_low=53.154, pole=1197.7, trip_offset_uv=-38.855, stage1_v=0.29785, mirror_v=0.2555, stage1_gain_db=53.154, pole_khz=1.1977, pair_gm_us=0.22094, density_10khz_nv=525.41, pair_floor_uv=13.238, input_noise_uv=39.463, input_noise_lsb=0.20207
   row comparator_noise, met on the schematic: 0.202066 LSB rms (at most 0.5) at slow_cold

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner slow_cold_high``::

   comparator_noise slow_cold_high: coarse=-3.75e-05, fine=-3.5296e-05, gain_low=53.431, pole=1161.6, trip_offset_uv=-35.296, stage1_v=0.29959, mirror_v=0.25559, stage1_gain_db=53.431, pole_khz=1.1616, pair_gm_us=0.22133, density_10khz_nv=525.02, pair_floor_uv=13.027, input_noise_uv=39.109, input_noise_lsb=0.20025
   row comparator_noise, met on the schematic: 0.200252 LSB rms (at most 0.5) at slow_cold_high

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner fast_hot_low``::

   comparator_noise fast_hot_low: coarse=-0.00036749, fine=-0.00036679, gain_low=35.254, pole=7939.7, trip_offset_uv=-366.79, stage1_v=0.15887, mirror_v=0.13597, stage1_gain_db=35.254, pole_khz=7.9397, pair_gm_us=0.17785, density_10khz_nv=646.46, pair_floor_uv=42.276, input_noise_uv=82.547, input_noise_lsb=0.42267
   row comparator_noise, met on the schematic: 0.422666 LSB rms (at most 0.5) at fast_hot_low

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner slow_fast_passives``::

   comparator_noise slow_fast_passives: coarse=-3.75e-05, fine=-3.8625e-05, gain_low=53.181, pole=1340.3, trip_offset_uv=-38.625, stage1_v=0.29796, mirror_v=0.2555, stage1_gain_db=53.181, pole_khz=1.3403, pair_gm_us=0.22094, density_10khz_nv=525.45, pair_floor_uv=14.003, input_noise_uv=40.699, input_noise_lsb=0.20839
   row comparator_noise, met on the schematic: 0.208393 LSB rms (at most 0.5) at slow_fast_passives

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner fast_slow_passives``::

   comparator_noise fast_slow_passives: coarse=-0.00034245, fine=-0.00034131, gain_low=36.189, pole=7105.4, trip_offset_uv=-341.31, stage1_v=0.1607, mirror_v=0.13615, stage1_gain_db=36.189, pole_khz=7.1054, pair_gm_us=0.17842, density_10khz_nv=645.49, pair_floor_uv=39.935, input_noise_uv=82.919, input_noise_lsb=0.42457
   row comparator_noise, met on the schematic: 0.424572 LSB rms (at most 0.5) at fast_slow_passives
