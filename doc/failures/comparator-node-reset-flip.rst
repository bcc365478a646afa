Comparator flips late in the node reset on the drawn core
=========================================================

Symptom
   On the extracted core the channel's ramp_start_match row read 161, 61
   and 136 uV at tt, slow_cold and fast_hot against 20 uV. After the signal
   read the comparator flipped back high 18 to 20 us into the 24-step node
   reset (11 to 13 us on the schematic). The comparator's delay d was 37.6,
   44.0 and 40.3 steps, and the reset window's top edge, S + d + 3 sigma,
   reached 136.8 steps at slow_cold against 127.

Cause
   Stage1 carries 24.4 fF of drawn wiring, against the schematic's 5 fF
   estimate, on a 5.6 nA tail. When stage2 swings up, the gates of its load
   (MCSL) and of the starving source (MSTARVE, 4u/2u) kick vbp and vbpc.
   The vstart and vrst sources hang on the same lines, so vstart dips while
   the ramp is precharged, and the precharge opens two steps before the
   reset read. A late flip leaves that dip on the ramp.

Fix
   The tail is 14 nA (MTAIL 4u/8u) and the cascode's replica runs at half
   of it (MCB 4u/16u), so stage1 slews 2.5 times faster from a large
   overdrive. MCSL and MSTARVE take their gate from a local bias, vbl,
   which a copy of the replica's current (MBN, 0.5u/40u) sets in a 4u/16u
   PMOS diode (MBL). The swing of stage2 and of the starved inverter now
   kicks vbl, and vbp sees only MBN's drain through MBL. MCSLC stays on
   vbpc. The schematic's wire load on stage1 (CW3) is now the drawn 24 fF.

   ==========  ==========  ========  =====  ====  ====  =======  ===========
   Corner      Ramp start  Counted   Sigma  S     d     S - 3    S + d + 3
               match (uV)                               sigma    sigma
   ==========  ==========  ========  =====  ====  ====  =======  ===========
   tt          0.01        42 to 88  12.7   46.6  22.1  8.4      106.9
   slow_cold   0.73        48 to 97  14.3   51.1  25.4  8.1      119.5
   fast_hot    -1.63       37 to 78  11.0   42.2  18.6  9.1      93.9
   ==========  ==========  ========  =====  ====  ====  =======  ===========

   S is the mean of vstart - vrst over the bench's slope at trim 16 and d
   the counted mean less S. The comparator draws about 12 nA more, and
   analog power is 1.070, 0.965 and 1.218 uW (1.046 uW at tt before). The
   power row holds at tt only. hold_leakage of the core alone rose to
   0.154, 0.073 and 0.340 pA at 70 °C (0.065, 0.032 and 0.145 pA before),
   which is MINT's gate current under the larger tail's inversion charge.
   comparator_noise reads 0.237, 0.202 and 0.443 LSB rms, where the 5 fF
   estimate on stage1 had overstated it (0.606 at fast_hot).
   displacement_nonproportional reads
   -15.5, -22.3 and -26.6 uV against 39 uV.

   Attempts:

   * A 22 nA tail (MTAIL 4u/5u, MCB 4u/10u) gave hold_leakage 0.493 pA at
     fast_hot, too close to 0.5 pA.
   * The 14 nA tail without the local bias gave ramp_start_match 28.4 uV
     at tt and comparator_noise 0.506 LSB rms at fast_hot (5 fF estimate).

   ``tests/cases/comparator_delay.sp`` on the schematic with 24 fF on
   stage1 at tt gave 25.1 us of delay at 5.6 nA, 15.8 us at 14 nA and
   12.4 us at 22 nA, since the delay on a slow ramp falls only with the
   square root of the tail.

Run
   ``signoff sim signoff/tonslope.toml channel --corner CORNER`` on the
   extracted core, ``signoff sim -j 2 signoff/tonslope.toml reset_crossing
   --corner CORNER --samples 20`` and ``signoff run signoff/core.toml``.
