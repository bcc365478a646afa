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
   mismatched as if they were one device each. A third part is common to
   both branches. The reference chain (MREF, MPN at 1u/4u and the vbp
   diode at 4u/2u) moves every level current by about 7 % sigma, which
   moves vrst by about 8.5 mV and the resistor's drop by the same 7 %.

Design
   vrst is two 16u/8u PMOS sources into two 0.6u/80u NMOS diodes. vstart
   is six 16u/8u sources into six 0.6u/84u diodes and 26 kOhm of rppd
   (0.5u by 50u). vclamp is one source into one 0.6u/80u diode. Every
   source and diode is its own instance. The vstart diodes' 5 % longer
   channel gives about 4.7 mV of the 12.5 mV step and the resistor the
   rest. The diode part rises from slow_cold to fast_hot and the resistor
   part falls, so the step holds within 0.5 mV over the corners, where the
   resistor alone spread it from 11.2 to 14.0 mV. With the photodiode
   dark, 0.1 us before the first rst fall:

   .. list-table::
      :header-rows: 1

      * - Corner
        - vrst, V
        - vclamp, V
        - vstart - vrst, mV
      * - tt
        - 0.369
        - 0.368
        - 12.55
      * - slow_cold
        - 0.407
        - 0.406
        - 12.88
      * - slow_cold at 1.32 V
        - 0.407
        - 0.406
        - 12.91
      * - fast_hot
        - 0.327
        - 0.326
        - 12.42
      * - fast_hot at 1.08 V
        - 0.326
        - 0.325
        - 12.40

   Both precharges still settle. The ramp's start, less vstart, differs
   between the two reads by 0.6 to 6.4 uV at every corner and crossing,
   against 20 uV.

Results
   ``signoff sim -j 2 signoff/tonslope.toml reset_crossing --corner tt``
   (and the other corners, with ``--at vdd=`` for the crossings), 20
   samples on the schematic:

   .. list-table::
      :header-rows: 1

      * - Corner
        - vstart - vrst, mV
        - sigma, mV
        - crossing steps
      * - tt
        - 10.7 to 15.3
        - 1.14
        - 57 to 97
      * - slow_cold
        - 10.8 to 15.9
        - 1.26
        - 66 to 114
      * - fast_hot
        - 10.8 to 15.0
        - 1.03
        - 47 to 79
      * - fast_hot at 1.08 V
        - 10.8 to 14.9
        - 1.02
        - 47 to 79

   The run at slow_cold and 1.32 V lost sample 5 to 'timestep too small'
   on iref at 3.4 us, while the supply ramps. The channel fixture's
   ICAL sinks its 500 pA from the start with the supply off, which pulls
   ical and pd to -0.58 V in the initial solution. The same sample with
   ICAL ramped like IREF ran (11.8 mV, step 67). The plan's 12.5 mV plus or
   minus 4 mV is met at every corner. The 1 mV sigma is still missed by
   0.02 to 0.26 mV.

Attempts
   All are 20 samples of reset_crossing at tt on the schematic, except
   where an operating point of the bias cell alone over 100 seeds is
   named.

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
      * - vstart's sources fed through the resistor into the vrst diodes,
          one diode stack for both (operating point, 40 seeds)
        - 11.4 to 15.9
        - 0.85
        -
      * - MPN and the vbp diode as 2 by 2 composites of their units
          (operating point, 40 seeds against 1.13 mV)
        - 8.8 to 14.2
        - 1.08
        -
      * - as built (operating point, 100 seeds)
        - 9.5 to 15.8
        - 1.01
        -

   Four 16u/16u vrst sources hardly narrowed the spread, lowered the mean
   by 1.5 mV and added 770 um2 of gate on vbp, so they were taken back.
   One diode stack for both levels removes the diodes' mismatch from the
   step and leaves only the reference chain's. It was not kept, because
   the reset switch then kicks vstart through vrst at the second rst fall,
   which is also where the precharge ends. The ramp then started 9 to
   15 uV higher in the reset read than in the signal read, and
   ramp_start_match read -20.2 uV at slow_cold and 1.32 V. The
   composites moved every vbp copy, the comparator's tail too, by 6 %,
   for no clear gain.

Centring on the drawn comparator
--------------------------------

The reset read counts S + d, where S is the static crossing and d the
comparator's delay, and it must hold S - 3 sigma >= 1 and
S + d + 3 sigma <= 127. On the extracted core d is 38 to 44 steps, not
the schematic's 18 to 22, because stage1 carries 23 fF of drawn load
(``vstart-precharge-settling.rst``). With the 12.5 mV step the counted
mean sat at 97 at tt, 110 at slow_cold and 92 at fast_hot, so the window's
top edge was missed. The step is now 9.1 mV: the resistor is 10 kOhm
(0.5u by 18.7u) on the 450 nA branch, and the diodes' 5 % longer channel
still gives about 4.7 mV of it. The bottom devices on vbn are 4u/16u
(``bias-mirror-dibl.rst``), which halves the reference chain's share of
the spread.

Operating point of tonslope_bias alone, nominal and over 20 seeds:

.. list-table::
   :header-rows: 1

   * - Corner
     - vrst, V
     - vstart - vrst, mV
     - sigma, mV
   * - tt
     - 0.3692
     - 9.13
     - 0.85
   * - slow_cold
     - 0.4068
     - 9.08
     - 0.89
   * - fast_hot
     - 0.3279
     - 9.45
     - 0.84

Reset crossing over the 20 samples of the row, on the extracted core with
the comparator's changes added by hand (``comparator-recovery.rst``).
The bench runs at trim 16, where the ramp falls 197.8, 179.4 and
226.1 uV a step at tt, slow_cold and fast_hot. S is the mean step over
the slope and d the counted mean less S.

.. list-table::
   :header-rows: 1

   * - Corner
     - vstart - vrst, mV
     - sigma, mV
     - vrst, V
     - Counted
     - S
     - d
     - S - 3 sigma
     - S + d + 3 sigma
   * - tt
     - 7.79 to 11.30
     - 0.75
     - 0.361 to 0.377
     - 49 to 99
     - 46.6
     - 37.6
     - 11.8
     - 119.0
   * - slow_cold
     - 7.69 to 11.42
     - 0.80
     - 0.398 to 0.414
     - 51 to 111
     - 51.1
     - 44.0
     - 9.4
     - 136.8
   * - fast_hot
     - 8.16 to 11.53
     - 0.73
     - 0.320 to 0.335
     - 52 to 97
     - 42.2
     - 40.3
     - 11.6
     - 113.1

Every sample is inside 1 to 127, but at slow_cold the 3 sigma edge is
missed by 10 steps. The channel loads the model's word instead of 16, and
a word moves the ramp's current by about 1 % a step. At slow_cold the
model picked 21 on the schematic, which shortens S by about 2.4 steps and
sigma by 0.7, and still leaves S + d + 3 sigma near 132. At fast_hot a
word near 3 to 8 lengthens S by 8 to 13 %, about 4 steps. The remaining
miss is d at slow_cold, which the drawn stage1 load sets.

The comparator's tail then rose from 5.6 to 14 nA, with a local bias for
its stage2 load and starving source (``comparator-node-reset-flip.rst``).
On the extracted core d fell to 22.1, 25.4 and 18.6 steps at tt,
slow_cold and fast_hot, the 20 samples counted 42 to 88, 48 to 97 and
37 to 78, and S + d + 3 sigma came to 106.9, 119.5 and 93.9, inside 127
at every corner.

The final CI run draws its 20 samples differently, because the bench
sources moved into one file and the kit's devices are numbered in another
order. With that draw the counts ran 52 to 109, 57 to 121 and 46 to 96 at
tt, slow_cold and fast_hot, with sigma 16.0, 17.9 and 14.1 steps, so
S - 3 sigma was -1.4, -2.7 and 0.0 and S + d + 3 sigma 125.5, 140.3 and
110.2. Every sample is inside the read, but the window's 3 sigma edges
are missed at tt and slow_cold, and the item stays in ``signoff/pending``.
