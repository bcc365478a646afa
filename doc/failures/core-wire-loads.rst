Drawn wire loads above the schematic's estimates
================================================

Symptom
   The extracted core carries more wiring capacitance on its inner nets
   than the estimated wire loads of the leaf schematics. The figures are
   each net's total in ``build/extracted/tonslope_core.spice`` after
   ``signoff extract signoff/core.toml``, with the comparator of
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

   pd_mid's figure is wiring only. The 24 fF capacitor that the switches
   put on pd_mid (CMID) is drawn and extracted as a device besides, so the
   charge balance at the pd_int fall that CMID was sized for must be
   checked again with the wiring.

Cause
   Every net runs on Metal3 tracks in the channels above and below its rows
   and joins across rows on a Metal4 spine, so a net that reaches both the
   PMOS and the NMOS row crosses the pair row and its channels. The first
   cut put every spine west of the rows, 60 um to 90 um from the devices,
   and gave 71.5 fF on mirror and 55.0 fF on stage1.

Fix
   The comparator's and the switches' spines now stand between the upright
   row and the rows they join, which roughly halved mirror and stage1. int
   was kept short instead of the switches' nets: the pair row sits under the
   switch row, so int's two tracks meet beside the capacitor, and its
   coupling to rst, pd_int and their complements is under 0.01 fF each. Of
   int's 18.3 fF, 12.0 fF is to its vss shields. The hold_leakage row is
   met on the extracted core (0.195 pA at fast_hot against 0.5 pA), but the
   channel's rows, the reset settling and the comparator's delay above all,
   must be run again on the extracted core.

Switch nets
   The switch nets' spines (vclamp, pd, cal, cal_mid, pd_mid) now stand
   at x = 112 to 116 um, between the comparator's devices and the
   switches and west of int's tracks in the pair row, and CMID sits
   beside pd_mid's spine. Each net's total in the extracted core, from the
   netlist of ``signoff sim signoff/tonslope.toml ... --corner tt``:

   ==========  ==============  =========
   Net         Spines at 72 um  As built
   ==========  ==============  =========
   int         18.7 fF         18.7 fF
   cal         40.4 fF         26.8 fF
   cal_mid     38.3 fF         22.6 fF
   pd_mid      47.6 fF         29.8 fF
   pd          36.4 fF         27.4 fF
   vclamp      43.8 fF         28.2 fF
   cal_sh      4.5 fF          4.5 fF
   cal_gate    14.0 fF         14.0 fF
   ==========  ==============  =========

   cal's spine is placed one track from pd and two from cal_mid. Its
   coupling to pd and cal_mid counts in conversion B only (cal sits at
   vclamp while both are on the node) and its coupling to vclamp in A
   only, so the order of these spines sets A - B by up to 10 fF (see the
   calibration node capacitance note).

Stage1 clamp
   The comparator's stage1 clamp (MCLAMP, a 0.3u/2u PMOS with its n-well
   at vdd) can only stand in the PMOS row, at x = 107 um under the input
   pair. Its first drawing gave stage1 a track of its own in the channel
   under the PMOS row, which ran 43 um west to stage1's spine and drew the
   spine 20 um further down beside mirror's. stage1 rose from 22.5 fF to
   32.1 fF, with its coupling to mirror from 4.9 fF to 7.5 fF.

   The clamp's stage1 end now runs straight up on Metal2, across its own
   row, to the pair's stage1 track 17 um above it (the ``reroutes`` table in
   ``layout/tonslope_core.tcl``), and its vss end joins a vss track at the
   far edge of that channel. MCSL and MCSLC shrank to 1u/1u and 1u/0.5u in
   the same change. Each net's total in ``build/extracted/tonslope_core.spice``
   after ``signoff extract signoff/core.toml``:

   ==========  =============  ===========  =========
   Net         Before clamp   First cut    As built
   ==========  =============  ===========  =========
   int         18.7 fF        18.7 fF      18.7 fF
   stage1      22.5 fF        32.1 fF      24.3 fF
   stage2      33.1 fF        34.3 fF      33.4 fF
   mirror      42.4 fF        44.5 fF      42.5 fF
   tail        29.9 fF        29.8 fF      29.8 fF
   ==========  =============  ===========  =========

   stage1's largest couplings are to vss (7.0 fF), tail (5.6 fF) and mirror
   (4.9 fF), and to stage2 0.46 fF. The core measures 158.3 um by 127.9 um
   (20243 um²). ``signoff run signoff/core.toml`` gives hold_leakage of
   0.065 pA at tt, 0.032 pA at slow_cold and 0.145 pA at fast_hot, all at
   70 C, against 0.5 pA.

Local bias
   The comparator's local bias (``comparator-node-reset-flip.rst``) adds
   MBL to the PMOS row beside MCBC and MBN to the upright row beside MCD1,
   with vbl on its own spine at x = 63.2 um. From the netlist of
   ``signoff run signoff/core.toml``, stage1 carries 24.4 fF, stage2
   29.7 fF and vbl 21.9 fF. The core measures 20623 um².
