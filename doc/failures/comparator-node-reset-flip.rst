Comparator flips late in the node reset on the drawn core
=========================================================

Symptom
   On the extracted core the channel's ramp_start_match row read 161, 61
   and 136 uV at tt, slow_cold and fast_hot against 20 uV. After the
   signal read the comparator flipped back high 18 to 20 us into the
   24-step node reset (11 to 13 us on the schematic). The same delay put
   the reset window's top edge, S + d + 3 sigma, at 137 steps at
   slow_cold against 127.

Cause
   Stage1 carries 24.4 fF of drawn wiring, against the schematic's 5 fF
   estimate, on a 5.6 nA tail. The comparator's delay d was 38 to 44
   steps. When stage2 swings up, the gates of its load (MCSL) and of the
   starving source (MSTARVE, 4u/2u) kick vbp and vbpc. The vstart and
   vrst sources hang on the same lines, so vstart dips while the ramp is
   precharged, and the precharge opens two steps before the reset read.
   A late flip leaves that dip on the ramp.

Fix
   Two changes were needed, and both are in the comparator:

   * The tail is 14 nA (MTAIL 4u/8u, 2.5 times the first cut) and the
     cascode's replica runs at half of it (MCB 4u/16u). Stage1 slews
     2.5 times faster from a large overdrive.
   * MCSL and MSTARVE take their gate from a local bias, vbl. A copy of
     the replica's current (MBN, 0.5u/40u on ``replica``) runs into a
     4u/16u PMOS diode (MBL), which puts vbl at about vbp's level. The
     swing of stage2 and of the starved inverter now kicks vbl, and vbp
     sees only MBN's drain through MBL. MCSLC stays on vbpc.

   MBL stands in the PMOS row beside MCBC, MBN in the upright row beside
   MCD1, and vbl has its own spine at x = 63.2 um. The core's ports are
   unchanged. The comparator draws about 12 nA more, so analog power is
   1.070 uW at tt. The power row holds at tt only, and fast_hot reads
   1.218 uW.

   The schematic's wire load on stage1 (CW3) is now 24 fF, the drawn
   figure, instead of 5 fF. The comparator_noise bench simulates the
   schematic and integrates the noise on stage1, so the old estimate
   overstated the noise (0.606 LSB rms at fast_hot with 5 fF, 0.443 with
   24 fF, for the kept design).

Figures
-------

``signoff sim signoff/tonslope.toml channel --corner CORNER`` on the
extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - ramp_start_match (uV)
     - Start level difference (uV)
     - Analog power (uW)
   * - tt, before
     - 161
     -
     - 1.046
   * - tt
     - 0.01
     - -6.01
     - 1.070
   * - slow_cold
     - 0.73
     - -3.30
     - 0.965
   * - fast_hot
     - -1.63
     - -10.46
     - 1.218

Reset crossing over the row's 20 samples
(``signoff sim -j 2 signoff/tonslope.toml reset_crossing --corner
CORNER --samples 20``). S is the mean of vstart - vrst over the bench's
slope (197.8, 179.4 and 226.1 uV a step at trim 16), d the counted mean
less S and sigma the counted standard deviation:

.. list-table::
   :header-rows: 1

   * - Corner
     - Counted
     - Mean
     - Sigma
     - S
     - d
     - S - 3 sigma
     - S + d + 3 sigma
   * - tt
     - 42 to 88
     - 68.7
     - 12.7
     - 46.6
     - 22.1
     - 8.4
     - 106.9
   * - slow_cold
     - 48 to 97
     - 76.5
     - 14.3
     - 51.1
     - 25.4
     - 8.1
     - 119.5
   * - fast_hot
     - 37 to 78
     - 60.8
     - 11.0
     - 42.2
     - 18.6
     - 9.1
     - 93.9

Before the change d was 37.6, 44.0 and 40.3 steps and S + d + 3 sigma
reached 136.8 at slow_cold (``reset-crossing-mismatch.rst``).

hold_leakage of the core alone (``signoff run signoff/core.toml``, 70 C)
is 0.154, 0.073 and 0.340 pA at tt, slow_cold and fast_hot against
0.5 pA (0.065, 0.032 and 0.145 pA before). The rise is MINT's gate
current, because the larger tail puts more inversion charge under it.

``signoff sim signoff/tonslope.toml comparator_noise --corner CORNER``
gives 0.237, 0.202 and 0.443 LSB rms at tt, slow_cold and fast_hot
against 0.5. Every other row of the channel bench is met at the three
corners, and displacement_nonproportional reads -15.5, -22.3 and
-26.6 uV against 39 uV. The systematic offset grows with the tail
(-0.34 mV at fast_hot), which both reads share.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Outcome
   * - tail 22 nA (MTAIL 4u/5u, MCB 4u/10u)
     - hold_leakage 0.493 pA at fast_hot, too close to 0.5 pA
   * - tail 14 nA (MTAIL 4u/8u, MCB 4u/16u)
     - ramp_start_match 28.4 uV at tt, hold_leakage 0.340 pA,
       comparator_noise 0.506 LSB rms at fast_hot with the 5 fF estimate
   * - the same, with MCSL and MSTARVE on the local bias (kept)
     - figures above

``tests/cases/comparator_delay.sp`` on the schematic with 24 fF on stage1
at tt gave a delay of 25.1 us at the 5.6 nA tail, 15.8 us at 14 nA and
12.4 us at 22 nA. The delay on a slow ramp falls only with the square root
of the tail, because the pair's differential current grows with the
overdrive, while the recovery from the signal read's large overdrive
falls in proportion to it.
