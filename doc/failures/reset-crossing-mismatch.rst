Reset crossing spread over mismatch
===================================

Symptom
   Over 20 mismatch samples at tt the reset read crossed between step 27
   and step 128, and one sample never crossed inside the 128-step window.
   vstart - vrst spread from 8.5 to 18.3 mV (sigma 2.97 mV). The read
   counts S + d, the static crossing and the comparator's delay, and must
   hold S - 3 sigma >= 1 and S + d + 3 sigma <= 127.

Cause
   The level diodes run in moderate inversion (gm/I about 9 /V), so each
   percent of mismatch between their PMOS sources moves a level by about
   1.1 mV, and copies made with ``m`` share one draw, so the six vstart
   and two vrst sources mismatched as one device each. The reference
   chain moved every level current by about 7 % sigma. The comparator's
   trip spread with sigma 2.376 mV at tt, and of the summed variance
   (4.47 mV2) MINT and the ramp-side input MRAMP carry 34 % each, the
   mirror load 19 % and vstart - vrst 14 %. MINT's own share is fixed by
   its gate leakage and its coupling to the node.

Fix
   Every level source and diode is its own instance: vrst two 16u/8u
   sources into two 0.6u/80u diodes, vstart six into six 0.6u/84u diodes
   and RSTART, vclamp one of each. The diodes' 5 % longer channel gives
   about 4.7 mV of the step and RSTART, 15.3 um (8.2 kOhm), the rest, for
   8.33, 8.19 and 8.73 mV at tt, slow_cold and fast_hot, centred on the
   drawn comparator's delay. The bottom devices on vbn are 4u/16u (see
   Bias copies 23 % high), which halves the reference chain's share.
   MRAMP is four 0.7u/3.5u units of MINT's own size, two in parallel by
   two in series, which moves the trip by at most 0.36 mV and brings the
   expected offset sigma to 2.01 mV. A single larger device conducts 5 %
   less than MINT at tt and 12 % less at fast_hot at equal gate voltage,
   so the trip would move differently at each corner. Nothing on int
   moves (4.43 fF into int against 4.44 fF), and the ramp's load rises
   from 6.4 to 21.6 fF on its 5.1 pF. On the extracted core:

   ==========  =========  =====  =====  ====  ====  ===========  ===========
   Corner      Counted    Mean   Sigma  S     d     S - 3 sigma  S + d + 3
                                                                 sigma
   ==========  =========  =====  =====  ====  ====  ===========  ===========
   tt          49 to 92   70.5   10.6   42.1  28.3  10.4         102.1
   slow_cold   53 to 101  77.8   11.5   45.7  32.1  11.1         112.4
   fast_hot    44 to 82   62.7   9.5    38.6  24.0  10.1         91.1
   ==========  =========  =====  =====  ====  ====  ===========  ===========

   S is the bias's nominal step over the ramp's step at trim 16 and d the
   mean count less S. The predicted sigma (11.2, 12.4 and 9.8 steps) puts
   the edges at 8.5 or more and 115 or less. The same run read
   ramp_start_match 1.99 uV at fast_hot and displacement_nonproportional
   -26.5 uV.

   Attempts, on 20 samples at tt on the schematic unless named (op is an
   operating point of the bias over 40 seeds):

   * 16u/8u sources with ``m`` copies gave 2.04 mV and crossings 35 to 115.
   * Separate 0.3u/40u diodes gave 1.72 mV (56 to 99), 0.6u/80u 1.28 mV.
   * Four 16u/16u vrst sources gave 1.22 mV and a mean 1.5 mV lower.
   * One diode stack for both levels gave 0.85 mV (op) and
     ramp_start_match -20.2 uV at slow_cold and 1.32 V.
   * MPN and the vbp diode as 2 by 2 composites gave 1.08 mV (op) against
     1.13 mV and moved every vbp copy by 6 %.
   * The 12.5 mV step crossed 57 to 97, but on the extracted core, where d
     is 38 to 44 steps, its counted mean sat at 97, 110 and 92.
   * A 9.1 mV step with the recovery clamp gave a top edge of 119.0,
     136.8 and 113.1, and after the 14 nA tail 106.9, 119.5 and 93.9, but
     the final CI draw gave S - 3 sigma of -1.4, -2.7 and 0.0.
   * MRAMP at 1.4u/7u moved the trip by -4.87 mV (21 steps) at fast_hot,
     and two 1.4u/3.5u in series by -6.12 mV.
   * MLOAD and MLOADD at 1u/80u gave 0.47 mV but double the long row's
     height.
   * Four-unit load stacks gave 1.706 mV and a top edge of 110.9, 123.6
     and 92.7 (127.0 at slow_cold with RSTART at 17.2 um), but the output
     rose 19.5 us into the precharge (12.0 us without them) and
     ramp_start_match read 66.2 uV at fast_hot.

Run
   ``signoff sim signoff/tonslope.toml reset_crossing --corner CORNER
   -j 3``. The group sigmas come from a deck of tonslope_bias and the
   comparator's schematic on the kit's mismatch libraries over seeds 1 to
   40, with ``mm_ok=0`` on every group but one.
