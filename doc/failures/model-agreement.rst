Model against the transistors on the drawn core
===============================================

Symptom
   The first channel run on the extracted core at tt picked trim 8 and
   read 0, 14, 136, 255 and 1 for 0, 50, 500, 950 and 0 pA. The model gave
   -5.43 % untrimmed, +2.80 % at trim 8 and 132 at 500 pA, 4 codes below
   the transistors, against 2 LSB for model_agreement.

Cause
   The displacement deck lowered the held node with ICAL between its two
   reads. In the drawn steering ICAL reaches the node only through pd_mid
   and the pd_int switch, so with pd_int open the node did not move, the
   two reads' ramp travels differed by 32 uV, and the follow came out at
   -0.031. That made the model's step 3.1 % too fast. With the follow at
   zero the same logs give 0, 14, 136 and 255 at trim 8. Smaller terms
   were missing or counted twice:

   * The two reads start from different steps below vrst (0.27 and
     0.39 mV at tt and trim 13), since the first reset leaves the node on
     the integration capacitance and the second on the held node alone,
     and vrst moves by about 0.1 mV between the resets.
   * The reset switch's resistance, fitted 0.5 us into the integration,
     held 0.24 MOhm of integration that the model counted again (0.5 % of
     gain).
   * The ramp falls 0.2 to 0.4 % faster in a read than its current and
     capacitance give (194.2 against 193.7 uV a step at trim 5, fast_hot).
   * At fast_hot vrst and vstart move by up to 1 mV over a conversion
     with the ramp's current, so the node after the first reset sat
     0.53 mV below vrst at trim 16 and 0.08 mV at trim 5.

Fix
   ``core_displacement.sp`` runs two conversions on the sequencer's steps,
   the first dark and discarded, the second with 500 pA and no ICAL,
   whose pin was still charging and lowered the node by 9 mV more than
   100 us of 500 pA. It gives the follow, each read's ramp start against
   vrst, the node after each rst fall and the ramp's mean fall per step up
   to its crossing, at the word picked from the other three decks. The
   reset resistance is fitted less 0.5 us over the integration
   capacitance. The block runs take 54 to 63 s of CPU (36 s before). With
   101 diode units in the ramp every corner picks the same word in both,
   and the untrimmed gain is +0.05 %, +6.04 % and -7.16 %:

   ==========  ====  ==========================  ==========================
   Corner      Trim  500 pA, transistors, model  950 pA, transistors, model
   ==========  ====  ==========================  ==========================
   tt          13    132, 132 (131.86)           251, 251 (250.68)
   slow_cold   20    132, 132 (131.81)           249, 249 (249.26)
   fast_hot    5     134 (133.65), 134 (133.76)  253 (252.77), 254 (253.63)
   ==========  ====  ==========================  ==========================

   The dark codes are 0 and 0, 2 and 1, 1 and 1 against the model's
   -0.16, 1.31 and 0.58. At fast_hot the model reads 0.34 % high at
   950 pA (0.86 LSB), within the 0.4 % that the design review's case R8
   budgets for the model's gain. The slope factor is 1.0020, 1.0038 and
   1.0027 and the follow 0.0024, 0.0085 and 0.0021. The comparator
   crosses about 34 steps after the ramp passes the node (trim 16, tt),
   which cancels but leaves 28 steps of the reset read's 128. The channel
   bench's ramp_start_difference_uv (246.7 uV at tt, -1205 uV at
   fast_hot) is taken against vstart, which moves between the reads with
   vrst, while the deck gives the ramp's own start difference as -0.8 uV
   at tt and -255 uV at fast_hot and trim 16.

Run
   ``signoff sim signoff/tonslope.toml channel --corner CORNER`` for the
   transistors, and ``python3 -m model.block_runs`` as a command bench on
   tonslope_bias, tonslope_ramp and tonslope_core for the model. At
   fast_hot the transistors' exact code is the signal read's crossing
   time less the reset read's, in steps, from the same run's tables.
