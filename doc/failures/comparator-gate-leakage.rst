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

Results
-------

Gate current into int of the comparator, from a short deck with
tonslope_bias feeding the comparator, int and ramp driven from ideal
sources (ramp at vrst + 12.5 mV, int at vrst and at vrst - 50 mV),
operating point at 70 °C, each corner at its own supply. Positive current
flows into int.

.. list-table::
   :header-rows: 1

   * - vrst, node
     - tt (pA)
     - ss (pA)
     - ff (pA)
   * - 0.31 V, vrst
     - 0.068
     - 0.035
     - 0.069
   * - 0.31 V, vrst - 50 mV
     - 0.107
     - 0.051
     - 0.182
   * - 0.38 V, vrst
     - 0.051
     - 0.031
     - 0.001
   * - 0.38 V, vrst - 50 mV
     - 0.091
     - 0.045
     - 0.120
   * - 0.47 V, vrst
     - 0.026
     - 0.025
     - -0.102
   * - 0.47 V, vrst - 50 mV
     - 0.069
     - 0.040
     - 0.030

The worst case is 0.18 pA at ff against 0.20 pA. hold_leakage on the whole
node then gave 0.46 pA at tt, 0.26 pA at slow_cold and 1.14 pA at fast_hot
(``signoff sim signoff/tonslope.toml hold_leakage --corner CORNER``). The
rest at fast_hot comes from the steering gates' PMOS halves on int, which
are not part of the comparator.

Attempts
--------

Each attempt below was measured with the same deck at ff, 70 °C. The
figure is the worst magnitude over the six hold states.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst at ff (pA)
     - Outcome
   * - release 1, 4u/1u pair, 100 nA tail, diode on the ramp side
     - 5.5
     - MINT in triode in the hold
   * - PMOS cascodes with gates at vss on both pair drains, 11 nA tail
     - 3.0
     - the mirror still limits the int side, so the cascode and MINT go
       into triode
   * - the same cascodes with the pair n-well at vdd instead of tail
     - 6.0
     - body effect raises VSG and the gate-to-well voltage
   * - diode on the int side, 4u/1u, 11 nA
     - 1.5
     - drain edge dominates, 4 um of width
   * - diode on the int side, stacked NMOS diode (drain at 2 VGS), 0.7u/3.5u
     - 0.37
     - drain nearer the gate leaves the source edge uncancelled
   * - diode on the int side, 0.7u/5u for matching
     - 0.31
     - channel charge grows with L
   * - diode on the int side, 0.7u/3.5u, 5.6 nA (kept)
     - 0.18
     - met
