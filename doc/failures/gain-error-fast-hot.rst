Gain after calibration at fast_hot
==================================

Symptom
   The first run of the whole model at fast_hot (``signoff sim
   signoff/tonslope.toml model --corner fast_hot``) gave
   gain_error_cal_pct = +2.0528 % against the specification's 2 %. Its
   noise-free search picked trim 6, where the full-scale gain was
   +0.946 %. Over the 400 backgrounds, each with its own seeded noise,
   394 searches ended at trim 6 and 6 at trim 5, whose gain was
   +2.053 %. tt gave +0.890 % and slow_cold +1.274 % in the same form of
   the model.

Cause
   Three parts add up.

   ICAL reaches the node 0.63 % short at fast_hot. node_integration fits
   496.85 pA from the node's extra fall with cal_int on, and an operating
   point of the core at fast_hot with the node held 25 mV below vrst
   gives the same (496.90 pA onto the node, while the ICAL pin passes
   500.13 pA). The missing 3.2 pA is leakage into the calibration path's
   own nets at 70 °C, which the common gate draws in place of charge from
   the node. It is 0.02 % at slow_cold (499.89 pA) and 0.2 % at tt
   (498.98 pA). Conversion A then reads low, the search settles on a
   ramp that is too slow for the photodiode, and the words it picks read
   0.63 % high against 3.90625 pA per LSB.

   The step falls badly. At trim 6 the exact A − B is 128.3 to 128.4,
   just above the 128 threshold, so trim 6 already reads 0.84 to 0.95 %
   high and trim 5, one step lower, 1.1 % more. Noise on A − B is
   0.95 LSB rms a pair at fast_hot (kTC 0.25, 0.25 and 0.37 LSB and the
   comparator's 0.31 LSB a read), plus each read's quantization. Over 32
   pairs the mean's spread is about 0.2 LSB, which rejects trim 6 in a
   few percent of searches.

   The model read 0.11 % high. Its ramp came from a run whose node stays
   far below the ramp, while in a read the ramp falls 0.1 % faster over
   its last few tens of millivolts before the node. Against the channel
   at tt and trim 15, the model's exact codes were 127.795 and 242.830 at
   500 and 950 pA, where the transistors' crossings give 127.608 and
   242.467 (``benches/channel.py`` tables, cmp's falls less ramp_run's
   rises).

Attempts
   The lines below are the same fitted model, from the fast_hot run's
   logs (``python3 -m model.tonslope_model --from-logs --workdir
   build/signoff/model_fast_hot/spec/model/fast_hot/model --temp 70``),
   with one term changed in a scratch run. None of them changes the
   product or the search's rule.

   .. list-table::
      :header-rows: 1

      * - Change, before the ramp's read slope
        - Worst of 400 (%)
        - Draws beyond 2 %
      * - none, 32 pairs on a close step
        - +2.053
        - 6
      * - 48 pairs
        - +2.053
        - 1
      * - 64 pairs
        - +2.053
        - 1
      * - 96 pairs
        - +0.946
        - 0
      * - ICAL at 500 pA onto the node
        - +0.946
        - 0
      * - ICAL at 498 pA onto the node
        - +0.946
        - 0
      * - ICAL at 497.5 pA onto the node
        - +2.053
        - 1
      * - no comparator noise
        - +2.053
        - 3
      * - no cal_int edge (19.1 µV, which makes A read higher)
        - +2.053
        - 22

Fix
   The model now scales the ramp's measured travel to the slope of a
   real read up to its crossing, from core_displacement (a factor of
   1.0012 at tt and 1.0011 at fast_hot). Its exact codes at tt and
   trim 15 became 127.642 and 242.539, within 0.04 and 0.08 LSB of the
   transistors'.

   At fast_hot the bench then gave +1.9434 %, inside 2 %. Trim 6 reads
   +0.838 % and trim 5 +1.943 %, and 37 of the 400 searches end at
   trim 5, so the row holds only while trim 5 itself stays within 2 %,
   with 0.057 % to spare. The same holds with 48 to 128 pairs, since the
   exact A − B at trim 6 falls to 128.19 at 399 pA of background. With
   ICAL delivered in full, every search ends at trim 6 (+0.838 %).

   The margin belongs to the calibration path, which is part of the
   drawn core and not changed here. Its leakage at 70 °C must come down
   for the row to keep a margin at fast_hot. The model prints the
   delivered ICAL as ``cal_current`` and A − B from node_integration
   beside its own at 0 and 399 pA (128.41 and 128.31 against the model's
   128.30 and 128.19 at trim 6), so a change to the path shows at once.
