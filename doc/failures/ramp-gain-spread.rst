Untrimmed gain spread over the corners
======================================

Symptom
   At trim 16 the release 1 channel read 10 % high at slow_cold and 13 %
   low at fast_hot. The trim DAC gives 84 to 115 units, so slow_cold
   needed about trim 26 and fast_hot about trim 3, which leaves nothing of
   the 3 to 28 window for the ramp's mismatch.

Cause
   The code goes as the ramp's capacitance over the node's capacitance
   and the ramp current. Three parts moved with the corner.

   The cap corner. CRAMP is all cap_cmim, while the node is a 1 pF
   cap_cmim beside the photodiode's fixed 1 pF. The block runs give a
   ramp capacitance of 5.128, 5.637 and 4.619 pF and an integration
   capacitance of 2.034, 2.135 and 1.935 pF at tt, slow_cold and
   fast_hot, so the capacitor ratio alone moves the gain by +4.8 % and
   -5.3 %.

   The NMOS 50:1 mirror. Its input cascode sat in triode (14 mV across
   it at tt) because its drain is the bottom devices' gate, so the input
   stack's drain sat 37 mV below the output stack's at tt and only
   96 mV (3.2 UT) above ground at fast_hot. The ratio was also built as
   5 devices in parallel against 10 in series, and in the kit's model a
   series stack of ten 1u/20u devices carries 1/10.1 to 1/11.1 of one
   device, depending on VGS and corner, while one 1u/200u device carries
   1/2.2 to 1/8.2. The mirror gave 51.3, 52.6 and 48.8 to 1 at tt,
   slow_cold and fast_hot.

   The trim switches. An on 0.3u/0.5u switch passes gate tunnelling
   current from its driven gate into the sum node, about 0.35 nA at
   fast_hot, so bit 0 there was worth 1.7 units and trim 15 gave more
   current than trim 16.

   The PMOS trim mirror adds 0.74 % at fast_hot by DIBL (its diode sits
   at 0.19 V, its outputs near 1.2 V), and the bias's iramp output
   another 1.1 %.

Fix
   The 50:1 mirror is built from identical units: a 0.15u/60u cascode
   over a stack of five 0.6u/20u devices, 50 in parallel (m=50) on the
   input and one on the output. The cascodes are self-biased from the
   input cascode's diode, so both stacks see the same drain voltage, and
   vbnc is no longer used inside the ramp. The mirror now gives 50.2,
   50.1 and 49.9 to 1, with 12 devices in place of 37. The trim switches
   are 0.15u/0.13u, which makes the bits binary within 0.2 % at
   fast_hot (9.84, 19.68, 39.35, 78.74 and 157.69 pA). The PMOS diode has
   98 units, which centres the untrimmed gain between slow_cold and
   fast_hot.

   Against tt, the ramp current at trim 16 now moves by -0.59 % at
   slow_cold and +1.96 % at fast_hot (986.1, 980.3 and 1005.4 pA in the
   block runs with 101 diode units), where it moved by -3.2 % and +8.4 % before (1.006, 0.973
   and 1.091 nA, ramp at 0.35 V). The ramp's own
   mismatch over 20 samples at tt, from an exact 50 nA, is 1.80 % sigma
   (1.82 % before).

   The input stacks put about 3000 um2 of gate on nin, so the mirror is
   slower than before. After a trim step from 16 to 15 the ramp current
   is 0.24 % off 20 us later and settled to 0.003 % at 50 us (0.05 % and
   0.001 % before), and from power-up it takes about 100 us instead of
   60 us. A conversion's reads start at least 128 us after a trim change.
   The output resistance is unchanged at tt, and at fast_hot the current
   rises 0.37 % from a ramp of 0.25 V to 0.40 V (0.28 % before), and
   the ramp_slope case gives 0.106 LSB of nonlinearity over the whole
   384-step run at trim 16 (0.177 LSB before).
   tests/cases/ramp_slope.sp took 10.2 s of CPU at tt instead of 20.2 s,
   and the reset_crossing deck 0.64 to 0.81 ms a Newton iteration
   instead of 0.80 to 0.97 ms.

Attempts
   Each figure is the model's untrimmed gain and the word its noise-free
   search picks, from ``signoff sim signoff/tonslope.toml model --corner
   CORNER`` with the model bench entry, on the schematic.

   ====================================  =========  =========  =========
   Attempt                               tt         slow_cold  fast_hot
   ====================================  =========  =========  =========
   1. release 1 ramp (channel bench)     +1 %       +10 %      -13 %
   2. new mirror and switches, 97 units  -3.03 %    +3.15 %    -12.0 %
      (word)                             12         19         2
   3. 101 units, 0.15u/60u cascode       +1.14 %    +7.56 %    -7.56 %
      (word)                             17         24         6
   4. 98 units, model with the reset     +0.91 %    +7.51 %    -7.60 %
      drop (word)                        16         23         7
   5. 98 units, drawn core               -2.75 %    +3.28 %    -9.67 %
      (word)                             10         16         3
   6. 101 units, drawn core              +0.05 %    +6.04 %    -7.16 %
      (word)                             13         20         5
   7. 103 units, fixed ICAL gate and     -         +6.28 %    -7.30 %
      the ramp side's stack (word)                  22         8
   ====================================  =========  =========  =========

   Attempt 7 tried to centre the words that the ramp's own 3 sigma
   (1.8 %) gives. With 101 units the same circuit picks 20 and 6 at
   slow_cold and fast_hot, and 14 to 26 and 1 to 11 at 3 sigma either
   way. With 103 units the picks are 22 and 8, and 16 to 29 and 3 to 13.
   The two corners' 3 sigma words span 26 words against the 25 of 3 to 28,
   so no diode size holds both, and the diode stays at 101 units.

   Attempts 5 and 6 simulate the drawn core from its extraction, with the
   model of ``model-agreement.rst``, from ``signoff sim /tmp/model.toml
   model --corner CORNER``, where ``/tmp/model.toml`` includes
   ``signoff/tonslope.toml`` and adds a command bench running ``python3 -m
   model.tonslope_model --ramp-sigma-pct 1.8`` on the same three cells.
   The drawn core adds node capacitance (pd_mid 45 fF, CMID 24 fF, cal_mid
   39 fF), which lowered every untrimmed gain by about 3 %, so the diode
   went from 98 to 101 units. The untrimmed gain is then centred at
   -0.56 %, and the channel bench picks the same words (``signoff sim
   signoff/tonslope.toml channel --corner CORNER``). Each word of attempt 6 is about 4 below the word that the
   same untrimmed gain would give, because conversion A still integrates
   ICAL on 4 to 5 % more capacitance than conversion B integrates the
   photocurrent (2.177 against 2.085 pF at tt), and the search ends about
   3.3 % high. Once that capacitance is gone, the words will be near 16,
   22 and 9.

   Attempt 4 follows a model change. Current that flows through the
   reset switch during the first reset lowers the level the integration
   starts from, by 1.38, 1.42 and 1.48 MOhm times the current at tt,
   slow_cold and fast_hot (node_integration's start levels with and
   without 500 pA). That adds about 2.8 % to every gain and moved the
   centre, so the diode went from 101 to 98 units. At attempt 3 the
   crossings of the ranges gave -7.06 % at fast_hot with vdd = 1.08 V
   and +7.14 % at slow_cold with vdd = 1.32 V, inside the corners.

   With the ramp's own 3 sigma (5.4 %), attempt 6 picks words from 14 to
   26 at slow_cold and from 0 to 10 at fast_hot, so the 3 to 28 window
   is missed by three words at fast_hot while the calibration capacitance
   stays. With it gone, the words would run from about 17 to 28 and 4 to
   14. The bias's iramp copy at 1.5 % sigma would widen each end by about
   two more words, which the 5-bit trim of 1 % steps cannot hold at
   both corners. At attempt 4 the words ran from 18 to 30 at
   slow_cold and from 1 to 11 at fast_hot, so the 3 to 28 window was
   missed by two words at each end (``python3 -m
   model.tonslope_model --from-logs --ramp-sigma-pct 1.8`` on each
   corner's logs). The bias's iramp copy (1u/4u against
   the reference's 1u/4u) adds 6.3 % sigma over the same 20 samples,
   which no centring can absorb. The cap corner's 10 % stays as long as
   the ramp is all cap_cmim and the node is half a fixed capacitance.

   The mismatch figures come from an operating point of the bias and
   the ramp with ``.lib cornerMOSlv.lib mos_tt_mismatch`` and
   ``.option seed=1`` to ``seed=20``, the ramp held at 0.35 V at trim 16.
