Comparator slow to recover before the reset read
================================================

Symptom
   On the extracted core at slow_cold, one of the 20 reset_crossing
   samples counted 0 and two never crossed (counted 128). The sample that
   counted 0 had an ordinary vstart - vrst of 11.2 mV, and its ``cmp``
   went high about 10 steps into the read, long before the ramp reached
   the node.

Cause
   Stage1 swings from its low level, about 0.04 V, up to the tail, 0.63 V
   at tt and 0.75 V at slow_cold, whenever the ramp is below the node. To
   come back it must slew down past the trip, about 0.27 V, on the
   pair's differential current, which is a fraction of the 5.6 nA tail
   for a few millivolts of overdrive. In the bench the bias starts
   slowly at slow_cold (vrst arrives between 45 and 60 us), vstart lags
   vrst on the ramp's 5.1 pF, and stage1 is driven to the tail. It then
   fell at about 9 mV/us and reached the trip at 110 us, after the read
   had started. The channel has the same hazard at every conversion,
   because the signal read leaves the ramp 60 mV below the node and the
   node reset gives the comparator only 24 steps to recover.

   The two samples that never crossed are the window's other edge. The
   counted mean at slow_cold was 110, because vstart - vrst was 12.9 mV
   and the drawn comparator's delay is about 37 steps, not the 22 of the
   schematic.

Fix
   A PMOS (MCLAMP) is placed from stage1 to vss with its gate on stage2.
   It was first kept at 1u/0.5u with its bulk in the pair's n-well, and
   is 0.3u/2u with its bulk at vdd as built, since the larger clamp
   raised the noise at fast_hot (``vstart-precharge-settling.rst``). It
   is off while stage2 is high, so the delay and the noise are unchanged. Once stage2 has fallen,
   it holds stage1 a little above the trip (0.38 V at slow_cold, 0.30 V at
   tt and 0.20 V at fast_hot), so the comparator recovers in a few
   microseconds. vstart - vrst is lowered to 9.1 mV so that the count is
   centred on the drawn comparator's delay (see
   ``reset-crossing-mismatch.rst``), and the vstart branch is made faster
   (see ``vstart-precharge-settling.rst``).

Figures
-------

Recovery is the time from a step of the ramp, from 62.5 mV below the
node to the overdrive given, until ``out`` rises. It comes from a short
deck of tonslope_bias and the comparator's schematic at each corner's
models, supply and temperature, without mismatch. The offset is the
static trip from a DC sweep of the ramp in the same deck.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage1 high (V)
     - Recovery at 12.5, 4 and 2 mV (us)
     - Offset (mV)
   * - slow_cold, no clamp
     - 0.745
     - 12.5, 34.1, 62.4
     - -0.01
   * - tt, no clamp
     - 0.633
     - 12.3, 32.6, 58.7
     - -0.02
   * - fast_hot, no clamp
     -
     - 11.6, 27.0, 42.5
     - 0.28
   * - slow_cold, clamp
     - 0.380
     - 4.6, 8.5, 11.8
     - -0.01
   * - tt, clamp
     - 0.301
     - 4.6, 8.2, 11.0
     - -0.02
   * - fast_hot, clamp
     - 0.203
     - 4.0, 6.8, 8.4
     - 0.68

The clamp rows include the smaller stage2 load of
``vstart-precharge-settling.rst``. The clamp adds 0.4 mV of systematic
offset at fast_hot, which both reads share.

Reset crossing over 20 samples. The rows without the clamp are the drawn
core with this release's bias at 300 nA and 9.1 mV
(``signoff sim -j 2 signoff/tonslope.toml reset_crossing --corner
CORNER``). The drawn core does not yet carry the comparator's changes, so
the other rows rerun the same samples with them added to the extracted
core's netlist by hand, the clamp between the extracted stage1, stage2
and tail nets and the stage2 load resized, and with the final bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - Counted, no clamp
     - Counted, clamp
     - Mean
     - Sigma
   * - tt
     - 0 to 103 (2 at 0)
     - 49 to 99
     - 84.2
     - 11.6
   * - slow_cold
     - 0 to 115 (2 at 0)
     - 51 to 111
     - 95.1
     - 13.9
   * - fast_hot
     - 58 to 97
     - 52 to 97
     - 82.5
     - 10.2

Without the clamp the lower step leaves too little overdrive for the
comparator to recover from the bias start-up, and two samples at tt and
at slow_cold count 0. The window figures are in
``reset-crossing-mismatch.rst``.

Attempts
--------

Each attempt is the recovery deck at slow_cold, tt and fast_hot.

.. list-table::
   :header-rows: 1

   * - Clamp on stage1
     - Outcome
   * - 0.3u/1u PMOS, gate and drain at vss, bulk on stage1
     - clamps at 0.28 V at tt, at or below the trip, so the comparator
       no longer trips at tt and fast_hot
   * - 0.3u/4u and 0.15u/8u PMOS, gate and drain at vss
     - clamp level falls below the trip at fast_hot
   * - two stacked 0.3u/2u NMOS diodes to vss
     - clamps at 0.09 V at fast_hot, below the trip
   * - 0.3u/1u PMOS gated by stage2, bulk on stage1
     - recovers in 4.1, 7.3 and 9.9 us at slow_cold, but adds 0.58 mV of
       systematic offset at fast_hot
   * - the same with its bulk at vdd
     - recovers in 6.4, 13.1 and 20.2 us at slow_cold
   * - the same with its bulk in the pair's n-well
     - recovers in 5.4, 10.3 and 15.0 us at slow_cold, 0.36 mV offset at
       fast_hot, but flips 16 us into the node reset on the drawn core
   * - 1u/0.5u, bulk in the pair's n-well (kept at first)
     - figures above
