Reset crossing spread over mismatch
===================================

Symptom
   Over 20 mismatch samples at tt, the reset read crossed between step 27
   and step 128, and one sample never crossed inside the 128-step window.
   vstart - vrst spread from 8.5 to 18.3 mV (sigma 2.97 mV).

Cause
   The vrst and vstart diodes run in moderate inversion, where gm/I is
   only about 9 /V. Each percent of mismatch between the PMOS sources
   that feed them moves their levels by about 1.1 mV, and the diodes' own
   threshold mismatch adds to it. Copies made with ``m`` share one
   mismatch draw, so the six vstart sources and the two vrst sources
   mismatched as if they were one device each.

Attempts
   All runs are ``signoff sim signoff/tonslope.toml reset_crossing
   --corner tt``, 20 samples on the schematic.

   .. list-table::
      :header-rows: 1

      * - Level branches
        - vstart - vrst, mV
        - sigma, mV
        - crossing steps
      * - unit 4u/2u sources, m copies
        - 8.5 to 18.3
        - 2.97
        - 27 to 128
      * - 16u/8u sources, m copies
        - 9.6 to 17.8
        - 2.04
        - 35 to 115
      * - 16u/8u sources and 0.3u/40u diodes as separate instances
        - 9.5 to 16.4
        - 1.72
        - 56 to 99
      * - the same with 0.6u/80u diodes
        - 10.5 to 15.6
        - 1.28
        - 57 to 98
      * - the same with four 16u/16u vrst sources
        - 8.9 to 13.5
        - 1.22
        - 44 to 91

   The last attempt was taken back. It hardly narrowed the spread,
   lowered the mean by 1.5 mV and added 770 um2 of gate on vbp. The
   remaining spread is therefore not the sources' area, and the plan's
   1 mV sigma is still missed by about 0.3 mV.

Design
   vrst is two 16u/8u PMOS sources into two 0.6u/80u NMOS diodes. vstart
   is six 16u/8u sources into six diodes of the same kind at the same
   density, behind 41.7 kOhm of rppd. vclamp is one source into one such
   diode. Every source and diode is its own instance. The longer diodes
   also narrowed vrst's spread over the corners:

   .. list-table::
      :header-rows: 1

      * - Corner
        - vrst, V
        - vclamp, V
        - vstart - vrst, mV
      * - tt
        - 0.369
        - 0.368
        - 12.6
      * - slow_cold
        - 0.407
        - 0.406
        - 14.0
      * - slow_cold at 1.32 V
        - 0.407
        - 0.406
        - 14.1
      * - fast_hot
        - 0.327
        - 0.326
        - 11.2
      * - fast_hot at 1.08 V
        - 0.326
        - 0.325
        - 11.2

   These come from a deck that repeats one conversion's phases with the
   photodiode dark (levels 0.1 us before the first rst fall). Both
   precharges still settle, since the ramp's start differs between the
   two reads by 0.6 to 6.8 uV at every corner against 20 uV.
