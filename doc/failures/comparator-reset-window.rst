Reset crossing window with the low-leakage comparator
=====================================================

Symptom
   The reset read must cross with S - 3 sigma >= 1 and
   S + d + 3 sigma <= 127 over 20 mismatch samples at tt, slow_cold and
   fast_hot, where S is the static crossing and d the comparator's delay,
   both in steps of 195 uV. With the comparator of
   ``comparator-gate-leakage.rst`` and ``comparator-noise-fast-hot.rst``
   the window is still missed at every corner, and at slow_cold 5 of the
   20 samples never cross inside the 128-step read.

Cause
   The spread comes from the comparator's offset and from vstart - vrst,
   in roughly equal parts. The pair is held to 2.45 um2 by its gate
   leakage, so its threshold mismatch alone is about 2.0 mV sigma, and the
   mirror load adds about 1 mV through gm_load/gm_pair = 0.84 (the load
   runs in weak inversion at 2.8 nA). The two worst samples at tt (9 and
   15) have pair and load mismatch in the same direction. Sample 9 has a
   pair delvto difference of 4.3 mV and a load difference of 3.2 mV, and
   with the ramp stopped 4.4 mV below the node its ``out`` stayed high for
   the remaining 210 us.

   The mean moves with the corner. The bench runs at trim 16, where the
   untrimmed ramp is about 10 % slow at slow_cold and 13 % fast at
   fast_hot, and vstart - vrst averages 13.0, 14.5 and 11.6 mV at tt,
   slow_cold and fast_hot.

   The 5.6 nA tail makes d 13 to 23 steps, because stage1 starts from its
   low level and the pair's 80 nS must charge it to the trip with a small
   differential current. The slowest is slow_cold.

Figures
-------

Offset from a DC sweep of int about the ramp at 0.38 V, with
tonslope_bias and the comparator alone on the kit's ``mos_*_mismatch``
libraries, 30 seeds. The systematic offset is the same sweep without
mismatch. A positive offset makes the crossing later. The delay is
``tests/cases/comparator_delay.sp`` at each corner's models, supply and
temperature, and again in the channel fixture (the count at the crossing
less the step at which the ramp passes the node, reset-read level).

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV)
     - Systematic (mV)
     - d, delay deck (steps)
     - d, channel (steps)
   * - tt
     - 2.40
     - -0.01
     - 17.8
     - 18.0
   * - slow_cold
     - 2.40
     - -0.01
     - 21.4
     - 22.5
   * - fast_hot
     - 2.36
     - 0.27
     - 14.0
     - 13.1

In release 1 the same 30-seed sweep gave 2.45 mV, so the new comparator
matches about as well with a sixth of the gate width on int.

Reset crossing over 20 samples, from
``signoff sim signoff/tonslope.toml reset_crossing --corner CORNER --samples 20``.
A sample that never crosses counts 128. S is the counted mean less the
channel's d.

.. list-table::
   :header-rows: 1

   * - Corner
     - Counted range
     - Mean
     - Sigma
     - S - 3 sigma
     - S + d + 3 sigma
   * - tt
     - 49 to 124
     - 86.2
     - 21.7
     - 3.2
     - 151.3
   * - slow_cold
     - 62 to 128 (5 at 128)
     - 104.4
     - 21.0
     - 18.9
     - 167.4
   * - fast_hot
     - 37 to 92
     - 64.1
     - 16.8
     - 0.7
     - 114.4

At the crossing of the ranges (``--corner slow_cold --at vdd=1.32``) the
20 samples count 63 to 128, 5 of them at 128, against 45 to 128 in
release 1.

vstart - vrst spread with sigma 2.04, 2.32 and 1.81 mV in the same runs.
Taking each sample's own vstart - vrst out of its crossing leaves 3.47,
3.52 and 2.67 mV sigma, which is the comparator's offset in the channel
together with the ramp's own mismatch. With vstart - vrst at 1 mV sigma
the crossing would then spread with sigma 14 to 19 steps. At 14 steps and
d = 18 the window holds when S lies within 12 steps of 55, and at 19 steps
it cannot hold at all.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Offset sigma (mV)
     - d at tt (steps)
     - Other figures
   * - first cut: plain mirror copy on stage1, 1u/4u common-source device
     - 2.51
     - 14.1
     - crossing 44 to 119 at tt (sigma 22.5), 55 to 128 with 4 at 128 at
       slow_cold, 32 to 92 at fast_hot; noise 0.94 LSB at fast_hot
   * - first cut with load 1u/80u
     - 2.25
     - 18.5
     - slower mirror and stage1
   * - first cut with pair 0.7u/5u
     - about 2.1 (area)
     - not run
     - gate current 0.31 pA at ff
   * - first cut with common-source device 0.3u/1.2u
     - not run
     - 10.9
     - systematic offset 0.41 mV at tt and 0.68 mV at slow_cold
   * - cascoded copy, 0.3u/8u common-source device (kept)
     - 2.40
     - 17.8
     - crossing figures above

The row of the locked limits (tt) is met, 49 to 124 against 1 to 127. The
slow_cold samples miss it, and so would the project's own rows at
slow_cold and fast_hot. Closing the window needs the untrimmed ramp
centred on the corners and vstart - vrst at about 1 mV sigma as well as a
comparator that matches better without more gate area on int.
