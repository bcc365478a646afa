vstart precharge against its power
==================================

Symptom
   At 100 nA the 24-step precharge after a 384-step read left the ramp
   2.0 mV (10 LSB) short of vstart at tt. At 450 nA, always on, it settled
   (ramp_start_match -0.22 uV at tt), but the branch drew 540 of the
   channel's 1049 nW and analog_power read 1.070 uW, against 0.8 uW.

Cause
   vstart's diodes sit at vrst's density, moderate inversion at 0.37 V, so
   the branch shows about 0.12 V / I to the 5.1 pF ramp (1.19 MOhm at
   100 nA). The precharge must also settle after the comparator flips back
   11 to 16 us into the node reset, whose edge kicks vbp and vbpc and with
   them vstart (``comparator-node-reset-flip.rst``). The current is needed
   only while ramp_run is low, yet it also flowed through the reads.

Fix
   Eight of the nine 50 nA units, sources and diodes together, run only
   while ramp_run is low (155 of 667 steps). The ninth has eight times the
   series resistance and holds vstart at its level through the reads, so
   that the precharge switch stays off and the block runs read vstart as
   the precharge sees it. The switched sources are 8u/4u, MSW sits between
   them and their cascode, and the foot switch is two stacked 4u/0.13u
   devices.

   ==========  ============  ============  ==========  ==========  ===========
   Corner      analog_power  analog_power  ramp_start  ramp level  first_reset
               before (uW)   after (uW)    match (uV)  difference  dark (uV)
                                                       (uV)
   ==========  ============  ============  ==========  ==========  ===========
   tt          1.070         0.692         0.82        -2.44       0.04
   slow_cold   0.965         0.618         3.04        0.53        0.03
   fast_hot    1.217         0.812         -1.75       -6.25       0.06
   ==========  ============  ============  ==========  ==========  ===========

   The ramp starts 8.45, 7.71 and 9.98 mV above vrst at tt, slow_cold and
   fast_hot (8.31, 8.18 and 8.70 mV before). The shift moved three
   quantized results: the model's word is 15 at tt and 21 at slow_cold (14
   and 20), and the dark code at slow_cold reads 1 (0), where the model's
   exact dark reading is 0.81 LSB (0.82). vstart - vrst spreads 1.07 mV
   sigma at tt (0.95 mV), and the reset read counts 50 to 105, 53 to 117
   and 48 to 95 over 20 samples (50 to 95, 54 to 108 and 44 to 82). The
   draws differ, since the bias holds more devices. At the crossings
   fast_hot_low and slow_cold_high, ramp_start_match reads 0.33 and
   2.08 uV, and slow_cold_high counts 54 to 117 (55 to 108 in
   ``doc/crossings.rst``).

   Attempts:

   * Switched on ramp_pre by an NMOS at the 16u/8u sources' cascode drain:
     vbpc kicked by up to 220 mV, ramp_start_match -55 uV at tt.
   * MSW between the 16u/8u sources and their cascode: vbp kicked by
     7.8 mV, vstart 85 uV off at the end of the node reset.
   * 4u/2u sources: the step moved -3.6, -5.3 and -0.6 mV at the corners.
   * 8u/4u on ramp_pre: the row read 10.65 uV at slow_cold on a 0.55 uV
     level difference, since vstart was 26 mV off 2 us after turning off.
   * Sources alone switched, all nine diodes kept: vstart 167 mV low in the
     reads, where the ramp_current block run takes the model's start step.
   * One 4u/0.13u foot switch: vstart 3.6 mV low in the reads at fast_hot.

Run
   ``signoff sim signoff/tonslope.toml channel --corner CORNER`` and
   ``signoff sim -j 1 signoff/tonslope.toml reset_crossing --corner CORNER
   --samples 20``, with ``signoff/crossings/crossings.toml`` for the
   crossings. The attempts ran in a deck of the core_displacement block
   run's two conversions at trim 16 with 500 pA, and in the bias and ramp
   alone with the control switched every 100 us.
