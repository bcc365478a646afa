vstart precharge did not settle in the node reset
=================================================

Symptom
   In the ramp's slope test at tt, the 24-step precharge that follows a
   384-step read left the ramp 2.0 mV (10 LSB) short of vstart. The signal
   read starts from a fully settled precharge, so the whole residue would
   have shifted every code by about +10 LSB.

Cause
   The vstart diodes sit at vrst's current density, which is moderate
   inversion at 0.37 V, so their gm is about 0.9 uS at 100 nA. With the
   series resistor the branch showed 1.19 MOhm to the 5.15 pF ramp node, a
   6.1 us time constant, and 24 us is only four of them.

Fix
   The vstart branch runs at 300 nA into six diodes of vrst's kind, which
   keeps the density and so the level, and its series resistor drops to
   41.7 kOhm for the same 12.5 mV. The source resistance falls to about
   0.4 MOhm. The same test now ends 1.8 uV from vstart. The branch adds
   200 nA, about 0.24 uW at 1.2 V, to the analog supply.

Ramp start after the node reset
-------------------------------

Symptom
   On the extracted core at tt the channel bench's ramp started the
   reset read 330 uV below vstart and the signal read 36 uV below it, so
   ramp_start_match read 294 uV against 20 uV.

Cause
   The signal read leaves the ramp about 62 mV below the node, and the
   comparator must flip back during the 24-step node reset. Two things
   make that flip late. The precharge shares the ramp's 5.1 pF with
   vstart, whose weak-inversion diodes then need about 6 us at 300 nA
   before the ramp is above the node by most of the start step. The drawn
   comparator then needs several microseconds more to slew stage1 on its
   23 fF of drawn load (5 fF in the schematic). When stage2 swings up, the
   gate capacitance of its load and of the starving source (4u/4u, 4u/2u
   and 4u/2u) kicks vbp and vbpc, vbpc by about 10 mV. The level sources
   follow, and vstart and vrst dip by 0.6 to 0.9 mV for several
   microseconds. A flip 14 to 16 us into the node reset leaves that dip
   on the ramp when the precharge opens two steps before the read.

Fix
   The stage2 load was shrunk to 1u/1u under a 1u/0.5u cascode and the
   starving source to 1u/0.5u, the same W/L with a sixteenth of the gate,
   with a 1u/0.5u clamp. The vstart branch runs at 450 nA, nine sources
   and nine diodes with 10 kOhm, so the ramp is back above the node
   sooner and vstart recovers faster. As built, the stage2 load (1u/1u)
   and the starving source (4u/2u again) take their gate from the
   comparator's own bias copy instead of vbp, and the clamp is 0.3u/2u
   with its bulk at vdd (``comparator-node-reset-flip.rst``).

Figures
-------

A short deck on the reset_crossing fixture runs the extracted core at
nominal models: a 384-step signal read from a settled precharge, the
24-step node reset with the precharge and rst ending two steps before
the reset read, then the read's start. It prints the ramp less vstart
0.1 us before each read, the time into the node reset at which ``cmp``
rises, and vstart at the precharge's end less its final level. The drawn
core has none of the comparator changes below, so they were added to the
extracted netlist by hand. At tt:

.. list-table::
   :header-rows: 1

   * - Comparator and vstart branch
     - cmp rises (us)
     - vstart dip at the precharge end (uV)
     - Start difference (uV)
   * - as drawn, 300 nA, 9.1 mV step
     - never
     - -6.9
     - 17.7, but the reset read counts 0
   * - 0.3u/1u clamp
     - 16.1
     - -545
     - 536
   * - the same, level cascodes at 1u/0.5u
     - 16.1
     - -589
     - 615
   * - the same, without the drawn stage2 to vbpc coupling
     - 16.0
     - -497
     - 444
   * - clamp, stage2 load and starving source shrunk
     - 16.4
     - -137
     - 158
   * - the same, 1u/0.5u clamp
     - 14.5
     - -55
     - 72
   * - 450 nA, shrunk, 0.3u/1u clamp
     - 15.0
     - -51
     - 69
   * - 450 nA, shrunk, 1u/0.5u clamp (kept until the drawn core)
     - 13.2
     - -3.6
     - 19.8

The kept design gives 14.2 uV at slow_cold (cmp rises at 13.4 us) and
9.3 uV at fast_hot (10.9 us) in the same deck. The tt figure is within
the row by only 0.2 uV. The branch adds 150 nA, and the bias's start-up
from the supply ramp to vrst within 0.1 mV grows from 54 us to 66 us at
slow_cold (61 us at tt), inside the 64 clocks that follow the release at
12 us.

On the drawn core this design still missed the row (161, 61 and 136 uV
at tt, slow_cold and fast_hot), because stage1's wiring slowed the flip.
The comparator's larger tail and the local bias for its stage2 load and
starving source bring it to 0.01, 0.73 and -1.63 uV
(``comparator-node-reset-flip.rst``).
