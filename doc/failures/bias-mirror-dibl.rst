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
