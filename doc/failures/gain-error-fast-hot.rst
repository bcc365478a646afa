Gain after calibration at fast_hot
==================================

Symptom
   The first run of the whole model at fast_hot gave gain_error_cal_pct
   = +2.0528 % against 2 %. Its noise-free search picked trim 6, where the
   full-scale gain was +0.946 %, and of the 400 searches with noise 394
   ended at trim 6 and 6 at trim 5, whose gain was +2.053 %. tt gave
   +0.890 % and slow_cold +1.274 %.

Cause
   ICAL reached the node 0.63 % short at fast_hot. node_integration fits
   496.85 pA (``cal_current``), and an operating point of the extracted
   core with the node 25 mV below vrst gives 496.90 pA onto the node while
   the pin passes 500.13 pA. The switches that conversion A alone
   turns on tunnel from their gates into the calibration path's nets, and
   ICAL draws that current in place of charge from the node, so A reads
   low. A minimum NMOS with its channel at 0.3 V passes 0.23, 0.43, 0.82
   and 1.70 pA at ff and 70 °C with its gate at 1.0, 1.1, 1.2 and 1.32 V,
   0.04, 0.08, 0.15 and 0.35 pA at tt and 0.01, 0.02, 0.03 and 0.08 pA at
   ss and 0 °C. The shares of A - B were +1.42 pA for MCLIS (cal_mid to
   pd_mid on cal_int), +1.39 pA for MCLIN (the NMOS half of cal's gate),
   +0.44 pA for MCLDP (the dump's PMOS half, off), +0.15 pA for MCAL and
   -0.15 pA for MCLIP.

   The step also falls badly. At trim 6 the exact A - B is 128.3 to 128.4,
   so trim 6 reads 0.84 to 0.95 % high and trim 5 1.1 % more, and A - B
   carries 0.95 LSB rms of noise a pair (kTC 0.25, 0.25 and 0.37 LSB and
   the comparator's 0.31 LSB a read), about 0.2 LSB over 32 pairs. The
   model read 0.11 % high besides, because a read's ramp falls 0.1 % faster
   near the node (127.795 and 242.830 at 500 and 950 pA against the
   transistors' 127.608 and 242.467, tt and trim 15).

Fix
   The model scales the ramp's travel to a read's slope from
   core_displacement (1.0012 at tt, 1.0011 at fast_hot), which gave 127.642
   and 242.539, and +1.9434 % at fast_hot with 37 of the 400 searches at
   trim 5, 0.057 % inside 2 %. MCLIS and MCLDP are removed (attempt 4
   below), since MCLIT joins cal_mid to pd_mid whenever pd_int is high and
   the dump's NMOS conducts at vclamp at every corner. With cal_int raised
   one step before pd_int, node_integration gave the same cal_drop_v
   (24.664 mV) and start level, to 0.1 uV, at fast_hot. MCLIN's own 1.4 pA
   remains, because only an NMOS carries ICAL at every corner. A vss track
   in the layout stands where cal_dump_b's was, since cal_int_b otherwise
   couples 2.52 fF into vrst and moves it by 6.3 mV for about 2 us.

   ========================  ==============  ==============  ==============
   Before and after          tt              slow_cold       fast_hot
   ========================  ==============  ==============  ==============
   cal_current (pA)          498.98, 499.38  499.89, 500.11  496.85, 498.90
   gain_error_cal_pct        +0.769, +0.927  +1.183, +0.341  +1.943, +1.002
   cal_int_edge_uv           -6.0, +12.0     +0.9, +11.7     -19.1, +13.2
   search words, after       14 to 15        20              6 to 7
   cal_cap less cap, after   -2.0 fF         -2.2 fF         -1.2 fF
   ========================  ==============  ==============  ==============

   The channel at fast_hot then picked trim 7 and read 0, 12, 127, 242 and
   0 (errors -0.51, -1.31, -1.51 and -1.71 LSB, conversion 0.566), where it
   had picked trim 6 and read 128 and 244 at 500 and 950 pA. The
   noise-free search now ends at trim 7, whose exact A - B of 127.65 the
   two reads' counts give as 128, and the channel's gain there is -0.08 %.
   ICAL still reaches the node 0.24 % short at fast_hot, which is MCLIN's
   tunnelling, and ``signoff run signoff/core.toml`` gives hold_leakage
   0.152, 0.073 and 0.336 pA.

   With node_integration's clamp and dump closing one step after pd_int and
   cal_int, as in the sequencer, the cal_int step reads +33.9 uV at tt and
   +37.1 uV at fast_hot (0.17 and 0.19 LSB), which stands under
   edge_per_edge in ``signoff/pending``. The model carries it in the gain
   (gain_error_cal_pct +0.842 % at tt and +0.905 % at fast_hot). With
   ICAL's share taken out and 15 us left to settle, the step is about
   +41 uV (+33 uV before the change), of which pd_mid's 25 mV rise on its
   1.57 fF to int is about 37 uV. Taken 0.5 us after the fall, as the
   block run did, the node's A - B at fast_hot read -45.0 uV before the
   change, -3.6 uV with attempt 4 before the vss track and -12.8 uV as
   built, and raising cal_dump one step after the fall moved it by
   -3.7 uV.

   Attempts on the model, one term changed in a scratch fit from the first
   fast_hot run's logs:

   ==================================  ================  ===============
   Change                              Worst of 400 (%)  Beyond 2 %
   ==================================  ================  ===============
   none, 32 pairs on a close step      +2.053            6
   48 pairs                            +2.053            1
   64 pairs                            +2.053            1
   96 pairs                            +0.946            0
   ICAL at 500 pA onto the node        +0.946            0
   ICAL at 498 pA onto the node        +0.946            0
   ICAL at 497.5 pA onto the node      +2.053            1
   no comparator noise                 +2.053            3
   no cal_int edge (19.1 uV)           +2.053            22
   ==================================  ================  ===============

   Attempts on the extracted netlist, ICAL onto the node in pA with the
   node 25 and 50 mV below vrst:

   =========================  ==============  ==============  ==============
   Change                     fast_hot        tt              slow_cold
   =========================  ==============  ==============  ==============
   none                       496.90, 496.42  499.40, 499.36  499.72, 499.71
   MCLIS removed (1)          498.32, 498.07
   PMOS half alone (2)        499.70, 499.65  493.76, 259.42  56.20, 21.05
   2, n-well at vclamp (3)    500.79, 500.75  499.71, 499.70  499.75, 499.75
   MCLIS, MCLDP removed (4)   498.76, 498.53  499.53, 499.51  499.73, 499.73
   4, n-well at vclamp (5)    498.95, 498.72  499.54, 499.51  499.73, 499.73
   4, cal_mid dummy (6)       500.18, 500.17  499.63, 499.63  499.73, 499.73
   =========================  ==============  ==============  ==============

   Attempt 3 also drops MCLDP and makes MCLIP 0.3 um wide, and carries only
   285 pA at slow_cold with the node 100 mV down. The dummy of attempt 6
   adds 1.4 pA to the node in every plain conversion at fast_hot and moved
   integration_offset from -78 uV to -137 uV (cal_current 499.73 pA,
   gain_error_cal +0.81 %).

Run
   ``signoff sim signoff/tonslope.toml model --corner CORNER``, with
   ``--out build/signoff/model_CORNER`` for the hold timing, and
   ``signoff sim signoff/tonslope.toml channel --corner fast_hot``. The
   scratch fits are ``python3 -m model.block_runs --from-logs --workdir
   build/signoff/model_fast_hot/spec/model/fast_hot/model --temp 70``.
