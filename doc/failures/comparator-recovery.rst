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
   come back it must slew down past the trip, about 0.27 V, on the pair's
   differential current, which is a fraction of the 5.6 nA tail for a few
   millivolts of overdrive. In the bench the bias starts slowly at
   slow_cold (vrst arrives between 45 and 60 us), stage1 is driven to the
   tail, and it fell at about 9 mV/us to reach the trip at 110 us, after
   the read had started. The channel has the same hazard at every
   conversion, because the signal read leaves the ramp 60 mV below the
   node and the node reset gives the comparator only 24 steps to recover.
   The two samples that never crossed came from the drawn comparator's
   delay of about 37 steps, not the schematic's 22, with vstart - vrst at
   12.9 mV (counted mean 110).

Fix
   A PMOS (MCLAMP) from stage1 to vss has its gate on stage2. It is off
   while stage2 is high, so the delay and the noise are unchanged. Once
   stage2 has fallen it holds stage1 a little above the trip (0.38 V at
   slow_cold, 0.30 V at tt and 0.20 V at fast_hot), so the comparator
   recovers in a few microseconds. It was first kept at 1u/0.5u with its
   bulk in the pair's n-well, and is 0.3u/2u with its bulk at vdd as
   built, since the larger clamp raised the noise at fast_hot (see vstart
   precharge did not settle in the node reset). vstart - vrst is lowered
   to 9.1 mV to centre the count on the drawn delay (see Reset crossing
   spread over mismatch).

   Recovery from a ramp step of 62.5 mV below the node to 12.5, 4 and 2 mV
   above, with the 1u/0.5u clamp, took 4.6, 8.5 and 11.8 us at slow_cold
   (12.5, 34.1 and 62.4 us without), 4.6, 8.2 and 11.0 us at tt (12.3, 32.6
   and 58.7 us) and 4.0, 6.8 and 8.4 us at fast_hot (11.6, 27.0 and
   42.5 us). It adds 0.4 mV of systematic offset at fast_hot (0.68 against
   0.28 mV), which both reads share. Over the 20 samples, with the clamp
   added to the extracted netlist, the stage2 load resized and the final
   bias, the counts were 49 to 99, 51 to 111 and 52 to 97 at tt, slow_cold
   and fast_hot (mean 84.2, 95.1 and 82.5, sigma 11.6, 13.9 and 10.2). The
   drawn core without the clamp, on this release's bias at 300 nA and
   9.1 mV, counted 0 to 103 and 0 to 115 (two at 0 each) and 58 to 97.

   Attempts, each on the recovery deck:

   * A 0.3u/1u PMOS, gate and drain at vss, bulk on stage1, clamped at
     0.28 V at tt, at or below the trip, so tt and fast_hot never tripped.
   * 0.3u/4u and 0.15u/8u PMOS, gate and drain at vss, clamped below the
     trip at fast_hot.
   * Two stacked 0.3u/2u NMOS diodes clamped at 0.09 V at fast_hot.
   * A 0.3u/1u PMOS gated by stage2, bulk on stage1, recovered in 4.1, 7.3
     and 9.9 us at slow_cold with 0.58 mV of offset at fast_hot.
   * The same with its bulk at vdd recovered in 6.4, 13.1 and 20.2 us at
     slow_cold.
   * The same with its bulk in the pair's n-well recovered in 5.4, 10.3
     and 15.0 us (0.36 mV offset) but flipped 16 us into the node reset on
     the drawn core.

Run
   The recovery deck is tonslope_bias and the comparator's schematic at
   each corner's models, supply and temperature. The counts come from
   ``signoff sim -j 2 signoff/tonslope.toml reset_crossing --corner CORNER``.
