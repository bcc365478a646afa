Model against the transistors on the drawn core
===============================================

The model counts each read as the ramp's start less the node's level at
the read's start, divided by the ramp's step, less the share of the step
that the held node follows. The block runs in ``benches/blocks`` give
every term at the corner, and the channel bench compares the model's
code at 500 pA with the transistors' (row model_agreement, within 2 LSB).

Symptom
   The first run on the extracted core (``signoff sim
   signoff/tonslope.toml channel --corner tt``) picked trim 8 and read
   0, 14, 136, 255 and 1 for 0, 50, 500, 950 and 0 pA. The model gave
   -5.43 % untrimmed, +2.80 % at trim 8 and 132 at 500 pA, 4 codes below
   the transistors.

Cause
   The displacement deck lowered the held node with ICAL between its two
   reads. In the drawn steering ICAL reaches the node only through
   pd_mid and the pd_int switch, so with pd_int open the node did not
   move, the two reads' ramp travels differed by 32 uV, and the ratio of
   the node's and the ramp's differences gave a follow of -0.031. That
   made the model's step 3.1 % too fast. With the follow at zero the same
   logs give codes 0, 14, 136 and 255 at trim 8.

   Smaller terms were missing or counted twice:

   - The first reset leaves the node on the integration capacitance and
     the second on the held node alone, so the two reads start from
     different steps below vrst (0.27 and 0.39 mV at tt and trim 13,
     the first with its 500 pA through the reset switch taken out).
   - The ramp starts the two reads from different precharges, and vrst
     moves by about 0.1 mV between the resets.
   - The reset switch's resistance was fitted from start levels taken
     0.5 us into the integration, so it held 0.24 MOhm of integration
     that the model then counted again, 0.5 % of gain.
   - The ramp falls 0.2 to 0.4 % faster in a read than its current and
     capacitance, taken at a fixed level with an operating point and a
     1 kHz ac run, give (194.2 against 193.7 uV a step at trim 5 and
     fast_hot).
   - At fast_hot vrst and vstart move by up to 1 mV over a conversion,
     by amounts that depend on the ramp's current, so the two reads'
     levels must be taken at the word the search picks. At trim 16 the
     node after the first reset sat 0.53 mV below vrst at the reset
     read, and at trim 5 0.08 mV.

Fix
   ``core_displacement.sp`` runs two conversions with bench-driven
   controls on the sequencer's steps, the first dark and discarded as in
   the channel, the second with 500 pA. It gives the follow from the two
   reads, the ramp's start at each read against vrst at the reset read,
   the node's level after each rst fall, and the ramp's mean fall per
   step from 5 us into the signal read to its crossing. The block runs
   fit the other three decks first, pick a word without these terms, and
   run this deck at that word. ICAL is not used in it, because its pin
   is still charging from the supply's start and lowered the node by
   9 mV more than 100 us of 500 pA. The reset resistance is fitted less
   0.5 us over the integration capacitance.

   The block runs take 54 to 63 s of CPU (two one-thread runs at a time,
   then the displacement deck alone), where they took 36 s before.

   The comparator crosses about 34 steps after the ramp passes the node
   at trim 16 and tt (100.2 steps into the reset read for a 12.7 mV
   distance). This is common to both reads and cancels, but it leaves
   28 steps of the reset read's 128.

Results
   The transistors' codes are from ``signoff sim signoff/tonslope.toml
   channel --corner CORNER`` with 101 diode units in the ramp. At
   fast_hot the unquantized code is the signal read's crossing time less
   the reset read's, in steps, from the same run's tables. The model's
   codes are from ``python3 -m model.tonslope_model`` run as a command
   bench on the same three cells at the same corner, with the exact
   value in parentheses. Every corner picks the same word in both.

   ==========  ====  ==========  =============  =============  =============  =============
   Corner      trim  untrimmed   500 pA,        500 pA,        950 pA,        950 pA,
                     gain        transistors    model          transistors    model
   ==========  ====  ==========  =============  =============  =============  =============
   tt          13    +0.05 %     132            132 (131.86)   251            251 (250.68)
   slow_cold   20    +6.04 %     132            132 (131.81)   249            249 (249.26)
   fast_hot    5     -7.16 %     134 (133.65)   134 (133.76)   253 (252.77)   254 (253.63)
   ==========  ====  ==========  =============  =============  =============  =============

   The dark codes are 0 and 0, 2 and 1, 1 and 1 on the transistors
   against the model's -0.16, 1.31 and 0.58. At fast_hot the model reads
   0.34 % high at 950 pA (0.86 LSB), within the 0.4 % of R8. The
   fitted slope factor is 1.0020, 1.0038 and 1.0027 and the follow
   0.0024, 0.0085 and 0.0021 at tt, slow_cold and fast_hot.

Remaining terms
   The hold current is fitted but not counted apart. Over a read it is
   part of the measured follow, and the two extra steps before the signal
   read give under 1 uV at 0.5 pA. The dark current is counted through
   the photodiode's path, at 0.1 pA at tt and 2 pA at 70 C. The channel
   bench's ramp_start_difference_uv (246.7 uV at tt, -1205 uV at
   fast_hot) is taken against vstart at each read, and vstart moves
   between the reads with vrst, so it is not the difference that the
   code sees. The deck gives -0.8 uV at tt for the ramp's own start
   difference at the picked word, and -255 uV at fast_hot and trim 16.
