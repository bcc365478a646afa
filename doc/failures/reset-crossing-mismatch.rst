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

Comparator offset over mismatch
-------------------------------

The counts spread more than the bias explains. A short deck runs
tonslope_bias and the comparator's schematic on the kit's
``mos_*_mismatch``, ``res_*_mismatch`` and ``cap_*_mismatch`` libraries
at each corner's supply and temperature, with int on vrst. It sweeps the
ramp about int (50 uV, then 0.5 uV steps) and takes the trip as ramp less
int where ``out`` crosses half the supply, over seeds 1 to 40
(``.option seed=N``, as signoff sets it). A positive trip makes the
crossing earlier. One group of devices at a time keeps its mismatch and
the rest get ``mm_ok=0``, which the kit's subcircuits read as no
mismatch. Sigma in mV:

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - tt
     - slow_cold
     - fast_hot
   * - MINT
     - 1.229
     - 1.229
     - 1.231
   * - MRAMP
     - 1.229
     - 1.229
     - 1.231
   * - MLOAD and MLOADD
     - 0.916
     - 0.933
     - 0.891
   * - the comparator's other devices
     - 0.030
     - 0.025
     - 0.106
   * - tonslope_bias, on the trip
     - 0.000
     - 0.000
     - 0.009
   * - every device
     - 2.376
     - 2.375
     - 2.369
   * - tonslope_bias, on vstart - vrst
     - 0.783
     - 0.815
     - 0.767

Of the summed variance at tt (4.47 mV2) MINT and MRAMP carry 34 % each,
the mirror load 19 %, vstart - vrst 14 % and the rest nothing, and the
other corners split the same way. The MINT and MRAMP rows agree exactly
because a device with ``mm_ok=0`` takes no draw, so each group's first
device sees the same numbers. The run with every device on draws
differently. With 40 seeds a sigma is good to about 11 %, so its 2.38 mV
lies about two such errors above the summed 1.97 mV, and the shares are
taken from the group runs. The nominal trip is 0.081, 0.039 and
0.342 mV.

Only MINT's share is fixed, by its gate leakage and its coupling to the
node. The ramp side and the load were each tried larger, with MINT as it
is. Each attempt is the same deck with the changed group's mismatch on,
plus a nominal run for the trip's mean. The delay is
``tests/cases/comparator_delay.sp`` with each corner's models, supply,
temperature and ramp slope at trim 16, in steps from the ramp passing int
to ``out`` falling.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Group sigma, mV
     - Nominal trip, mV
     - Delay, steps
     - Outcome
   * - as built
     - 1.23 ramp, 0.92 load
     - 0.08, 0.04, 0.34
     - 16.3, 20.1, 9.4
     -
   * - MRAMP 1.4u/7u
     - 0.615, 0.614, 0.617
     - -1.74, 0.21, -4.87
     -
     - rejected, the trip moves 21 steps at fast_hot
   * - MRAMP as 1.4u/3.5u over 1.4u/3.5u in series
     - 0.638, 0.639, 0.637
     - -3.15, -1.26, -6.12
     -
     - rejected
   * - MRAMP as four 0.7u/3.5u units, two in parallel by two in series
     - 0.618, 0.617, 0.620
     - 0.10, -0.03, 0.48
     - 16.5, 20.9, 8.9
     - kept
   * - MLOAD and MLOADD 1u/80u
     - 0.472, 0.473, 0.465
     - 0.03, -0.12, 0.54
     -
     - not drawn, it doubles the long row's height
   * - MLOAD and MLOADD each four 0.5u/40u units, two by two
     - 0.421, 0.426, 0.408
     - 0.10, 0.04, 0.57
     - 20.1, 24.4, 12.5
     - kept
   * - both four-unit stacks
     -
     - 0.12, -0.03, 0.70
     - 20.3, 25.3, 12.0
     - built

The ramp side must be made of MINT's own unit. At the same W/L a single
wider and longer device conducts 5 % less than MINT at tt and 12 % less
at fast_hot at equal gate voltage (6.87 against 7.23 nA at tt), from the
kit's width and length terms of the threshold, so the trip moves by a
different amount at each corner. Stacked units keep both MINT's
threshold and its current density, and the trip stays within 0.36 mV of
where it was.

From the group sigmas, the two stacks take the comparator from 1.97 to
1.44 mV (27 % less) and, with vstart - vrst, the crossing from 2.12 to
1.64 mV at tt (23 % less, 10.7 to 8.3 steps), and the same at the other
corners. With every device's mismatch on, the built schematic's trip
spreads with sigma 1.706, 1.702 and 1.712 mV at tt, slow_cold and
fast_hot, against 2.376, 2.375 and 2.369 mV (28 % less). The load stack adds 4 to 5 steps of delay, because the mirror
node carries four times the gate. The ramp side adds 7.35 um2 of gate and
the load 120 um2, with 20 um2 more in the wider load dummies, and no
current. The comparator's supply current reads 41.7, 37.6 and 66.3 nA
against 42.6, 38.5 and 67.2 nA. The larger units also make less flicker
noise, and comparator_noise reads 0.179, 0.139 and 0.357 LSB rms at tt,
slow_cold and fast_hot against 0.24, 0.20 and 0.44
(``signoff sim signoff/tonslope.toml comparator_noise --corner CORNER``).

Nothing on int moves. Near the trip, the same deck's AC run at 1 kHz
gives 4.43 fF into int against 4.44, 4.10 fF from ramp to int as before,
and the mirror level, which is MINT's drain, within 0.4 mV. The ramp's
own load rises from 6.4 to 21.6 fF on its 5.1 pF, a 0.3 % slower ramp
that the trim takes up. With int 50 mV below vrst and the ramp 62.5 mV
above, MINT's gate current at fast_hot differs by 0.5 fA.

The drawn core keeps MINT's two units in the middle of the pair row,
with the eight ramp units spread about them and a dummy at each end. The
row now starts at x = 68.8 um, which makes int's track 2.2 fF heavier,
all of it to its vss shield. The long row holds the two load stacks
interleaved between the dummies, and the core grows from 20623 to
21002 um2. ``signoff run signoff/core.toml`` ends SIGNOFF PASS. hold_leakage on the core alone reads 0.156, 0.074 and
0.356 pA at tt, slow_cold and fast_hot, against 0.154, 0.074 and 0.340
pA from the same run on the previous commit. The node capacitance that
the bench derives is unchanged (1.044 against 1.045 pF at fast_hot), and
the 16 fA at fast_hot was not traced further.

Reset crossing over the 20 samples of the row on the extracted core with
both stacks, ``signoff sim signoff/tonslope.toml reset_crossing --corner
CORNER -j 2``, at trim 16. S, d and the edges are taken as above, with
the samples' standard deviation of the count as sigma.

.. list-table::
   :header-rows: 1

   * - Corner
     - vstart - vrst, mV
     - sigma, mV
     - Counted
     - Mean
     - Sigma, steps
     - S
     - d
     - S - 3 sigma
     - S + d + 3 sigma
   * - tt
     - 7.85 to 10.98
     - 0.95
     - 57 to 103
     - 79.0
     - 11.0
     - 46.7
     - 32.3
     - 13.7
     - 112.0
   * - slow_cold
     - 7.75 to 10.99
     - 0.98
     - 65 to 116
     - 89.0
     - 12.3
     - 51.1
     - 37.8
     - 14.3
     - 125.7
   * - fast_hot
     - 8.17 to 11.27
     - 0.94
     - 46 to 85
     - 65.3
     - 9.6
     - 42.4
     - 22.9
     - 13.7
     - 93.9

Both 3 sigma edges are met at every corner, the top one at slow_cold by
1.3 steps. Sigma fell from 16.0, 17.9 and 14.1 steps, by about 31 %.
Part of that is the draw itself. The new devices renumber the kit's
instances, so the 20 seeds now give every device new numbers, and
vstart - vrst happens to spread more in this draw (0.94 to 0.98 mV
against 0.73 to 0.80 mV). From the group sigmas, the expected cut is
23 %.

Centring again on the slower comparator
---------------------------------------

The load stacks add 4 to 5 steps of delay, so the top edge at slow_cold
kept little room. RSTART went from 18.7 um to 15.3 um (10 to 8.2 kOhm),
which lowers vstart - vrst by 0.80, 0.89 and 0.72 mV at tt, slow_cold and
fast_hot (bias alone, nominal: 8.33, 8.19 and 8.73 mV). The same 20
samples, ``signoff sim signoff/tonslope.toml reset_crossing --corner
CORNER -j 4``, with sigma the samples' standard deviation and d as
above:

.. list-table::
   :header-rows: 1

   * - Corner
     - Counted
     - Mean
     - Sigma, steps
     - S
     - S - 3 sigma
     - S + d + 3 sigma
   * - tt
     - 51 to 103
     - 74.9
     - 12.0
     - 42.6
     - 6.6
     - 110.9
   * - slow_cold
     - 58 to 115
     - 83.9
     - 13.2
     - 46.1
     - 6.4
     - 123.6
   * - fast_hot
     - 41 to 85
     - 62.0
     - 10.2
     - 39.1
     - 8.4
     - 92.7

With RSTART at 17.2 um the top edge at slow_cold came to 127.0 (mean
86.9, sigma 13.4), so the step was lowered once more. Both edges now
keep 3 to 8 steps of room at every corner. The bottom edge at tt and
slow_cold and the top edge at slow_cold are the tightest, and no single
centre gives more room to all three, because d is 38 steps at slow_cold
and 23 at fast_hot.

The load stacks taken out again
-------------------------------

With both stacks the channel at fast_hot missed ramp_start_match: the
ramp started the reset read 89 uV below vstart and the signal read 23 uV
below, a difference of 66.2 uV against 20 (``signoff sim
signoff/crossings/crossings.toml channel --corner fast_hot``, the same
with RSTART back at 18.7 um). The ramp itself held still once the
precharge let go, while vstart was still rising back from a dip of
1.3 mV. The comparator flipped only 4.2 us before the second rst fall,
and the precharge ends on that fall, so vstart had not recovered from
the edge when the ramp took its level.

The load stacks slow the flip. At the end of the signal read the int
side carries no current and the mirror node falls towards vss, and in
the node reset MINT must charge it back to the diode's VGS. Four units
put four times the gate on that node. A scratch deck (bias and
comparator schematics, the ramp held 62.5 mV below vrst and then
precharged to vstart for 24 us) shows the comparator's output rising
11.8 us into the precharge with the first-cut devices, 12.0 us with the
ramp stack alone, 18.0 us with a two-unit series load and 19.5 us with
both four-unit stacks, at fast_hot.

The mirror load is back to single 0.5u/40u devices, and the ramp side
keeps its four units. Expected from the group sigmas, the comparator's
offset sigma is 2.01 mV against 2.376 mV for the first cut (15 % less).
The same 20 samples with RSTART at 15.3 um (``signoff sim
signoff/tonslope.toml reset_crossing --corner CORNER -j 3``; S from the
bias's nominal vstart - vrst of 8.33, 8.19 and 8.73 mV over the step at
trim 16, d the mean count less S):

.. list-table::
   :header-rows: 1

   * - Corner
     - Counted
     - Mean
     - Sigma, steps
     - S
     - d
     - S - 3 sigma
     - S + d + 3 sigma
   * - tt
     - 49 to 92
     - 70.5
     - 10.6
     - 42.1
     - 28.3
     - 10.4
     - 102.1
   * - slow_cold
     - 53 to 101
     - 77.8
     - 11.5
     - 45.7
     - 32.1
     - 11.1
     - 112.4
   * - fast_hot
     - 44 to 82
     - 62.7
     - 9.5
     - 38.6
     - 24.0
     - 10.1
     - 91.1

This draw spreads less than the group sigmas predict, and the earlier
draws of the first cut spread more. With the predicted sigma
(the comparator's 2.01 mV and vstart - vrst's 0.95 mV, 11.2, 12.4 and
9.8 steps) the edges would be 8.5 or more at the bottom and 115 or less
at the top. On the same run ramp_start_match read 1.99 uV at fast_hot
and displacement_nonproportional -26.5 uV.
