Bias copies 23 % high
=====================

Symptom
   In the first cut of the bias, the iramp sink gave 61.5 nA and the
   level branches ran well above their currents, so vrst sat at 0.61 V
   instead of 0.37 V.

Cause
   The kit's low-voltage NMOS has a strong drain-induced barrier lowering
   in weak inversion. At L = 2 um its current rises by 11 % from VDS 0.1 V
   to 0.2 V and by 66 % up to 0.8 V. Plain copies of a diode at 0.13 V
   therefore carried far more than the diode. The first stacked reference
   also left vbnc unconnected from the stack.

Fix
   Every NMOS copy is cascoded. The reference is a stack of two diodes,
   and its top gives vbnc through a short rppd feed, so each copy's bottom
   device sits at the reference's own VDS. The NMOS unit is 1u/4u per
   50 nA, which keeps VGS near 0.2 V at tt and above 0.12 V at fast_hot.
   The iramp sink then gave 50.2 nA at tt.

iramp mismatch
--------------

The iramp copy (1u/4u under its 1u/4u cascode) and the reference diode
(1u/4u) left iramp 6.3 to 8.2 % sigma apart over mismatch, which alone
fills the ramp's trim range. Both run in weak inversion, where each
millivolt of threshold mismatch is about 3 % of current. MREF, MIR and
MPN are now 4u/16u and MPCB 2u/16u, 16 times their former area at the
same W/L. Every bottom device on vbn changes together, because a copy of
another length or width than the reference moves its current by tens of
percent in weak inversion (4u/16u on MREF and MIR alone moved vrst from
0.369 V to 0.279 V). The cascodes stay 1u/4u.

Operating point of tonslope_bias alone, iramp sunk into 0.3 V below vdd,
20 seeds of the kit's ``mos_*_mismatch`` libraries at each corner's
supply and temperature:

.. list-table::
   :header-rows: 1

   * - Corner
     - iramp sigma, before
     - iramp sigma, after
     - vrst sigma, before
     - vrst sigma, after
   * - tt
     - 
     - 1.86 %
     - 5.7 mV
     - 2.8 mV
   * - slow_cold
     - 8.20 %
     - 2.03 %
     - 5.8 mV
     - 2.9 mV
   * - fast_hot
     -
     - 1.54 %
     -
     - 2.8 mV

The nominal levels do not move (vrst 0.3692 V at tt, 0.4068 V at
slow_cold, 0.3281 V at fast_hot). The larger gates load vbn, which the
50 nA reference charges alone, but the bias still settles well inside
the 64 clocks: from the supply ramp's start, vrst is within 0.1 mV of its
final level at 54.1 us at slow_cold (53.5 us before), 49.7 us at tt and
44.3 us at fast_hot. vbp, which carries the level sources' 1150 um2 of
gate on its 50 nA diode, is the slow node and was not changed.
