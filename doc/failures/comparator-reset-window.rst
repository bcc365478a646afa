Reset crossing window with the low-leakage comparator
=====================================================

Symptom
   The reset read must cross with S - 3 sigma >= 1 and
   S + d + 3 sigma <= 127 over 20 mismatch samples at every corner, where
   S is the static crossing and d the comparator's delay in steps of
   195 uV. With the comparator of the notes Comparator gate leakage on int
   and Comparator noise at fast_hot every corner missed an edge (a sample
   that never crosses counts 128, and S is the counted mean less the
   channel's d):

   ==========  ====================  =====  =====  ===========  ===========
   Corner      Counted               Mean   Sigma  S - 3 sigma  S + d + 3
                                                                sigma
   ==========  ====================  =====  =====  ===========  ===========
   tt          49 to 124             86.2   21.7   3.2          151.3
   slow_cold   62 to 128 (5 at 128)  104.4  21.0   18.9         167.4
   fast_hot    37 to 92              64.1   16.8   0.7          114.4
   ==========  ====================  =====  =====  ===========  ===========

   At slow_cold with vdd at 1.32 V the 20 samples count 63 to 128, 5 of
   them at 128, against 45 to 128 in release 1.

Cause
   The spread comes from the comparator's offset and from vstart - vrst
   in roughly equal parts. The pair is held to 2.45 um2 by its gate
   leakage, so its threshold mismatch alone is about 2.0 mV sigma, and
   the mirror load adds about 1 mV through gm_load/gm_pair = 0.84. Sample
   9 at tt has a pair delvto difference of 4.3 mV and a load difference
   of 3.2 mV in the same direction, and with the ramp stopped 4.4 mV
   below the node its ``out`` stayed high for the remaining 210 us.
   The offset sigma over 30 seeds is 2.40, 2.40 and 2.36 mV (2.45 mV in
   release 1), with a systematic offset of -0.01, -0.01 and 0.27 mV, and
   d is 18.0, 22.5 and 13.1 steps in the channel fixture (17.8, 21.4 and
   14.0 in the delay deck).

   vstart - vrst spread with sigma 2.04, 2.32 and 1.81 mV about a mean
   of 13.0, 14.5 and 11.6 mV, and the bench's trim 16 leaves the ramp
   about 10 % slow at slow_cold and 13 % fast at fast_hot. Without each
   sample's own vstart - vrst the crossings spread by 3.47, 3.52 and
   2.67 mV sigma, so at 1 mV of vstart - vrst they would still spread by
   14 to 19 steps. At 14 steps and d = 18 the window holds when S lies
   within 12 steps of 55, and at 19 steps it cannot hold.

Fix
   The cascoded copy with a 0.3u/8u common-source device is kept, and the
   locked row at tt is met (49 to 124 against 1 to 127). The window needs
   the untrimmed ramp centred on the corners, vstart - vrst at about 1 mV
   sigma and a comparator that matches better without more gate area on
   int.

   Attempts, with the offset sigma and d at tt:

   * The first cut (plain mirror copy, 1u/4u common-source device) gave
     2.51 mV and 14.1 steps, crossing 44 to 119 at tt (sigma 22.5), 55 to
     128 with 4 at 128 at slow_cold and 32 to 92 at fast_hot.
   * The first cut with a 1u/80u load gave 2.25 mV and 18.5 steps.
   * The first cut with a 0.7u/5u pair gave about 2.1 mV from its area and
     0.31 pA of gate current at ff.
   * The first cut with a 0.3u/1.2u common-source device gave d of
     10.9 steps and a systematic offset of 0.41 mV at tt and 0.68 mV at
     slow_cold.

Run
   The counts come from ``signoff sim signoff/tonslope.toml reset_crossing
   --corner CORNER --samples 20`` and d from
   ``tests/cases/comparator_delay.sp``. The offset is a DC sweep of int
   about the ramp at 0.38 V, with tonslope_bias and the comparator alone
   on 30 seeds of the kit's ``mos_*_mismatch`` libraries.
