Node pulled by the comparator during a read
===========================================

Symptom
   In release 1 the held node fell 2 to 4.6 uV a step from the start of
   each read and 0.5 to 0.7 mV more in the last 25 steps before the
   crossing, largest at slow_cold. The two reads of a conversion cross at
   different steps, so the difference of their displacements gave a gain
   error of -1.3 % at tt, about -2 % at slow_cold and +0.5 % at fast_hot.

Cause
   With the mirror diode on the ramp side, MINT was in triode for the
   whole read and its channel, source and n-well all sat at the tail,
   which followed the ramp one for one. Its gate-to-channel capacitance
   (1.6 to 2.1 % of the node) carried each step of the ramp onto int. Near
   the crossing MINT left triode and stage1 fell by about 0.35 V, which
   reached int through the same channel and overlap capacitance. The
   gate current pushes the other way and is smaller.

Fix
   The design in ``comparator-gate-leakage.rst`` cuts both paths. MINT is
   saturated with its drain on the mirror diode, which moves by a few
   millivolts through the read, and stage1 is the ramp side's drain, so
   its swing no longer reaches int. The tail follows the ramp only by the
   ramp side's share of the current. The gate area under int is 2.45 um2
   instead of 4 um2.

Figures
-------

A short deck on ``benches/channel_fixture.sp`` resets the node to vrst
until 98 us, steers ICAL onto the node for a time that sets its level
(0, 29 or 56 us, at slow_cold 0, 15 or 29 us so that the deepest read
still crosses inside 384 steps), ends the ramp precharge two steps before
the read and then runs the read at trim 16. It prints the node's change
from the read's start to the step at which ``cmp`` falls (displacement),
the drift over the first 20 steps, and the change over the last 25 steps
before the crossing. The same deck was run with the release 1
comparator, whose figures at tt, slow_cold and fast_hot agree with the
channel runs of release 1 (gain -1.30 %, -1.98 % and +0.49 %, part not
proportional to the code 10, 11 and -38 uV).

.. list-table::
   :header-rows: 1

   * - Corner, node level
     - Crossing step
     - Displacement (uV)
     - Drift, first 20 steps (uV/step)
     - Last 25 steps (uV)
   * - tt, vrst
     - 87.8
     - -41.0
     - -0.41
     - -12.0
   * - tt, 29 mV below
     - 236.2
     - -79.5
     - -0.15
     - -11.6
   * - tt, 48 mV below
     - 331.4
     - -83.0
     - -0.01
     - -11.2
   * - slow_cold, vrst
     - 110.4
     - -49.6
     - -0.40
     - -11.6
   * - slow_cold, 19 mV below
     - 222.4
     - -84.8
     - -0.25
     - -11.5
   * - slow_cold, 33 mV below
     - 303.6
     - -100.7
     - -0.16
     - -11.5
   * - fast_hot, vrst
     - 65.2
     - 21.6
     - 0.40
     - 7.6
   * - fast_hot, 26 mV below
     - 174.3
     - 108.3
     - 0.85
     - 11.7
   * - fast_hot, 44 mV below
     - 250.6
     - 216.3
     - 1.17
     - 15.4

The deepest level stands for the signal read at full scale and the level
at vrst for the reset read. The difference of their displacements, and
the middle level's distance from the straight line through the other two
(the part not proportional to the code), are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Difference (uV)
     - Gain
     - Not proportional (uV)
     - Release 1, not proportional (uV)
   * - tt
     - -42.0
     - -0.09 %
     - -12.9
     - 9.9
   * - slow_cold
     - -51.1
     - -0.14 %
     - -5.6
     - 11.4
   * - fast_hot
     - +194.7
     - +0.54 %
     - -27.9
     - -37.9

Every corner is within 39 uV. At fast_hot the node rises faster the lower
it sits (0.40 to 1.17 uV a step, 0.4 to 1.2 pA on the node), while the
comparator's int gate current changes by only about 0.1 pA between the
two levels (``comparator-gate-leakage.rst``). The rest of that drift and
the +0.54 % gain come from the other devices on int, which
``hold_leakage`` puts at about 1 pA at fast_hot. In release 1 the comparator's
coupling happened to offset part of that gain at fast_hot.

On the extracted core
---------------------

The channel bench on the extracted core gave -42.6 uV at tt for the part
not proportional to the code, against -12.9 uV from the schematic. The
drawn core couples the pair's n-well, which is the tail, to the wires
that cross it: 2.7 fF to stage2, 5.6 fF to stage1, 6.8 fF to ramp and
1.6 fF to int. When the comparator trips, stage2 falls by the supply and
pulls the tail down by about 11 mV for a few microseconds, and the node
follows through MINT's gate and the drawn int-to-tail capacitance.

A reset_crossing sample at tt, rerun with single coupling capacitors
taken out of the extracted netlist, gave these node displacements from
the read's start to the crossing:

.. list-table::
   :header-rows: 1

   * - Extracted netlist
     - Displacement (uV)
     - Tail dip (mV)
   * - as drawn
     - -112.5
     - -10.7
   * - without stage2 to tail (2.7 fF)
     - -67.1
     - -6.2
   * - without int to tail (1.6 fF)
     - -86.6
     - -10.8
   * - without both, and without stage2 to vbpc (3.3 fF)
     - -53.8
     - -6.1

The comparator's own part, MINT's gate to its source and n-well while
the tail follows the ramp past the crossing, stays. The drawn part is cut
by routing stage2 and int clear of the pair's n-well, which is a change
to the layout. With the schematic of this release the channel gave
-13.0 uV at tt and -10.7 uV at slow_cold
(``signoff sim signoff/tonslope.toml channel --corner CORNER
--schematic``).
