Reset crossing spread over mismatch
===================================

Symptom
   Over 20 mismatch samples at tt, the reset read crossed between step 27
   and step 128, and one sample never crossed inside the 128-step window.
   vstart - vrst spread from 8.5 to 18.3 mV (sigma 2.97 mV).

Cause
   The vrst and vstart diodes run in moderate inversion, where gm/I is
   only about 9 /V. Each percent of mismatch between the PMOS sources
   that feed them moves their levels by about 1.1 mV. The sources were the
   unit 4u/2u devices, about 3.5 % of current mismatch apiece.

Fix
   The vrst, vstart and vclamp sources are 16u/8u, the unit W/L at 16
   times the area. The same 20 samples now cross between step 35 and
   step 115 (sigma 22.8 steps) and vstart - vrst spreads from 9.6 to
   17.8 mV (sigma 2.04 mV). The remaining spread is the diodes' own and
   the comparator pair's, which is kept small for hold leakage.
