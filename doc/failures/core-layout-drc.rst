Core layout fails the kit's DRC on its first cut
================================================

Symptom
   The first drawing of tonslope_core, with every transistor taken from the
   kit's Magic generator with its own gate contact (``topc 1``) and a tap cell
   at each end of every row, gave 334 errors in the kit's KLayout deck with
   ``signoff run signoff/core.toml --only drc``:

   ======  ======  ==================================================
   Rule    Count   Where
   ======  ======  ==================================================
   M1.b    70      gate contact against source and drain Metal1
   M2.b    84      gate Via1 landing against source and drain Metal2
   V1.b    84      gate Via1 against source and drain Via1
   M1.d    74      source and drain Metal1 of the narrow switches
   M3.d    6       tracks that join a single terminal to its spine
   LU.a    8       P+ in the n-wells more than 20 um from a tie
   LU.b    8       N+ more than 20 um from a tie, along the 40 um devices
   ======  ======  ==================================================

Cause
   At W = 0.15 um and 0.3 um the generator puts the gate contact 0.16 um
   above the source and drain contacts, under the 0.18 um Metal1 spacing, and
   their Via1 cuts closer than 0.22 um. The source and drain Metal1 of those
   devices is 0.06 um², under the 0.09 um² minimum. The 40 um mirror and
   calibration devices are 40 um of N+ with ties only at their ends.

Fix
   The devices are generated without gate contacts (``topc 0 botc 0``). The
   script draws its own poly neck, pad, contact and Via1 0.45 um beyond the
   poly, above a device or east of an upright one, and adds 0.45 um of
   Metal1 outwards on every source and drain. Every row has a tie stripe
   along its foot, and the upright row of 40 um devices has one up each side,
   so no diffusion is more than 9 um from a tie. A track is at least 1 um
   long. The same command then gave no error.
