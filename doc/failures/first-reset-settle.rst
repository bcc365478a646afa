First reset short of vrst
=========================

Symptom
   The channel bench's 500 pA conversion left the node 22.2 uV below vrst
   at the first rst fall at slow_cold, against the project's 20 uV row
   (3.5 uV at tt). The second reset settled within 0.01 uV.

Cause
   The photocurrent flows through the reset switch. In the first reset the
   photodiode is on the node from the second step, so its current is drawn
   from vrst through the switch's on-resistance, and the node sits
   I x R below vrst for as long as the switch is on. The vrst diode itself
   has settled long before the fall. A deck that repeats the previous
   conversion's reset read and result step, then the first 24-step reset
   (the photodiode at the clamp for one step, then on the node, the current
   changed at the fourth step), gave these figures at slow_cold, 0.1 us
   before the rst fall:

   .. list-table::
      :header-rows: 1

      * - Photocurrent
        - node - vrst at the fall
        - node - vrst mid-reset
      * - 0 pA
        - -0.08 uV
        - -0.29 uV
      * - 500 pA
        - -22.18 uV
        - -20.73 uV

   The offset is flat through the reset, so it is a drop across about
   41 kOhm, not a recovery. It is proportional to the current on the
   node, ICAL included, so it is a gain term of R x C / T (under 0.1 %)
   that the power-up trim takes out with the rest of the gain.

Fix
   The switch's on-resistance at slow_cold falls with vrst. With the
   longer level diodes (see the reset crossing note) vrst at slow_cold
   moved from 0.425 V to 0.406 V, and the same deck now gives:

   .. list-table::
      :header-rows: 1

      * - Corner, 500 pA
        - first reset
        - second reset
        - ramp start, signal less reset read
      * - tt
        - -3.5 uV
        - 0.01 uV
        - -0.2 uV
      * - slow_cold
        - -17.2 uV
        - 0.00 uV
        - 3.4 uV
      * - slow_cold at 1.32 V
        - -3.3 uV
        - 0.00 uV
        - -2.4 uV
      * - fast_hot
        - -1.8 uV
        - 0.02 uV
        - 6.4 uV
      * - fast_hot at 1.08 V
        - -3.5 uV
        - 0.02 uV
        - 6.3 uV

   The row is met by 2.8 uV at slow_cold, at 500 pA only. The drop grows
   with the photocurrent (about -33 uV at 950 pA).

Attempt
   A 0.45u/0.13u reset switch gave -13.7 uV at slow_cold (with the
   release 1 bias), but its gate tunnelling is half as large again as the
   0.3u switch's 0.098 pA at fast_hot, over the reset's 0.10 pA share of
   the hold leakage. It was not kept.
