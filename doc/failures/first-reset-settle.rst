First reset short of vrst
=========================

Symptom
   The channel bench's 500 pA conversion left the node 22.2 uV below vrst
   at the first rst fall at slow_cold, against the project's 20 uV row
   (3.5 uV at tt), while the second reset settled within 0.01 uV. After
   the level diodes were lengthened the same figure read -17.3 uV at
   slow_cold, and about -33 uV at 950 pA, so the row passed or failed with
   the photocurrent.

Cause
   The row measured the reset switch's drop, not a settling residue. In
   the first reset the photodiode is on the node from the second step, so
   its current is drawn from vrst through the switch's on-resistance and
   the node sits I x R below vrst for as long as the switch is on. A deck
   that repeats the end of the previous conversion and the first reset
   gave, 0.1 us before the rst fall at slow_cold, -0.08 uV at 0 pA and
   -22.18 uV at 500 pA, and -0.29 and -20.73 uV mid-reset. The offset is
   flat through the reset, a drop across about 41 kOhm. It is
   proportional to the current on the node, ICAL included, so it is a
   gain of R x C / T (under 0.1 %) that the model carries in its reset
   resistance and the trim takes out.

Fix
   The first reset's settling is taken with no photocurrent, on the
   channel bench's first dark conversion: the node less vrst 0.1 us before
   the rst fall (row first_reset_settle) and its change over the reset's
   last step (row first_reset_settle_change), each within 0.1 LSB
   (20 uV). The drop at 500 pA is printed apart as
   first_reset_switch_drop_500pA_uv. At tt the residue is +0.02 uV, its
   last step's change 0.00 uV and the drop -3.46 uV
   (``signoff sim signoff/tonslope.toml channel --corner tt``, on the
   commit that made the change).

Attempts
   - vrst at slow_cold from 0.425 V to 0.406 V with longer level diodes,
     which lowers the switch's on-resistance: -22.2 to -17.2 uV at 500 pA.
   - A 0.45u/0.13u reset switch: -13.7 uV at slow_cold, but its gate
     tunnelling is half as large again as the 0.3u switch's 0.098 pA at
     fast_hot. Not kept.

Run
   ``signoff sim signoff/tonslope.toml channel --corner slow_cold``
