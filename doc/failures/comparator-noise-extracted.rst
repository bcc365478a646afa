Comparator noise on the extracted core
======================================

Symptom
   On the extracted core, ``comparator_noise`` at the trip found by the DC
   sweep gave 0.205, 0.254 and 0.500 LSB rms at tt, slow_cold and
   fast_hot (0.24, 0.20 and 0.44 from the schematic deck before), with
   stage1's gain at 51.6, 55.5 and 36.7 dB, its pole at 1.09, 3.22 and
   10.0 kHz and the trip offset at +10.5, -54.5 and +634.5 uV. The
   fast_hot figure is not stable. Each corner's run folder, rerun with the
   operating point moved by dv from the trip, gave:

   ==========  =====  =====  =====  =====  =====  =====  =====
   dv (uV)     -20    -5     -1     0      +1     +5     +20
   ==========  =====  =====  =====  =====  =====  =====  =====
   tt          0.188  0.192  0.205  0.205  0.214  0.206  0.222
   slow_cold   0.214  0.167  0.175  0.254  0.174  0.182  0.202
   fast_hot    0.342  0.382  2.02   0.500  0.512  1.02   0.367
   ==========  =====  =====  =====  =====  =====  =====  =====

Cause
   The output spectrum at stage1 peaks near 4 kHz (0.91 mV/√Hz at
   3.98 kHz against 0.14 and 0.08 mV/√Hz at 2.5 and 6.3 kHz) while the
   input-referred density stays smooth, so the peak is in the gain, which
   counts in full because the deck refers the integral through the gain
   at 100 Hz. The extraction adds 30 to 150 aF from stage1 and the
   mirror to cmp, stage2 and the control lines, which closes a loop from
   the output side back into stage1, and at the trip the later stages'
   gain, and so the loop's, is largest. At fast_hot, taking out the eleven
   capacitors between stage1, the mirror or the tail and the output side
   gave 0.41 against 2.04 for the whole netlist, with stage1's pole at
   7.4 kHz instead of 10.8 kHz. No single capacitor sets it. Without
   stage2 to tail (2.87 fF) alone the figure was 0.50, without stage1 to
   stage2 (0.48 fF) 1.52 and without the three from cmp 3.54. At
   slow_cold the mirror node rises by 18 dB from 100 Hz to 4 kHz on the
   extracted core and stays within 3 dB on the schematic.

Fix
   The deck takes the operating point 100 uV before the trip, with the
   ramp above the node as in a read before its crossing. Stage1 is still
   linear there (31, 42 and 7 mV below its trip level at tt, slow_cold and
   fast_hot) and the output side sits at its rail, so the loop is open.
   The figure holds within 0.21 to 0.25 LSB rms at tt and 0.31 to 0.35 at
   fast_hot for 50, 100 and 200 uV before the trip. With 100 uV the deck
   gives 0.231, 0.218 and 0.314 LSB rms, with stage1's gain at 47.5, 48.7
   and 35.4 dB.

   The deck sweeps from -5 mV in 1 uV steps and sets
   ``optran 1 1 1 1u 2m 0``, because a sweep that starts within 10 uV of
   the trip falls back to a 10 us transient op that leaves vrst 0.5 mV off
   at tt. It refers to nets only, because the ramp side's stack renumbered
   Magic's devices and a CI run stopped at every corner with "no such
   device or model name n.xcore.x51.nsg13_lv_pmos". The reset switch's
   noise stays in the figure and moves it by less than 0.001 LSB (0.20535
   against 0.20534 at tt).

   Attempts, each at the trip:

   * Reaching the operating point another way gave 2.05 at fast_hot, and
     the deck on the bench sources 30824 LSB rms.
   * ``abstol=1e-15`` or ``itl1=1000 itl2=1000`` put stage1 at 0.13 V and
     0.46 V against 0.30 V at slow_cold and fast_hot.
   * The layout with the ramp stack gave 0.102, 0.144 and 1.687 LSB rms
     at tt, slow_cold and fast_hot.

Run
   ``signoff sim signoff/tonslope.toml comparator_noise --corner fast_hot``
