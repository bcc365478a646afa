Comparator noise at fast_hot
============================

Symptom
   The first cut of the low-leakage comparator (mirror diode on the int
   side, plain NMOS copy on stage1, 1u/4u common-source device) gave
   0.39 LSB rms at tt and 0.36 at slow_cold in ``comparator_noise``, but
   0.94 at fast_hot against the stretch limit of 0.5. Stage1's gain fell
   to 22 dB there, against 39 dB at tt, and its pole rose from 3.8 kHz to
   14.9 kHz, so the band that the bench integrates widened.

Cause
   The copy on stage1 sat at the mirror diode's VGS, which is only 94 mV
   at ff and 70 °C, about 3.2 thermal voltages. A 0.5u/40u NMOS at 2.8 nA
   has 5.3 nS of output conductance there and 0.9 nS at 0.2 V (single
   device, ff, 70 °C). The diode itself must stay that low, because it is
   also the drain of MINT and a higher drain raises the gate current on
   int at fast_hot.

Fix
   The stage1 side of the mirror is cascoded by a 1u/4u NMOS. Its gate
   comes from a replica stack (0.5u/40u under 1u/4u, both diodes) fed with
   2.8 nA from one 4u/40u PMOS under vbp, so the copy's drain sits at the
   diode's own VGS and the systematic offset stays near zero. The
   common-source device is 0.3u/8u, which stays off at stage1's low level
   (the cascode's source) and trips about 0.1 V above it.

   ==========  ===============  ================  =================
   Corner      Noise (LSB rms)  Stage1 gain (dB)  Stage1 pole (kHz)
   ==========  ===============  ================  =================
   tt          0.21             56.0              0.72
   slow_cold   0.17             60.2              0.49
   fast_hot    0.48             35.5              4.4
   ==========  ===============  ================  =================

   The cascode costs 2.8 nA and about 3 steps of delay (see Reset crossing
   window with the low-leakage comparator).

   Attempts, each on the noise and delay decks at each corner's models,
   supply and temperature, with the noise at ff:

   * A plain copy with a 0.3u/8u common-source device gave 0.48 LSB rms,
     2.2 mV of systematic offset and d of 18 to 23 steps.
   * A plain copy with a 0.3u/4u device gave 0.78 and 1.7 mV of offset.
   * A self-cascode load (5u/4u over 0.5u/40u) gave 0.74, with d of
     18 steps at tt and 21 at slow_cold.
   * A plain copy on a 0.3u/60u load gave 0.81, and 0.21 pA of gate
     current on int.
   * A cascode from a single 0.5u/30u diode never tripped, since stage1's
     low level stayed above the common-source device's threshold.
   * The replica-biased cascode with a 0.3u/16u device gave 0.30 and d of
     23 to 26 steps.

Run
   ``signoff sim signoff/tonslope.toml comparator_noise --corner CORNER``
