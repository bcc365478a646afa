Node pulled by the comparator during a read
===========================================

Symptom
   In release 1 the held node fell 2 to 4.6 uV a step from the start of
   each read and 0.5 to 0.7 mV more in the last 25 steps before the
   crossing, largest at slow_cold. The two reads of a conversion cross at
   different steps, so the difference of their displacements gave a gain
   error of -1.30 %, -1.98 % and +0.49 % at tt, slow_cold and fast_hot in
   the channel runs of release 1.

Cause
   With the mirror diode on the ramp side, MINT was in triode for the
   whole read and its channel, source and n-well all sat at the tail,
   which followed the ramp one for one. Its gate-to-channel capacitance
   (1.6 to 2.1 % of the node) carried each step of the ramp onto int. Near
   the crossing MINT left triode and stage1 fell by about 0.35 V, which
   reached int through the same channel and overlap capacitance.

Fix
   The comparator of the note Comparator gate leakage on int cuts both
   paths. MINT is saturated with its drain on the mirror diode, which
   moves by a few millivolts through the read, and stage1 is the ramp
   side's drain, so its swing no longer reaches int. The gate area under
   int is 2.45 um2 instead of 4 um2.

   The difference of the displacements at the full-scale and reset-read
   levels, and the middle level's distance from the line through them,
   were on the schematic:

   ==========  ================  =======  ============================
   Corner      Difference (uV)   Gain     Not proportional (uV)
   ==========  ================  =======  ============================
   tt          -42.0             -0.09 %  -12.9 (release 1, 9.9)
   slow_cold   -51.1             -0.14 %  -5.6 (release 1, 11.4)
   fast_hot    +194.7            +0.54 %  -27.9 (release 1, -37.9)
   ==========  ================  =======  ============================

   Every corner is within 39 uV. At fast_hot the node rises 0.40 to
   1.17 uV a step, faster the lower it sits, while the comparator's gate
   current changes by only about 0.1 pA between the levels, so that drift
   and the +0.54 % come from the other devices on int.

   On the extracted core the channel gave -42.6 uV at tt for the part not
   proportional to the code, because the pair's n-well, which is the
   tail, couples to stage2 (2.7 fF), stage1 (5.6 fF), ramp (6.8 fF) and
   int (1.6 fF). When the comparator trips, stage2 pulls the tail down by
   about 11 mV and the node follows. One reset_crossing sample at tt,
   rerun with coupling capacitors taken out of the extracted netlist,
   moved the node from the read's start to the crossing by:

   * -112.5 uV (tail dip -10.7 mV) as drawn,
   * -67.1 uV (-6.2 mV) without stage2 to tail,
   * -86.6 uV (-10.8 mV) without int to tail,
   * -53.8 uV (-6.1 mV) without both and without stage2 to vbpc (3.3 fF).

   The drawn part is cut by routing stage2 and int clear of the pair's
   n-well. The schematic of this release gave -13.0 uV at tt and -10.7 uV
   at slow_cold.

Run
   The table comes from a short deck on ``benches/channel_fixture.sp``
   that sets the node's level with ICAL and runs one read at trim 16. The
   channel bench gives displacement_nonproportional on the extracted core
   with ``signoff sim signoff/tonslope.toml channel --corner CORNER``, and
   on the schematic with ``--schematic`` added.
