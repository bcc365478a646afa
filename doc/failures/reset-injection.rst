Reset injection that does not cancel
====================================

Symptom
   The node's half-size dummy had its gate at vss, so it cancelled none of
   the reset switch's charge. The same charge lands on about 2 pF in the
   first reset (the photodiode is on the node) and on 1 pF in the second,
   so the two reads see different steps, and in release 1 the code saw
   +74.1, +56.9 and +98.5 uV at tt, slow_cold and fast_hot.

Cause
   The reset switch (0.3u/0.13u) puts 0.19 fC on the node at slow_cold
   and 0.35 fC at fast_hot. A dummy that cancels it must swing its gate
   from vss to vdd and hold vdd through the hold, which costs about
   0.2 pA of gate tunnelling, and a dummy swinging only to the node's
   level stays below threshold and couples by a charge that falls where
   the switch's rises.

Fix
   The dummy is removed. The photodiode reaches int through one NMOS (see
   Hold leakage from gate tunnelling), whose pd_int edge is a negative step
   on 1 pF that offsets the positive difference of the rst steps, and a
   cap_cmim on pd_mid (CMID) takes part of its charge. The code sees the
   first rst and pd_int falls less the second rst fall, in uV:

   =================  =========  ==========  =======  ======  ==============
   Corner             First rst  Second rst  pd_int   Code    Cal less plain
   =================  =========  ==========  =======  ======  ==============
   tt, release 1      -124.0     -245.7      -47.6    +74.1
   slow_cold          -94.4      -178.5      -27.2    +56.9
   fast_hot           -162.2     -337.8      -77.1    +98.5
   tt, CMID 24 fF     -122.2     -245.1      -130.4   -7.4
   slow_cold          -94.0      -180.1      -90.9    -4.8
   slow_cold, 1.32 V  -124.6     -239.1      -122.0   -7.5
   fast_hot           -157.4     -332.0      -188.3   -13.6
   fast_hot, 1.08 V   -120.0     -253.4      -138.6   -5.2
   tt, CMID 54 fF                            -133.8   -6.7    -6.1
   slow_cold                                 -93.0    -3.7    -0.1
   fast_hot                                  -196.7   -16.1   -22.6
   =================  =========  ==========  =======  ======  ==============

   CMID grew from 4u by 4u (24 fF) to 6u by 6u (54 fF) when MCLIT, which
   switches with pd_int, added its charge to every pd_int edge (see
   Calibration sees a larger node than the photocurrent). The 54 fF rows
   are on the core's LVS netlist, where before MCLIT the deck gave -134.1,
   -93.1 and -194.1 uV for pd_int, -9.0, -5.5 and -15.8 uV as the code
   sees them and -9.1, +0.9 and -32.7 uV in the last column, which is the
   node's change from the first reset to the signal read with ICAL
   nulled, calibrating less plain.

   Attempts:

   * A bare inner NMOS gave a pd_int step 0.52 to 0.65 times the second
     rst step and left -9 to -44 uV as the code sees them.
   * MCLIT with CMID at 24 fF gave pd_int -139.4 and -212.0 uV at tt and
     fast_hot, -14.2 and -33.9 uV as the code sees them and -10.9 and
     -35.7 uV calibrating less plain.
   * MCLIT with CMID at 37 fF gave -203.2, -24.0 and -27.8 uV at fast_hot.

   The calibrating step at the hold less the plain one, with ICAL nulled,
   at tt, slow_cold and fast_hot, in four arrangements:

   * Release 1's transmission gates on int gave -65, -33 and -115 uV.
   * Both paths ending on int through their own NMOS gave -163, -100 and
     -264 uV.
   * The calibration path ending on pd_mid gave -23, -7 and -58 uV.
   * The same with 24 fF on pd_mid gave -12, -5 and -31 uV. With the
     first reset's rst step 4 to 8 uV smaller in A, A - B read high by 5,
     0.1 and 23 uV (0.12 LSB at fast_hot).

   The rst edges alone still differ by 86 to 175 uV and the pd_int edge
   alone is -93 to -197 uV, against 0.1 LSB (19.5 uV) for an edge that
   does not cancel, so only their sum meets 0.1 LSB on the netlist. The
   calibration edge with the first reset's change misses it at fast_hot
   by 3 uV. The crossings of the ranges have not been run since MCLIT and
   the larger CMID were added.

   On the extracted core the deck gives -66.0, +9.1 and -21.7 uV as the
   code sees them (-42.8 uV at tt before MCLIT) and -17.9, -4.2 and
   -15.0 uV calibrating less plain, not yet trustworthy, because the
   second rst step is -159 uV at tt against -248 uV on the netlist and
   vclamp dips by 3.3 mV for about 10 us after the first rst fall. There
   the ramp start difference grew from 157 to 299 uV at tt (73 and 93 uV
   on the netlist) and ramp_start_match read 352.7 uV, because cmp rises
   just as the figure is taken, 1.9 us after the second rst fall, and
   lifts vstart, its reference, by 147 uV more than before. The same edge
   once lifted vclamp by 6.8 mV through cal's 8 fF, and now by 0.1 mV.

Run
   A deck repeats one dark conversion's phases and takes each step as the
   node's change over 1.1 us across the fall, less the slope that follows
   it, with ``signoff sim ... --schematic`` for the LVS netlist.
