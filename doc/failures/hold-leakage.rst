Hold leakage from gate tunnelling
=================================

Symptom
   The first channel run at tt read 135 for 500 pA and 255 (full scale)
   for 950 pA, although the node and ramp voltages gave 115 and 217. The
   node kept falling by about 2.5 uV per step through both reads, and the
   signal read lasts longer before its crossing, so it counted up to 20
   steps too many. The first hold_leakage run at tt and 70 °C gave 4.3 pA
   against the specification's 0.5 pA, and the reset read crossed 17
   steps late.

Cause
   Gate tunnelling in the thin-oxide devices, which the kit's models
   carry. The comparator's int-side input (8u/4u) passed about
   0.05 pA/um2, 3.8 pA in all. Its drain also swings with the first stage
   output, and its overlap capacitance kicked the node as the ramp came
   near. The PMOS halves of the two steering gates on int add about
   0.2 pA each with their gates at vdd.

Fix
   The pair is now 4u/1u. That cut the hold leakage to 1.56 pA
   (attempt 2, hold_leakage at tt and 70 °C, schematic), cut the node's
   capacitance from 1.215 pF to 1.056 pF and moved the reset crossing
   from step 81 to step 71. The channel then read 129 and 245 at tt. The steering gates are still to be resolved.
   Their PMOS halves are kept because the specification asks for
   transmission gates. Options are a gate drive below vdd for the
   off PMOS or a smaller pair with the offset it brings. The row stays in
   ``signoff/pending`` until then.
