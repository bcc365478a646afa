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
        - -122.2
        - -245.1
        - -130.4
        - +122.9
        - -7.4
      * - slow_cold
        - -94.0
        - -180.1
        - -90.9
        - +86.1
        - -4.8
      * - slow_cold at 1.32 V
        - -124.6
        - -239.1
        - -122.0
        - +114.5
        - -7.5
      * - fast_hot
        - -157.4
        - -332.0
        - -188.3
        - +174.6
        - -13.6
      * - fast_hot at 1.08 V
        - -120.0
        - -253.4
        - -138.6
        - +133.4
        - -5.2

   The signal read sees the first rst fall and the pd_int fall, and the
   reset read sees the second rst fall, so the code carries the last
   column. The release 1 dummy left the rst steps unchanged, as expected.
   The rows without a release are as built.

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
   is a negative step on 1 pF. The part of the reset charge that the first
   reset's larger capacitance does not cancel is positive, so the two
   offset each other. A bare inner NMOS gave a pd_int step 0.52 to 0.65
   times the second rst step, against the 0.5 that cancels, and left -9 to
   -44 uV. A 4u by 4u cap_cmim (24 fF) on pd_mid takes part of the inner
   NMOS's charge, mostly at fast_hot, and what the code sees is now -5 to
   -14 uV (under 0.07 LSB) at the corners and crossings, against +57 to
   +99 uV in release 1. The capacitor adds 24 fF to the node while it
   integrates, about 1.2 % of its 2 pF, which the trim takes out.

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
      * - cal path ending on pd_mid
        - -23 uV
        - -7 uV
        - -58 uV
      * - the same with 24 fF on pd_mid (as built)
        - -12 uV
        - -5 uV
        - -31 uV

   The first arrangement of the T switches lost the PMOS halves'
   cancellation and tripled this edge, about 1 % of gain at fast_hot, so
   the calibration path was moved onto pd_mid. Its own charge now lands
   on pd_mid, and only the part that passes the inner NMOS while both
   switch off at the same step reaches int. The first reset of conversion
   A also sees the calibration path's few femtofarads, which makes its
   rst step 4 to 8 uV smaller. Together these leave the node of A lower
   at its signal read, so A - B reads high by 0.1 uV at slow_cold, 5 uV
   at tt and 23 uV (0.12 LSB, 0.09 % of gain) at fast_hot, against
   0.1 LSB.

Matched calibration path
   cal_mid now joins pd_mid in every integration through MCLIT, which
   switches with pd_int (see the calibration node capacitance note). Its
   channel charge adds to the pd_int edge of every conversion, and CMID
   was grown from 4u by 4u (24 fF) to 6u by 6u (54 fF) to take it. The
   same deck, run on the core's LVS netlist (``signoff sim ...
   --schematic``), gives in microvolts:

   .. list-table::
      :header-rows: 1

      * - Arrangement
        - Corner
        - pd_int fall
        - all three, as the code sees them
        - calibrating less plain
      * - before
        - tt
        - -134.1
        - -9.0
        - -9.1
      * - before
        - slow_cold
        - -93.1
        - -5.5
        - +0.9
      * - before
        - fast_hot
        - -194.1
        - -15.8
        - -32.7
      * - MCLIT, CMID 24 fF
        - tt
        - -139.4
        - -14.2
        - -10.9
      * - MCLIT, CMID 24 fF
        - fast_hot
        - -212.0
        - -33.9
        - -35.7
      * - MCLIT, CMID 37 fF
        - fast_hot
        - -203.2
        - -24.0
        - -27.8
      * - as built, CMID 54 fF
        - tt
        - -133.8
        - -6.7
        - -6.1
      * - as built
        - slow_cold
        - -93.0
        - -3.7
        - -0.1
      * - as built
        - fast_hot
        - -196.7
        - -16.1
        - -22.6

   The last column is the whole node change from the first reset to the
   signal read, calibrating (ICAL nulled) less plain, so it holds the
   cal_int edge and the first reset's change together.

   On the extracted core the same deck gives -66.0, +9.1 and -21.7 uV as
   the code sees them at tt, slow_cold and fast_hot (-42.8 uV at tt before
   the change), and -17.9, -4.2 and -15.0 uV calibrating less plain. These
   are not yet trustworthy at this level. The extracted second rst step is
   -159 uV at tt against -248 uV on the netlist, before and after the
   change. vclamp also dips by 3.3 mV for about 10 us after the first rst
   fall, and the switch nets' coupling to vclamp (pd_mid's and cal_mid's
   wiring) carries that onto the node. The step taken 1 us to 3 us after
   the edge then includes part of a dip that recovers during the
   integration.

Status
   The rst edges alone still differ by 86 to 175 uV, against 0.1 LSB
   (19.5 uV) for a non-cancelling edge, and the pd_int edge alone is -93
   to -197 uV. Only their sum meets 0.1 LSB on the netlist, at every
   corner. The crossings of the ranges have not been run since MCLIT and
   the larger CMID were added. On the extracted core the same deck's ramp start
   difference (signal read less reset read) grew from 157 uV to 299 uV at
   tt with these changes, against 73 uV and 93 uV on the netlist, and the
   channel at tt reads 352.7 uV for ramp_start_match against 20 uV. The
   jump came with the first layout step (cal_mid's new switches and the
   NMOS row moved 6 um west). The ramp itself starts both reads within
   16 uV of where it did before, in absolute terms. What moved is vstart,
   the figure's reference, which 1.9 us after the second rst fall sits
   147 uV higher than before (vrst 125 uV higher, vclamp 122 uV lower).
   cmp rises between 1.9 us and 2.5 us after the second rst fall, just as
   the figure is taken, and its edge lifts vstart. It starts slightly
   earlier now (cmp at 12 mV against 0.1 mV at that instant), so more of
   that lift falls inside the figure.
   The same edge used to lift vclamp by 6.8 mV through cal's coupling to
   cmp (8 fF), and now moves it by 0.1 mV.
   The calibration edge, counted with the first reset's change, misses
   0.1 LSB (19.5 uV) at fast_hot by 3 uV on the netlist.
