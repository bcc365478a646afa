Calibration sees a larger node than the photocurrent
====================================================

Symptom
   At the word that the search picks with no background, the model's
   photocurrent gain was +0.91 %, +0.47 % and +1.36 % at tt, slow_cold
   and fast_hot on the schematic and +2.99 %, +2.24 % and +3.16 % on the
   extracted core, with +6.35 %, +5.37 % and +7.95 % at the worst of 0 to
   399 pA of background, against 2 % after calibration.

Cause
   The search sets A - B to 128 codes, so conversions A (ICAL on the node)
   and B (ICAL dumped) must integrate on the same capacitance to within
   about 6 fF of 2.1 pF. On the extracted core A's was +92.0, +86.7 and
   +98.0 fF larger (words 11, 17 and 4). cal_mid (39 fF drawn) and cal
   (40 fF) reached pd_mid, and so int, only while cal_int was high. The
   common gate on ICAL, with its gate at vbnc, had only 70 to 100 mV
   across it, so its source followed its drain by about 1/20, and the
   pin's 1 pF added 43, 37 and 46 fF at tt, slow_cold and fast_hot
   (node_capacitance with the pin's capacitor at 1 fF).

Fix
   cal_mid joins pd_mid in every integration through MCLIT, a minimum
   NMOS on pd_int, and its shunt to vclamp is two NMOS in series on
   pd_int_b and cal_int_b. MCLIS, which first made that join on cal_int,
   was later taken out (see Gain after calibration at fast_hot). MCAL's
   gate comes from MCLA, a diode of its own size (0.15u/40u) on about
   5 nA from MCLB (0.3u/2u on vbp), so the pin sits about nUt ln 10 below
   the gate level (72, 91 and 125 mV at slow_cold, tt and fast_hot), MCAL
   has 150 mV or more across it and the pin follows cal by 1/225 to
   1/250. The switch nets' spines stand beside the switches, with cal one
   track from pd and clear of cal_mid.

   ================  =========  =========  ======  ====  =======  =======
   Corner            Plain      With ICAL  A - B   Trim  Gain     Worst
   ================  =========  =========  ======  ====  =======  =======
   tt, matched       2.1240 pF  2.1234 pF  -0.6    12    -0.07 %  +0.98 %
   slow_cold         2.2295 pF  2.2288 pF  -0.7    17    +0.17 %  -0.82 %
   fast_hot          2.0200 pF  2.0212 pF  +1.2    5     +0.12 %  +1.23 %
   tt, diode gate    2.1191 pF  2.1193 pF  +0.2    14    +0.51 %  -0.51 %
   fast_hot          2.0158 pF  2.0172 pF  +1.4    6     +0.48 %  +1.58 %
   ================  =========  =========  ======  ====  =======  =======

   Plain and With ICAL are ``integration_cap`` and
   ``integration_cal_cap``, A - B is in fF, and the word and gain are the
   noise-free search's. In the matched runs, the first after the change,
   ICAL's pin sat at 0.173, 0.254 and 0.085 V and MCAL's gate at 0.314,
   0.493 and 0.110 V, and the channel at tt picked trim 12 and read 13,
   127 and 243 (+0.17, -1.03 and -0.23 LSB) with 0.869 uW, of which MCLB
   takes about 5 nA (7 nA at fast_hot). The diode-gate rows are a later
   run, whose worst at fast_hot is one trim step (word 5 at one of the 22
   backgrounds).

   For a 50 mV step of the node (``tests/cases/ical_pin.sp``) the pin
   moves 204, 197 and 222 uV, 4.1, 3.9 and 4.4 fF if it followed at once.
   It settles with a time constant of about 70 us, so node_integration's
   first reset lasts 600 us (380 us left the pin 0.3 mV off, 10.4 fF more
   in A at fast_hot), and in the part the settle clocks and the discarded
   conversion come to 0.73 ms.

   Attempts, A less B from node_integration on the extracted core, with
   the spines beside the switches unless named:

   * cal_mid joined with the plain common gate gave +53, +48 and +59 fF.
   * A regulated common gate (MCLA 0.15u/10u sensing the pin), spines
     west, gave -0.0, -0.7 and +2.2 fF, and -1.7 and +0.1 fF at tt and
     fast_hot in the later run (words 14 and 6, gain +0.46 % at both),
     with a pin move of 2.4, 14.6 and 16.7 uV, but its step response at
     ss, 0 °C and 1.08 V crossed its final value 9 times, with a period of
     about 20 us, and came within 1 % after 58 us.
   * cal between pd and cal_mid gave -4.3, -4.6 and -2.4 fF.
   * cal between vclamp and pd gave +6.2, +6.2 and +7.9 fF.

Run
   ``signoff sim signoff/tonslope.toml model --corner CORNER -j 2``, and
   ``signoff sim /tmp/model.toml model`` for the later run, with a
   temporary model bench (``python3 -m model.block_runs`` on
   tonslope_bias, tonslope_ramp and tonslope_core). Its uncommitted
   core_displacement raises pd_int with cal_int while ICAL steps the node,
   since otherwise node_follow reads 0.22 at tt and -0.09 at fast_hot
   (0.0028 and 0.0035 with the change). Its first read does not cross at
   slow_cold, so those rows are refitted with node_follow at 0.0035
   (``python3 -m model.block_runs --workdir DIR --from-logs --temp 0``).
