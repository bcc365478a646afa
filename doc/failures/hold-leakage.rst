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
   0.05 pA/um2, 3.8 pA in all, and its overlap capacitance kicked the node
   as the ramp came near. The PMOS halves of the two steering gates on
   int, with their gates at vdd, add about 0.2 pA each at tt.

Fix
   The photodiode reaches int through a T of a transmission gate to
   pd_mid and one minimum NMOS to int, with pd_mid shunted to vclamp while
   pd_int is low, and the calibration path is a T that ends on pd_mid.
   The only device on int is then one off NMOS with both sides near the
   node, and every PMOS half leaks into a shunt. The half-size dummy,
   which cancelled no charge with its gate at vss, is removed. The reset
   switch stays 0.3u/0.13u, the widest inside its 0.10 pA share, because
   its off current tunnels into its grounded gate and grows with width.
   The comparator is covered by Comparator gate leakage on int.

   By device, in pA into int at 70 °C in the hold state, from an operating
   point with a zero-volt source on each device, the comparator biased
   with the ramp at vrst + 12.5 mV and the node at vrst:

   ==========================  =========  =========  =========  =========
   Device                      tt 0.31 V  ss 0.47 V  ff 0.31 V  ff 0.47 V
   ==========================  =========  =========  =========  =========
   release 1, reset switch     -0.011     -0.009     -0.038     -0.097
   release 1, dummy            -0.012     -0.011     -0.041     -0.105
   release 1, pd gate NMOS     -0.006     -0.005     -0.020     -0.052
   release 1, pd gate PMOS     +0.241     +0.116     +0.565     +0.430
   release 1, cal gate         +0.235     +0.110     +0.545     +0.377
   release 1, node's own       +0.447     +0.201     +1.011     +0.553
   T switch, node's own        -0.017     -0.016     -0.059     -0.150
   T switch, comparator        +1.13      +0.37      +3.35      +3.29
   ==========================  =========  =========  =========  =========

   The worst, at fast_hot with vrst at 0.47 V, are 0.098 pA for the reset
   switch against its 0.10 pA share and 0.052 pA for the steering NMOS
   against 0.15 pA. With the node 50 mV low the comparator passes 1.7
   times more (+5.48 pA at ff and 0.47 V). With the comparator's gate
   driven from a unity-gain copy of int, the bench gave 0.024, 0.011 and
   0.073 pA at tt, slow_cold and fast_hot for the node's own devices. On
   the extracted core with the matched calibration path, ``signoff run
   signoff/core.toml`` gives 0.064, 0.031 and 0.148 pA.

   Attempts, each hold_leakage at 70 °C on the schematic:

   * A 4u/1u comparator pair gave 1.56 pA at tt and 4.55 pA at fast_hot,
     the reset crossing moved from step 81 to 71, and the channel read 129
     and 245 at tt.
   * The T switches gave 2.00, 0.68 and 6.13 pA at tt, slow_cold and
     fast_hot, nearly all through the comparator's gate.

Run
   ``signoff sim signoff/tonslope.toml hold_leakage --corner CORNER``.
   The bench takes the node's capacitance from its ICAL slope with the
   photodiode side's wiring and CMID in it (about 45 fF, which overstates
   the leakage by about 4 %, and 30 fF more since CMID is 54 fF).
