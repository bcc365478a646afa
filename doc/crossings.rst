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

   reset_crossing slow_cold mismatch: supply=1.08, t_run=0.0001..0.0001(sigma 4.7e-11), sampled=-2.1994e-06..1.0803(sigma 0.529), crossing_step=48..97(sigma 14.3), vstart_level=0.40797..0.42588(sigma 0.00372), vrst_level=0.39835..0.41446(sigma 0.00344), vstart_minus_vrst_mv=7.6896..11.421(sigma 0.803), vrst_v=0.39835..0.41446(sigma 0.00344)
   row reset_crossing, met on the schematic: 97 steps (at least 1, at most 127) at slow_cold sample 4; 20 values from 48 to 97
   row reset_crossing_extremes, met on the schematic: 97 steps (at least 1, at most 127) at slow_cold sample 4; 20 values from 48 to 97

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner slow_cold_high --samples 20``::

   reset_crossing slow_cold_high mismatch: supply=1.32, t_run=0.0001..0.0001(sigma 4.1e-11), sampled=-2.511e-06..1.3202(sigma 0.645), crossing_step=49..97(sigma 14.3), vstart_level=0.4082..0.42612(sigma 0.00372), vrst_level=0.39855..0.41467(sigma 0.00344), vstart_minus_vrst_mv=7.7134..11.449(sigma 0.803), vrst_v=0.39855..0.41467(sigma 0.00344)
   row reset_crossing, met on the schematic: 97 steps (at least 1, at most 127) at slow_cold_high sample 4; 20 values from 49 to 97
   row reset_crossing_extremes, met on the schematic: 97 steps (at least 1, at most 127) at slow_cold_high sample 4; 20 values from 49 to 97

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner fast_hot_low --samples 20``::

   reset_crossing fast_hot_low mismatch: supply=1.08, t_run=0.0001..0.0001(sigma 5.1e-11), sampled=1.5877e-07..1.08(sigma 0.538), crossing_step=36..78(sigma 11.1), vstart_level=0.32978..0.34611(sigma 0.0034), vrst_level=0.31967..0.33462(sigma 0.00319), vstart_minus_vrst_mv=8.1204..11.492(sigma 0.73), vrst_v=0.31967..0.33462(sigma 0.00319)
   row reset_crossing, met on the schematic: 36 steps (at least 1, at most 127) at fast_hot_low sample 2; 20 values from 36 to 78
   row reset_crossing_extremes, met on the schematic: 36 steps (at least 1, at most 127) at fast_hot_low sample 2; 20 values from 36 to 78

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner slow_fast_passives --samples 20``::

   reset_crossing slow_fast_passives mismatch: supply=1.08, t_run=0.0001..0.0001(sigma 4.7e-11), sampled=-3.6899e-07..1.0803(sigma 0.539), crossing_step=38..78(sigma 11.7), vstart_level=0.40714..0.42491(sigma 0.00369), vrst_level=0.39835..0.41446(sigma 0.00344), vstart_minus_vrst_mv=6.7791..10.453(sigma 0.79), vrst_v=0.39835..0.41446(sigma 0.00344)
   row reset_crossing, met on the schematic: 38 steps (at least 1, at most 127) at slow_fast_passives sample 2; 20 values from 38 to 78
   row reset_crossing_extremes, met on the schematic: 38 steps (at least 1, at most 127) at slow_fast_passives sample 2; 20 values from 38 to 78

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner fast_slow_passives --samples 20``::

   reset_crossing fast_slow_passives mismatch: supply=1.32, t_run=0.0001..0.0001(sigma 4.1e-11), sampled=1.8265e-06..1.32(sigma 0.647), crossing_step=48..98(sigma 13.5), vstart_level=0.33105..0.34755(sigma 0.00343), vrst_level=0.32007..0.33508(sigma 0.0032), vstart_minus_vrst_mv=9.0519..12.472(sigma 0.741), vrst_v=0.32007..0.33508(sigma 0.0032)
   row reset_crossing, met on the schematic: 98 steps (at least 1, at most 127) at fast_slow_passives sample 4; 20 values from 48 to 98
   row reset_crossing_extremes, met on the schematic: 98 steps (at least 1, at most 127) at fast_slow_passives sample 4; 20 values from 48 to 98

hold_leakage (node, steering and comparator input)
--------------------------------------------------

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner slow_cold``::

   hold_leakage slow_cold temp=70: high_start=0.39514, high_stop=0.39514, cal_start=0.39032, cal_stop=0.352, low_start=0.3495, low_stop=0.34951, vrst_level=0.39529, node_cap_pf=1.2267, low_level_below_vrst_mv=45.793, leakage_at_vrst_pa=0.036119, leakage_below_vrst_pa=0.074282, leakage_pa=0.074282
   row hold_leakage, met on the schematic: 0.0742823 pA (at most 0.5) at slow_cold temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner slow_cold_high``::

   hold_leakage slow_cold_high temp=70: high_start=0.39535, high_stop=0.39536, cal_start=0.39055, cal_stop=0.35227, low_start=0.34975, low_stop=0.34976, vrst_level=0.39555, node_cap_pf=1.2291, low_level_below_vrst_mv=45.801, leakage_at_vrst_pa=0.036874, leakage_below_vrst_pa=0.07443, leakage_pa=0.07443
   row hold_leakage, met on the schematic: 0.0744305 pA (at most 0.5) at slow_cold_high temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner fast_hot_low``::

   hold_leakage fast_hot_low temp=70: high_start=0.32724, high_stop=0.32726, cal_start=0.32197, cal_stop=0.27973, low_start=0.27696, low_stop=0.27702, vrst_level=0.32744, node_cap_pf=1.0192, low_level_below_vrst_mv=50.481, leakage_at_vrst_pa=0.11664, leakage_below_vrst_pa=0.33521, leakage_pa=0.33521
   row hold_leakage, met on the schematic: 0.335207 pA (at most 0.5) at fast_hot_low temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner slow_fast_passives``::

   hold_leakage slow_fast_passives temp=70: high_start=0.39511, high_stop=0.39511, cal_start=0.38979, cal_stop=0.34748, low_start=0.34472, low_stop=0.34474, vrst_level=0.39529, node_cap_pf=1.0165, low_level_below_vrst_mv=50.565, leakage_at_vrst_pa=0.037272, leakage_below_vrst_pa=0.077368, leakage_pa=0.077368
   row hold_leakage, met on the schematic: 0.0773675 pA (at most 0.5) at slow_fast_passives temp=70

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
