Gain after calibration at fast_hot
==================================

Symptom
   The model bench at fast_hot (``signoff sim signoff/tonslope.toml model
   --corner fast_hot``) gave gain_error_cal_pct = +2.0528 % against the
   specification's 2 %. Its noise-free search picks trim 6, where the
   full-scale gain is +0.946 %. Over the 400 backgrounds, each with its
   own seeded noise, 394 searches end at trim 6 and 6 at trim 5, whose
   gain is +2.053 %. The worst draw is the 140 pA background. tt gave
   +0.890 % and slow_cold +1.274 %.

Cause
   Two parts add up.

   ICAL reaches the node 0.63 % short at fast_hot. node_integration fits
   496.85 pA from the node's extra fall with cal_int on, and an operating
   point of the core at fast_hot with the node held 25 mV below vrst
   gives the same (496.90 pA onto the node, while the ICAL pin passes
   500.13 pA). The missing 3.2 pA is leakage into the calibration path's
   own nets at 70 °C, which the common gate draws in place of charge from
   the node. It is 0.02 % at slow_cold (499.89 pA) and 0.2 % at tt
   (498.98 pA). Conversion A then reads low, the search settles on a
   ramp that is too slow for the photodiode, and every trim word reads
   0.63 % high against 3.90625 pA per LSB.

   The step falls badly. At trim 6 the exact A − B is 128.44, so the
   noise-free word already sits 0.34 % above the 128 threshold, and one
   word lower is 1.1 % more. Noise on A − B is 0.95 LSB rms a pair at
   fast_hot (kTC 0.25, 0.25 and 0.37 LSB and the comparator's 0.31 LSB a
   read), plus each read's quantization. Over 32 pairs the mean's spread
   is about 0.2 LSB, so trim 6 is rejected in about 1.5 % of searches,
   which the 400 draws resolve as 6 cases.

Attempts
   Each line is the same fitted model, from the fast_hot run's logs
   (``python3 -m model.tonslope_model --from-logs --workdir
   build/signoff/model_fast_hot/spec/model/fast_hot/model --temp 70``),
   with one term changed in a scratch run. None of them changes the
   product.

   .. list-table::
      :header-rows: 1

      * - Change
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

   The search's rule (32 pairs, within 3 codes) is shared with the
   sequencer and stays as it is. With the calibration path as drawn,
   about 96 pairs would hold the 400 draws at fast_hot, three times the
   worst search's length. With ICAL delivered in full, 32 pairs hold
   them with 1.05 % to spare, and the noise alone does not reach 2 %.

Fix
   Not made here, because the steering is part of the drawn core. The
   calibration path's leakage at 70 °C must come down below about 2 pA
   for the worst draw to stay within 2 % on 32 pairs. The model reports the delivered ICAL as
   ``cal_current`` and A − B from node_integration beside its own at 0
   and 399 pA (128.55 and 128.45 against the model's 128.44 and 128.33
   at trim 6), so a change to the path shows at once.
