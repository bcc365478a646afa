Comparator gate leakage on int
==============================

Symptom
   Release 1 held the node with 1.55 pA at tt and 4.55 pA at fast_hot
   (hold_leakage, 70 °C) against 0.5 pA. The comparator's int-side gate
   alone passed 1.1 to 1.9 pA at tt and 3.3 to 5.5 pA at ff in the real
   hold state, against its budget of 0.20 pA.

Cause
   Two effects add up. In release 1 the mirror diode sat on the ramp side,
   so the mirror sank only the ramp side's current. While the ramp is above
   the node, the int-side input wants more than that, stage1 rises and
   MINT goes into triode with its whole channel inverted at a VSG that
   grows with the ramp's lead over the node (1.1 pA at a 12.5 mV lead,
   1.9 pA at 62.5 mV, tt). Second, the kit's thin-oxide PMOS tunnels
   through its overlap edges roughly as a conductance of about
   1.5 pA/V per um of width at ff and 70 °C, from the source edge and from
   the drain edge. The channel part grows with the inversion charge, that
   is with current and with L.

Fix
   The mirror diode is on the int side. MINT then stays saturated at its
   own share of the tail, and its drain sits at the diode's VGS, about one
   pair VSG below the gate, where the drain-edge current cancels much of
   the source-edge and channel currents. The pair is 0.7u/3.5u, narrow for
   the edge currents and short for the channel charge, on a 5.6 nA tail
   (one 4u/20u PMOS under vbp). Because stage1 now falls while the ramp is
   above the node, a plain inverter after the starved inverter keeps
   ``out`` high in that state.

   The gate current into int is at most 0.107 pA at tt, 0.051 pA at ss
   and 0.182 pA at ff, against 0.20 pA. hold_leakage on the whole node
   then gave 0.46 pA at tt, 0.26 pA at slow_cold and 1.14 pA at
   fast_hot. The rest at fast_hot comes from the steering gates' PMOS
   halves on int, which are not part of the comparator.

   Each attempt was run on the same deck at ff, and its figure is the
   worst over the six hold states:

   * Release 1, 4u/1u pair on a 100 nA tail, diode on the ramp side,
     gave 5.5 pA with MINT in triode in the hold.
   * PMOS cascodes with gates at vss on both pair drains, 11 nA tail,
     gave 3.0 pA, because the mirror still drives MINT into triode.
   * The same cascodes with the pair's n-well at vdd gave 6.0 pA.
   * The diode on the int side with the 4u/1u pair and 11 nA gave 1.5 pA,
     mostly from the drain edge of 4 um of width.
   * A stacked NMOS diode (drain at 2 VGS) with a 0.7u/3.5u pair gave
     0.37 pA, since the source edge was left uncancelled.
   * A 0.7u/5u pair for matching gave 0.31 pA.

Run
   The gate currents come from a short deck of tonslope_bias and the
   comparator, with the ramp at vrst + 12.5 mV, int at vrst and at
   vrst - 50 mV, vrst at 0.31, 0.38 and 0.47 V, and an operating point at
   70 °C with each corner's supply. The node's figure is
   ``signoff sim signoff/tonslope.toml hold_leakage --corner fast_hot``.
