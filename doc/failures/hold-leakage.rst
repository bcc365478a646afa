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
   near. The PMOS halves of the two steering gates on int, with their
   gates at vdd, add about 0.2 pA each at tt.

Attempts
   1. Comparator pair at 8u/4u: 4.3 pA at tt (hold_leakage, 70 °C,
      schematic).
   2. Comparator pair at 4u/1u: 1.56 pA at tt and 4.55 pA at fast_hot.
      The node's capacitance fell from 1.215 pF to 1.056 pF and the
      reset crossing moved from step 81 to step 71. The channel then read
      129 and 245 at tt.
   3. Steering onto int through a T switch and no reset dummy, described
      below. The node's own devices then pass at most 0.15 pA, inside
      their 0.25 pA share. The bench still gives 2.00 pA at tt, 0.68 pA
      at slow_cold and 6.13 pA at fast_hot, all at 70 °C, and the
      comparator's int-side gate carries nearly all of it. The row stays
      in ``signoff/pending`` until the comparator meets its 0.20 pA share.

Steering and reset switch
-------------------------

The photodiode reaches int through a T. A transmission gate joins pd to a
middle node (pd_mid), and one minimum NMOS joins pd_mid to int. While
pd_int is low, a minimum NMOS driven from its complement shunts pd_mid to
vclamp. The calibration path is a T of its own (a transmission gate, a
middle node shunted to vclamp, and an NMOS) that ends on pd_mid, not on
int. The only device on int is then one off NMOS with its gate at vss and
both sides near the node's level, and every PMOS half, whose gate sits at
vdd, leaks into a shunt instead of the node. No bias level or port is
added. ICAL reaches the node only while pd_int is high, as it is in every
calibrating conversion, and most of the edge that int sees at the hold
is then common to both conversions of a calibration pair (see the reset
injection note).

The half-size dummy on int is removed. With its gate at vss it cancelled
no charge and passed 0.10 pA of its own at fast_hot, and a dummy driven
from rst's complement would hold its gate at vdd through the hold. The
reset switch stays 0.3u/0.13u. Its off current is almost all tunnelling
from int into its grounded gate through the overlap, so it grows with
width, and 0.3 um is the widest switch inside the 0.10 pA share.

Breakdown by device
-------------------

Each device on int was given its own zero-volt source in an operating
point at 70 °C, in the hold state: rst, pd_int and cal_int low, pd_clamp
and cal_dump high, the photodiode and ICAL's drain at vclamp, vclamp equal
to vrst. vrst was set at both ends of its window (0.31 V and 0.47 V) and
the node at vrst and at vrst - 50 mV. The comparator was biased from its
own bias cell with the ramp at vrst + 12.5 mV, so the whole tail runs
through its int side. A positive current flows into int and raises it.
slow_cold means ss at 1.08 V, here at 70 °C.

Release 1, pA into int, node at vrst:

.. list-table::
   :header-rows: 1

   * - Device
     - tt, 0.31 V
     - tt, 0.47 V
     - slow_cold, 0.47 V
     - fast_hot, 0.31 V
     - fast_hot, 0.47 V
   * - reset switch 0.3u/0.13u
     - -0.011
     - -0.026
     - -0.009
     - -0.038
     - -0.097
   * - dummy 0.15u/0.13u, gate at vss
     - -0.012
     - -0.028
     - -0.011
     - -0.041
     - -0.105
   * - pd gate, NMOS half
     - -0.006
     - -0.014
     - -0.005
     - -0.020
     - -0.052
   * - pd gate, PMOS half (gate and n-well at vdd)
     - +0.241
     - +0.189
     - +0.116
     - +0.565
     - +0.430
   * - cal gate, NMOS and PMOS halves
     - +0.235
     - +0.174
     - +0.110
     - +0.545
     - +0.377
   * - node's own devices in all
     - +0.447
     - +0.295
     - +0.201
     - +1.011
     - +0.553

Release 2, pA into int:

.. list-table::
   :header-rows: 1

   * - Corner, vrst, node
     - reset switch
     - steering NMOS
     - node's own devices
     - comparator (not in this cell)
   * - tt, 0.31 V, 0.31 V
     - -0.011
     - -0.006
     - -0.017
     - +1.13
   * - tt, 0.31 V, 0.26 V
     - -0.001
     - 0.000
     - 0.000
     - +1.92
   * - tt, 0.47 V, 0.47 V
     - -0.027
     - -0.014
     - -0.041
     - +1.11
   * - tt, 0.47 V, 0.42 V
     - -0.020
     - -0.011
     - -0.030
     - +1.91
   * - slow_cold, 0.31 V, 0.31 V
     - -0.005
     - -0.003
     - -0.008
     - +0.38
   * - slow_cold, 0.31 V, 0.26 V
     - -0.004
     - -0.002
     - -0.007
     - +0.68
   * - slow_cold, 0.47 V, 0.47 V
     - -0.011
     - -0.005
     - -0.016
     - +0.37
   * - slow_cold, 0.47 V, 0.42 V
     - -0.007
     - -0.004
     - -0.011
     - +0.68
   * - fast_hot, 0.31 V, 0.31 V
     - -0.038
     - -0.020
     - -0.059
     - +3.35
   * - fast_hot, 0.31 V, 0.26 V
     - +0.028
     - +0.039
     - +0.067
     - +5.52
   * - fast_hot, 0.47 V, 0.47 V
     - -0.098
     - -0.052
     - -0.150
     - +3.29
   * - fast_hot, 0.47 V, 0.42 V
     - -0.074
     - -0.039
     - -0.113
     - +5.48

The worst figures, both at fast_hot with vrst at 0.47 V, are 0.098 pA for
the reset switch against its 0.10 pA share and 0.052 pA for the steering
NMOS against 0.15 pA. The cap_cmim passes no current in the
kit's model. Note that the comparator's int-side gate passes 1.7 times
more with the node 50 mV low, because the ramp then sits 62.5 mV above
the node.

Bench
-----

``benches/hold_leakage.sp`` resets the node to vrst until 100 us and takes
the hold slope from 120 to 300 us. It then raises pd_int and cal_int for
200 us, so ICAL takes the node and the photodiode down about 50 mV, and
takes the second hold slope from 530 to 710 us. The capacitance of node
and photodiode comes from the ICAL slope (500 pA plus
the 2 pA dark current), and the node's own is that less the bench's 1 pF
photodiode. The node's figure therefore keeps the photodiode side's wiring
and the 24 fF on pd_mid (about 45 fF in all), which overstates the leakage
by about 4 %. The bench prints both levels' currents, the node's
capacitance and the larger magnitude as ``leakage_pa``::

   signoff sim signoff/tonslope.toml hold_leakage --corner tt

.. list-table::
   :header-rows: 1

   * - Corner, at 70 °C
     - at vrst, pA
     - 47 to 49 mV below vrst, pA
     - node, pF
     - leakage_pa
   * - tt
     - 1.177
     - 1.995
     - 1.092
     - 1.995
   * - slow_cold
     - 0.380
     - 0.680
     - 1.172
     - 0.680
   * - fast_hot
     - 3.678
     - 6.133
     - 1.047
     - 6.133

To see the node's own share in the real hold state, a scratch copy of the
tt, slow_cold and fast_hot runs drove the comparator's int-side gate from
a unity-gain copy of int, so that its tunnelling current no longer reached
the node. The same bench then gave 0.024 pA at tt, 0.011 pA at slow_cold
and 0.073 pA at fast_hot (the larger of the two levels each time), against
the 0.25 pA shared by the reset switch and the steering.

Matched calibration path
------------------------

The calibration path's new devices (MCLIT and the two-device shunt on
cal_mid, MCLA and MCLB on ICAL's common gate) touch pd_mid, cal_mid and
the pin only, so MPDIS is still the one steering device on int. CMID is
now 54 fF, so the capacitance that the hold bench takes from its ICAL
slope, and with it the node's leakage, is overstated by 30 fF more than
before. On the extracted core,
``signoff run signoff/core.toml`` gives at 70 °C:

.. list-table::
   :header-rows: 1

   * - Corner
     - hold_leakage, pA
   * - tt
     - 0.064
   * - slow_cold
     - 0.031
   * - fast_hot
     - 0.148
