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

   Three smaller terms were missing or counted twice:

   - The first reset leaves the node on the integration capacitance and
     the second on the held node alone, so the two reads start from
     different steps below vrst (0.22 and 0.34 mV at tt, the first with
     its 500 pA through the reset switch taken out).
   - The ramp starts the two reads from different precharges, and vrst
     moves by about 0.1 mV between the resets.
   - The reset switch's resistance was fitted from start levels taken
     0.5 us into the integration, so it held 0.24 MOhm of integration
     that the model then counted again, 0.5 % of gain.

Fix
   ``core_displacement.sp`` now runs the steps of one conversion after
   a 128-step ramp run that stands in for the preceding conversion's
   reset read: 500 pA on the node for 100 steps, the hold, the 384-step
   signal read, the node reset and the 128-step reset read. It gives the
   follow from the two reads, the ramp's start at each read against vrst
   at the reset read, and the node's level after each rst fall. ICAL is
   not used there, because its pin is still charging from the supply's
   start and lowered the node by 9 mV more than 100 us of 500 pA. The
   reset resistance is fitted less 0.5 us over the integration
   capacitance. At tt the model's code for the deck's 500 pA at trim 16
   is 128.15, and the deck's crossings are 127.93 steps apart.

   The block runs take 44.6 to 48 s of CPU at tt (0.1 us output step,
   two one-thread runs at a time), where they took 36 s before.

   The comparator crosses about 34 steps after the ramp passes the node
   at trim 16 and tt (100.2 steps into the reset read for a 12.7 mV
   distance). This is common to both reads and cancels, but it leaves
   28 steps of the reset read's 128.

Results
   Each row is from ``signoff sim signoff/tonslope.toml channel --corner
   CORNER`` with 101 diode units in the ramp. The model's codes are its
   quantized codes at the same word, with the exact value in
   parentheses.

   ==========  ====  ===========  ===========  ===========  ===========  =========
   Corner      trim  untrimmed    500 pA,      500 pA,      950 pA,      950 pA,
                     gain         transistors  model        transistors  model
   ==========  ====  ===========  ===========  ===========  ===========  =========
   tt          13    +0.24 %      132          132 (132.1)  251          251 (251.2)
   ==========  ====  ===========  ===========  ===========  ===========  =========

Remaining terms
   The hold current is fitted but not counted apart. Over a read it is
   part of the measured follow, and the two extra steps before the signal
   read give under 1 uV at 0.5 pA. The dark current is counted through
   the photodiode's path, at 0.1 pA at tt and 2 pA at 70 C. The channel
   bench's ramp_start_difference_uv (246.7 uV at tt) is taken against
   vstart at each read, and vstart moves between the reads with vrst, so
   it is not the difference that the code sees. The deck gives -4.5 uV
   for the ramp's own start difference at tt.
