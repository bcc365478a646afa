Reset injection that does not cancel
====================================

Symptom
   The node's half-size dummy had its gate at vss, so it cancelled none of
   the reset switch's charge. The same charge lands on about 2 pF in the
   first reset (the photodiode is on the node) and on 1 pF in the second,
   so the two reads see different steps.

Measurement
   A deck repeats one conversion's phases with a dark photodiode: the
   previous reset read, the first reset, 100 us of integration, the pd_int
   fall, the 384-step signal read, the second reset and the start of the
   reset read. The step is the node's change over 1.1 us across each fall,
   less the slope that follows it. In microvolts:

   .. list-table::
      :header-rows: 1

      * - Corner
        - first rst fall
        - second rst fall
        - pd_int fall
        - rst edges, first less second
        - all three, as the code sees them
      * - tt, release 1
        - -124.0
        - -245.7
        - -47.6
        - +121.7
        - +74.1
      * - slow_cold, release 1
        - -94.4
        - -178.5
        - -27.2
        - +84.1
        - +56.9
      * - fast_hot, release 1
        - -162.2
        - -337.8
        - -77.1
        - +175.6
        - +98.5
      * - tt
        - -123.6
        - -245.1
        - -142.7
        - +121.5
        - -21.2
      * - slow_cold
        - -95.1
        - -180.0
        - -93.9
        - +84.9
        - -9.0
      * - slow_cold at 1.32 V
        - -126.1
        - -239.1
        - -125.3
        - +113.0
        - -12.3
      * - fast_hot
        - -159.0
        - -331.7
        - -216.7
        - +172.7
        - -44.0
      * - fast_hot at 1.08 V
        - -121.3
        - -253.4
        - -154.4
        - +132.1
        - -22.3

   The signal read sees the first rst fall and the pd_int fall, and the
   reset read sees the second rst fall, so the code carries the last
   column. The release 1 dummy left the rst steps unchanged, as expected.

Cause
   The reset switch (0.3u/0.13u) puts 0.19 fC on the node at slow_cold
   and 0.35 fC at fast_hot, half its channel charge and its overlap. A
   dummy that cancels it must swing its gate from vss to vdd when rst
   falls and then hold vdd through the hold, which costs about 0.2 pA of
   gate tunnelling. A dummy swinging only to the node's level stays below
   threshold and couples through its overlap alone, by a charge that falls
   where the switch's rises (vrst is highest at slow_cold).

Design
   The dummy is removed. The photodiode's path reaches int through one
   NMOS with no PMOS half (see the hold leakage note), so its pd_int edge
   is a negative step of about half the reset's charge on 1 pF. That is
   the part of the reset charge that the first reset's larger capacitance
   does not cancel, so the two nearly offset each other. What the code
   sees is -9 to -44 uV (0.05 to 0.23 LSB) at the corners and crossings,
   against +57 to +99 uV in release 1.

Calibration edge
   Conversion A of a calibration pair also opens the calibration path at
   the hold. With ICAL nulled in the same deck, the step at the hold in a
   calibrating conversion less that in a plain one was:

   .. list-table::
      :header-rows: 1

      * - Arrangement
        - tt
        - slow_cold
        - fast_hot
      * - release 1, transmission gates on int
        - -65 uV
        - -33 uV
        - -115 uV
      * - both paths ending on int through their own NMOS
        - -163 uV
        - -100 uV
        - -264 uV
      * - cal path ending on pd_mid (as built)
        - -23 uV
        - -7 uV
        - -58 uV

   The first arrangement of the T switches lost the PMOS halves'
   cancellation and tripled this edge, about 1 % of gain at fast_hot, so
   the calibration path was moved onto pd_mid. Its own charge now lands
   on pd_mid, and only the part that passes the inner NMOS while both
   switch off at the same step reaches int. The first reset of conversion
   A also sees the calibration path's few femtofarads, which makes its
   rst step 4 to 8 uV smaller. Together these leave the node of A lower
   at its signal read, so A - B reads high by 3 uV at slow_cold, 15 uV at
   tt and 50 uV (0.26 LSB, 0.2 % of gain) at fast_hot, against 0.1 LSB.

Status
   The rst edges alone still differ by 85 to 173 uV, against 0.1 LSB
   (19.5 uV) for a non-cancelling edge, and the pd_int edge alone is
   -94 to -217 uV. Only their sum is inside the budget's 0.3 LSB for all
   such edges, and at fast_hot it takes 0.23 LSB of it. The calibration
   edge misses 0.1 LSB at fast_hot.
