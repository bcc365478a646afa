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
