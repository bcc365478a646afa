Comparator noise on the extracted core
======================================

Symptom
   ``comparator_noise`` now simulates the drawn core from its extraction.
   The node is reset onto vrst, a source in series with the core's vrst
   drives int through the reset switch, and ramp sits on the bias's vrst.
   At tt and slow_cold the figure is well inside the stretch limit of
   0.5 LSB rms. At fast_hot it lands on the limit (0.49998 LSB rms), and
   it is not a stable number there. Moving the operating point by 1 to
   5 uV from the trip found by the DC sweep moves the figure between 0.50
   and 2.02 LSB rms, and a version of the deck that differed only in how
   the operating point was reached gave 2.05.

   ``signoff sim signoff/tonslope.toml comparator_noise --corner CORNER``:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Noise (LSB rms)
        - Schematic deck before (LSB rms)
        - Stage1 gain (dB)
        - Stage1 pole (kHz)
        - Trip offset (uV)
      * - tt
        - 0.205
        - 0.24
        - 51.6
        - 1.09
        - +10.5
      * - slow_cold
        - 0.254
        - 0.20
        - 55.5
        - 3.22
        - −54.5
      * - fast_hot
        - 0.500
        - 0.44
        - 36.7
        - 10.0
        - +634.5

Cause
   Not settled. In the run that gave 2.05, the output spectrum at stage1
   peaks near 4 kHz (0.91 mV/√Hz at 3.98 kHz against 0.14 and 0.08 mV/√Hz
   at 2.5 and 6.3 kHz), while the input-referred density stays smooth, so
   the peak is in the gain and not in a noise source. The deck refers the integral of
   the output through the gain at 100 Hz, so such a peak counts in full.
   The extraction adds coupling capacitance of 30 to 150 aF from stage1
   and the mirror to cmp, stage2 and the control lines, where the
   schematic had wire loads to ground only. Coupling from the output side
   back into stage1 closes a loop whose gain is largest at the trip, which
   fits a peak that comes and goes within a microvolt. This was not
   confirmed by removing the coupling capacitors.

   A copy of the fast_hot run with the extracted coupling capacitors
   taken out of its netlist one group at a time (the deck unchanged,
   operating point at the trip) gave the following, against 2.04 LSB rms
   for the same netlist whole. Without the eleven capacitors between
   stage1, the mirror or the tail and stage2, stage3, cmp or the starved
   inverter's supply: 0.41, with stage1's pole at 7.4 kHz instead of
   10.8 kHz. Without stage2 to tail (2.87 fF) alone: 0.50. Without stage1
   to stage2 (0.48 fF) alone: 1.52. Without the three from cmp alone:
   3.54. The output side's coupling does set the figure, but no single
   capacitor does, and the figure at the trip is a small-signal gain taken
   where the later stages' gain, and so the loop through those
   capacitors, is largest.

   At slow_cold the mirror node rises by 18 dB from 100 Hz to 4 kHz on
   the extracted core and stays within 3 dB on the core's schematic
   without wire loads (``--schematic``), and stage1's pole moves from
   about 2 kHz to 3.2 kHz, which points the same way.

Fix
   None yet. The circuit is unchanged. Two bench hazards were found and
   fixed in the deck on the way:

   * A DC sweep that starts within 10 uV of the trip, and the operating
     point at the trip, fail to converge and fall back to ngspice's
     transient op. Its default run of 10 us leaves the nA bias unsettled
     (vrst 0.5 mV off at tt), so the deck sweeps from −5 mV in 1 uV steps
     and sets ``optran 1 1 1 1u 2m 0``. It prints the operating point's
     vrst and stage1 less the sweep's at the trip (within 0.4 uV and
     1 uV at tt and slow_cold, 34 uV and 0.37 mV at fast_hot, where the
     transient op still runs).
   * ``.options abstol=1e-15`` or ``itl1=1000 itl2=1000`` instead gave
     operating points far from the trip at slow_cold and fast_hot (stage1
     0.13 V and 0.46 V against 0.30 V), so neither is used.

   The reset switch's own noise is integrated apart and taken out of the
   figure, because the switch is off in the reads. Its on resistance is
   3.7 to 35 kOhm and its pole with the node 4 to 47 MHz, and it changes
   the figure by less than 0.001 LSB at every corner (tt 0.20535 with it,
   0.20534 without).

Attempts
--------

The figure with the operating point moved by dv from the trip that the
DC sweep found. The deck's run folder at each corner
(``build/signoff/tonslope.sim.comparator_noise/spec/comparator_noise/CORNER``)
was run again with a control block that repeats the deck's operating
point and noise steps for each dv, with the same 2 ms transient op. These
figures keep the switch's noise in, which changes them by less than
0.001 LSB.

.. list-table::
   :header-rows: 1

   * - dv (uV)
     - tt (LSB rms)
     - slow_cold (LSB rms)
     - fast_hot (LSB rms)
   * - −20
     - 0.188
     - 0.214
     - 0.342
   * - −5
     - 0.192
     - 0.167
     - 0.382
   * - −1
     - 0.205
     - 0.175
     - 2.02
   * - 0
     - 0.205
     - 0.254
     - 0.500
   * - +1
     - 0.214
     - 0.174
     - 0.512
   * - +5
     - 0.206
     - 0.182
     - 1.02
   * - +20
     - 0.222
     - 0.202
     - 0.367

At tt the figure holds within 0.19 to 0.22 LSB rms. At slow_cold the
trip itself gives the highest figure, 0.25, and every other point stays
under 0.22. At fast_hot the figure is at least 0.34 and reaches 2.02, so
the stretch row stays open there until the peak is explained or a noise
analysis that follows the comparator through its trip replaces the
estimate.

Device numbers
   The deck first took the pair's transconductance and the reset switch's
   own noise from Magic's device numbers (x16, x39 and x51). The ramp
   side's stack renumbered the extracted devices, and in the CI run on
   that layout every corner stopped with "no such device or model name
   n.xcore.x51.nsg13_lv_pmos", so the row was not measured. The deck now
   refers to nets only, and the switch's noise stays in the figure (it
   changed the figure by under 0.001 LSB where it was taken out). On the
   layout with the ramp stack, ``signoff sim signoff/tonslope.toml
   comparator_noise --corner CORNER`` gives 0.102, 0.144 and 1.687 LSB rms
   at tt, slow_cold and fast_hot.

Estimate taken before the trip
   With the deck on the bench sources (settled levels set in its control
   block) the figure at the trip read 30824 LSB rms at fast_hot, the same
   ill-conditioned number. The deck now takes the operating point 100 uV
   before the trip, with the ramp above the node as in a read before its
   crossing. There stage1 is still linear (31 mV, 42 mV and 7 mV below its
   trip level at tt, slow_cold and fast_hot) and the output side sits at
   its rail, so the loop through the extracted coupling is open. The
   figure then holds within 0.21 to 0.25 LSB rms at tt and 0.31 to
   0.35 at fast_hot for 50, 100 and 200 uV before the trip. With 100 uV,
   ``signoff sim signoff/tonslope.toml comparator_noise --corner CORNER``
   gives 0.231, 0.218 and 0.314 LSB rms at tt, slow_cold and fast_hot,
   with stage1's gain at 47.5, 48.7 and 35.4 dB.
