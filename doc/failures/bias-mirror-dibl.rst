Bias copies 23 % high
=====================

Symptom
   In the first cut of the bias, the iramp sink gave 61.5 nA and the
   level branches ran well above their currents, so vrst sat at 0.61 V
   instead of 0.37 V. Once the copies were corrected, iramp and the
   reference diode still stood 6.3 to 8.2 % sigma apart over mismatch,
   which alone fills the ramp's trim range.

Cause
   The kit's low-voltage NMOS has a strong drain-induced barrier lowering
   in weak inversion. At L = 2 um its current rises by 11 % from VDS 0.1 V
   to 0.2 V and by 66 % up to 0.8 V, so plain copies of a diode at 0.13 V
   carried far more than the diode. The first stacked reference also left
   vbnc unconnected from the stack. The spread came from the 1u/4u copy
   and reference, which run in weak inversion, where each millivolt of
   threshold mismatch is about 3 % of current.

Fix
   Every NMOS copy is cascoded. The reference is a stack of two diodes,
   and its top gives vbnc through a short rppd feed, so each copy's bottom
   device sits at the reference's own VDS. The NMOS unit is 1u/4u per
   50 nA, which keeps VGS near 0.2 V at tt and above 0.12 V at fast_hot.
   The iramp sink then gave 50.2 nA at tt.

   MREF, MIR and MPN are now 4u/16u and MPCB 2u/16u, 16 times their former
   area at the same W/L, and the cascodes stay 1u/4u. Every bottom device
   on vbn changes together, because 4u/16u on MREF and MIR alone moved
   vrst from 0.369 V to 0.279 V. Over 20 seeds:

   ==========  ===========  ============  ==========  ===========
   Corner      iramp sigma  iramp before  vrst sigma  vrst before
   ==========  ===========  ============  ==========  ===========
   tt          1.86 %                     2.8 mV      5.7 mV
   slow_cold   2.03 %       8.20 %        2.9 mV      5.8 mV
   fast_hot    1.54 %                     2.8 mV
   ==========  ===========  ============  ==========  ===========

   The nominal levels do not move (vrst 0.3692 V at tt, 0.4068 V at
   slow_cold and 0.3281 V at fast_hot). From the supply ramp's start,
   vrst comes within 0.1 mV of its final level at 49.7 us at tt, 54.1 us
   at slow_cold (53.5 us before) and 44.3 us at fast_hot, well inside the
   64 settle clocks.

Run
   An operating point of tonslope_bias alone, with iramp sunk into 0.3 V
   below vdd, on 20 seeds of the kit's ``mos_*_mismatch`` libraries at
   each corner's supply and temperature.
