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

   reset_crossing slow_cold mismatch: supply=1.08, t_run=0.0001..0.0001(sigma 4.7e-11), sampled=-2.3911e-06..1.0802(sigma 0.493), crossing_step=58..120(sigma 15.1), vstart_level=0.40797..0.42585(sigma 0.00372), vrst_level=0.39835..0.41444(sigma 0.00344), vstart_minus_vrst_mv=7.6886..11.418(sigma 0.802), vrst_v=0.39835..0.41444(sigma 0.00344)
   row reset_crossing, met on the schematic: 120 steps (at least 1, at most 127) at slow_cold sample 10; 20 values from 58 to 120
   row reset_crossing_extremes, met on the schematic: 120 steps (at least 1, at most 127) at slow_cold sample 10; 20 values from 58 to 120

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner slow_cold_high --samples 20``::

   reset_crossing slow_cold_high mismatch: supply=1.32, t_run=0.0001..0.0001(sigma 4.1e-11), sampled=-2.0577e-06..1.3202(sigma 0.598), crossing_step=58..121(sigma 15.2), vstart_level=0.4082..0.42609(sigma 0.00372), vrst_level=0.39855..0.41464(sigma 0.00344), vstart_minus_vrst_mv=7.7128..11.444(sigma 0.802), vrst_v=0.39854..0.41464(sigma 0.00344)
   row reset_crossing, met on the schematic: 121 steps (at least 1, at most 127) at slow_cold_high sample 10; 20 values from 58 to 121
   row reset_crossing_extremes, met on the schematic: 121 steps (at least 1, at most 127) at slow_cold_high sample 10; 20 values from 58 to 121

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner fast_hot_low --samples 20``::

   reset_crossing fast_hot_low mismatch: supply=1.08, t_run=0.0001..0.0001(sigma 5.1e-11), sampled=1.562e-06..1.0799(sigma 0.525), crossing_step=60..99(sigma 10.8), vstart_level=0.32975..0.34608(sigma 0.0034), vrst_level=0.31964..0.33459(sigma 0.00319), vstart_minus_vrst_mv=8.1225..11.488(sigma 0.729), vrst_v=0.31965..0.33459(sigma 0.00319)
   row reset_crossing, met on the schematic: 99 steps (at least 1, at most 127) at fast_hot_low sample 6; 20 values from 60 to 99
   row reset_crossing_extremes, met on the schematic: 99 steps (at least 1, at most 127) at fast_hot_low sample 6; 20 values from 60 to 99

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner slow_fast_passives --samples 20``::

   reset_crossing slow_fast_passives mismatch: supply=1.08, t_run=0.0001..0.0001(sigma 4.7e-11), sampled=-2.3535e-06..1.0802(sigma 0.534), crossing_step=41..98(sigma 13.3), vstart_level=0.40713..0.42489(sigma 0.00369), vrst_level=0.39835..0.41444(sigma 0.00344), vstart_minus_vrst_mv=6.7783..10.45(sigma 0.789), vrst_v=0.39835..0.41444(sigma 0.00344)
   row reset_crossing, met on the schematic: 98 steps (at least 1, at most 127) at slow_fast_passives sample 10; 20 values from 41 to 98
   row reset_crossing_extremes, met on the schematic: 98 steps (at least 1, at most 127) at slow_fast_passives sample 10; 20 values from 41 to 98

``signoff sim signoff/crossings/crossings.toml reset_crossing --corner fast_slow_passives --samples 20``::

   reset_crossing fast_slow_passives mismatch: supply=1.32, t_run=0.0001..0.0001(sigma 4.1e-11), sampled=3.1713e-06..1.32(sigma 0.56), crossing_step=76..123(sigma 13.1), vstart_level=0.33102..0.34751(sigma 0.00343), vrst_level=0.32004..0.33505(sigma 0.0032), vstart_minus_vrst_mv=9.0545..12.468(sigma 0.74), vrst_v=0.32004..0.33505(sigma 0.0032)
   row reset_crossing, met on the schematic: 123 steps (at least 1, at most 127) at fast_slow_passives sample 6; 20 values from 76 to 123
   row reset_crossing_extremes, met on the schematic: 123 steps (at least 1, at most 127) at fast_slow_passives sample 6; 20 values from 76 to 123

hold_leakage (node, steering and comparator input)
--------------------------------------------------

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner slow_cold``::

   hold_leakage slow_cold temp=70: high_start=0.39513, high_stop=0.39513, cal_start=0.39077, cal_stop=0.35257, low_start=0.35007, low_stop=0.35008, vrst_level=0.39528, node_cap_pf=1.2341, low_level_below_vrst_mv=45.208, leakage_at_vrst_pa=0.0061703, leakage_below_vrst_pa=0.032223, leakage_pa=0.032223
   row hold_leakage, met on the schematic: 0.0322227 pA (at most 0.5) at slow_cold temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner slow_cold_high``::

   hold_leakage slow_cold_high temp=70: high_start=0.39534, high_stop=0.39534, cal_start=0.39108, cal_stop=0.35292, low_start=0.3504, low_stop=0.3504, vrst_level=0.39554, node_cap_pf=1.2365, low_level_below_vrst_mv=45.142, leakage_at_vrst_pa=0.0054955, leakage_below_vrst_pa=0.032286, leakage_pa=0.032286
   row hold_leakage, met on the schematic: 0.0322863 pA (at most 0.5) at slow_cold_high temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner fast_hot_low``::

   hold_leakage fast_hot_low temp=70: high_start=0.32721, high_stop=0.3272, cal_start=0.32244, cal_stop=0.28033, low_start=0.27756, low_stop=0.27758, vrst_level=0.32741, node_cap_pf=1.0262, low_level_below_vrst_mv=49.852, leakage_at_vrst_pa=-0.030785, leakage_below_vrst_pa=0.14537, leakage_pa=0.14537
   row hold_leakage, met on the schematic: 0.145374 pA (at most 0.5) at fast_hot_low temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner slow_fast_passives``::

   hold_leakage slow_fast_passives temp=70: high_start=0.3951, high_stop=0.3951, cal_start=0.39029, cal_stop=0.34812, low_start=0.34538, low_stop=0.34538, vrst_level=0.39528, node_cap_pf=1.0238, low_level_below_vrst_mv=49.906, leakage_at_vrst_pa=0.005688, leakage_below_vrst_pa=0.034128, leakage_pa=0.034128
   row hold_leakage, met on the schematic: 0.0341279 pA (at most 0.5) at slow_fast_passives temp=70

``signoff sim signoff/crossings/crossings.toml hold_leakage --corner fast_slow_passives``::

   hold_leakage fast_slow_passives temp=70: high_start=0.32766, high_stop=0.32765, cal_start=0.3235, cal_stop=0.28579, low_start=0.28327, low_stop=0.28329, vrst_level=0.32787, node_cap_pf=1.2633, low_level_below_vrst_mv=44.599, leakage_at_vrst_pa=-0.03018, leakage_below_vrst_pa=0.12423, leakage_pa=0.12423
   row hold_leakage, met on the schematic: 0.124228 pA (at most 0.5) at fast_slow_passives temp=70

comparator_noise (comparator)
-----------------------------

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner slow_cold``::

   comparator_noise slow_cold: coarse=-1.25e-05, fine=-1.4945e-05, gain_low=58.709, pole=439.13, trip_offset_uv=-14.945, stage1_v=0.29367, mirror_v=0.22054, stage1_gain_db=58.709, pole_khz=0.43913, pair_gm_us=0.09693, density_10khz_nv=758.41, pair_floor_uv=11.647, input_noise_uv=31.94, input_noise_lsb=0.16354
   row comparator_noise, met on the schematic: 0.163541 LSB rms (at most 0.5) at slow_cold

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner slow_cold_high``::

   comparator_noise slow_cold_high: coarse=-1.25e-05, fine=-1.4995e-05, gain_low=58.703, pole=440.05, trip_offset_uv=-14.995, stage1_v=0.29369, mirror_v=0.22061, stage1_gain_db=58.703, pole_khz=0.44005, pair_gm_us=0.097114, density_10khz_nv=757.75, pair_floor_uv=11.649, input_noise_uv=31.909, input_noise_lsb=0.16338
   row comparator_noise, met on the schematic: 0.163383 LSB rms (at most 0.5) at slow_cold_high

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner fast_hot_low``::

   comparator_noise fast_hot_low: coarse=0.00026242, fine=0.00026262, gain_low=34.049, pole=5089.5, trip_offset_uv=262.62, stage1_v=0.15121, mirror_v=0.094231, stage1_gain_db=34.049, pole_khz=5.0895, pair_gm_us=0.075774, density_10khz_nv=965.31, pair_floor_uv=50.332, input_noise_uv=99.457, input_noise_lsb=0.50925
   row comparator_noise, missed on the schematic: 0.509251 LSB rms (at most 0.5) at fast_hot_low

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner slow_fast_passives``::

   comparator_noise slow_fast_passives: coarse=-1.25e-05, fine=-1.5005e-05, gain_low=58.711, pole=448.99, trip_offset_uv=-15.005, stage1_v=0.29362, mirror_v=0.22054, stage1_gain_db=58.711, pole_khz=0.44899, pair_gm_us=0.09693, density_10khz_nv=758.41, pair_floor_uv=11.777, input_noise_uv=32.202, input_noise_lsb=0.16488
   row comparator_noise, met on the schematic: 0.164882 LSB rms (at most 0.5) at slow_fast_passives

``signoff sim signoff/crossings/crossings.toml comparator_noise --corner fast_slow_passives``::

   comparator_noise fast_slow_passives: coarse=0.00025784, fine=0.00026054, gain_low=34.954, pole=4318.3, trip_offset_uv=260.54, stage1_v=0.15145, mirror_v=0.094403, stage1_gain_db=34.954, pole_khz=4.3183, pair_gm_us=0.076081, density_10khz_nv=963.34, pair_floor_uv=46.272, input_noise_uv=93.909, input_noise_lsb=0.48084
   row comparator_noise, met on the schematic: 0.480843 LSB rms (at most 0.5) at fast_slow_passives
