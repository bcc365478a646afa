Drawn wire loads above the schematic's estimates
================================================

Symptom
   The extracted core carries more wiring capacitance on its inner nets
   than the estimated wire loads of the leaf schematics. Each net's total
   in ``build/extracted/tonslope_core.spice``, with the comparator of
   r2-comparator 7297360 and the switches and node of r2-switches 267e540:

   ==========  =========  =========
   Net         Estimate   Extracted
   ==========  =========  =========
   int         8 fF       18.3 fF
   tail        5 fF       29.2 fF
   mirror      5 fF       41.9 fF
   stage1      5 fF       23.7 fF
   stage2      5 fF       35.1 fF
   cal         3 fF       40.4 fF
   pd          3 fF       36.4 fF
   pd_mid      1 fF       45.3 fF
   cal_mid     1 fF       39.0 fF
   ==========  =========  =========

   pd_mid's figure is wiring only, and the 24 fF capacitor on pd_mid
   (CMID) is extracted as a device besides, so the charge balance at the
   pd_int fall that CMID was sized for must be checked with the wiring.

Cause
   Every net runs on Metal3 tracks in the channels above and below its
   rows and joins across rows on a Metal4 spine, so a net that reaches
   both the PMOS and the NMOS row crosses the pair row and its channels.

Fix
   The comparator's and the switches' spines stand between the upright
   row and the rows they join, which roughly halved mirror and stage1.
   int is kept short rather than the switches' nets. The pair row sits
   under the switch row, so int's two tracks meet beside the capacitor,
   and its coupling to rst, pd_int and their complements is under 0.01 fF
   each. Of int's 18.3 fF, 12.0 fF is to its vss shields, and hold_leakage
   is 0.195 pA at fast_hot on that core.

   The switch nets' spines stand at x = 112 to 116 um, with cal one track
   from pd and two from cal_mid, and CMID beside pd_mid's spine. Against
   spines at 72 um, cal fell from 40.4 to 26.8 fF, cal_mid from 38.3 to
   22.6 fF, pd_mid from 47.6 to 29.8 fF, pd from 36.4 to 27.4 fF and
   vclamp from 43.8 to 28.2 fF (``signoff sim signoff/tonslope.toml ...
   --corner tt``). The order of these spines sets A - B by up to 10 fF
   (see Calibration sees a larger node than the photocurrent).

   The stage1 clamp (MCLAMP) runs its stage1 end straight up on Metal2 to
   the pair's stage1 track 17 um above it (the ``reroutes`` table in
   ``layout/tonslope_core.tcl``), and MCSL and MCSLC are 1u/1u and
   1u/0.5u. stage1 is 24.3 fF (22.5 fF before the clamp), stage2 33.4 fF,
   mirror 42.5 fF, tail 29.8 fF and int 18.7 fF, and the core measures
   158.3 um by 127.9 um. With the comparator's local bias, stage1 carries
   24.4 fF, stage2 29.7 fF and vbl 21.9 fF, and the core 20623 um².

   Attempts:

   * Every spine west of the rows, 60 to 90 um from the devices, gave
     71.5 fF on mirror and 55.0 fF on stage1.
   * A clamp track of its own under the PMOS row to stage1's spine gave
     stage1 32.1 fF, with 7.5 fF to mirror against 4.9 fF.

Run
   ``signoff extract signoff/core.toml`` for the nets, and
   ``signoff run signoff/core.toml``, which gives hold_leakage of 0.065,
   0.032 and 0.145 pA at tt, slow_cold and fast_hot at 70 °C for the core
   with the clamp.
