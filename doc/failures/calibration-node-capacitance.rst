Calibration sees a larger node than the photocurrent
====================================================

The model picks the trim word with the power-up search, which sets A - B
to 128 codes, and then reports the photocurrent gain at that word. The
search holds only if conversions A (ICAL on the node) and B (ICAL dumped)
integrate on the same capacitance, to within about 6 fF of 2.1 pF at
every corner.

Symptom
   At the word it picks with no background, the model's photocurrent gain
   was +0.91 %, +0.47 % and +1.36 % at tt, slow_cold and fast_hot on the
   schematic. On the extracted core it was +2.99 %, +2.24 % and +3.16 %,
   and +6.35 %, +5.37 % and +7.95 % at the worst of 0 to 399 pA of
   background, against 2 % after calibration.

Cause
   Two parts of the calibration path joined the node in conversion A
   only. The first was wiring and junctions: cal_mid (39 fF drawn) and cal
   (40 fF) reached pd_mid, and so int, only while cal_int was high. The
   second was the common-gate device on ICAL. With its gate at vbnc it had
   only 70 to 100 mV across it, so it was barely saturated, and its source
   followed its drain by about 1/20. In conversion A the drain follows the
   node down by 50 mV, so the pin's 1 pF took charge from the node, which
   the node saw as 37 fF at slow_cold, 43 fF at tt and 46 fF at fast_hot.
   node_capacitance with the pin's capacitor reduced to 1 fF separated
   the two parts.

Fix
   The steering cell now treats both conversions alike:

   * cal_mid joins pd_mid in every integration through MCLIT, a minimum
     NMOS on pd_int beside MCLIS. MCLIS was later taken out, since MCLIT
     already makes that join whenever pd_int is high and MCLIS's gate
     tunnelling took ICAL from the node at fast_hot
     (``gain-error-fast-hot.rst``). The shunt from cal_mid to vclamp is two
     NMOS in series (MCLSU on pd_int_b next to cal_mid, MCLSH on
     cal_int_b next to vclamp), so it lets go whenever either path is on.
     In the hold both controls are low, cal_mid sits at vclamp, and int
     still sees only MPDIS.
   * The common gate is held well into saturation from a fixed level.
     MCLA, a diode-connected NMOS of MCAL's own size (0.15u/40u), takes
     about 5 nA from MCLB (0.3u/2u, gate at vbp) and sets MCAL's gate, so
     MCAL runs at a tenth of MCLA's current density and the pin sits
     about nUt ln 10 below the gate level, 72, 91 and 125 mV at
     slow_cold, tt and fast_hot. MCAL then has 150 mV or more across it
     and the pin follows cal by 1/225 to 1/250. The steering cell takes
     vbp in place of vbnc, which the core no longer uses. For a while the
     gate was regulated instead (see below).
   * The switch nets' spines stand beside the switches, with cal one
     track from pd and clear of cal_mid. The cal node then adds to A
     about what its coupling to cal_mid adds to B.

   What is left in A - B is under 1.3 fF, and the search leaves the gain
   within the 1 % trim step.

Results
   Each pair is the model's ``integration_cap`` and
   ``integration_cal_cap`` on the extracted core, with the trim word and
   gain that the noise-free search leaves:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Integration cap
        - With ICAL
        - A less B
        - Trim word
        - Gain at no background
        - Worst over backgrounds
      * - tt, before
        - 2.0847 pF
        - 2.1767 pF
        - +92.0 fF
        - 11
        - +2.99 %
        - +6.35 %
      * - tt
        - 2.1240 pF
        - 2.1234 pF
        - -0.6 fF
        - 12
        - -0.07 %
        - +0.98 %
      * - slow_cold, before
        - 2.1864 pF
        - 2.2731 pF
        - +86.7 fF
        - 17
        - +2.24 %
        - +5.37 %
      * - slow_cold
        - 2.2295 pF
        - 2.2288 pF
        - -0.7 fF
        - 17
        - +0.17 %
        - -0.82 %
      * - fast_hot, before
        - 1.9842 pF
        - 2.0822 pF
        - +98.0 fF
        - 4
        - +3.16 %
        - +7.95 %
      * - fast_hot
        - 2.0200 pF
        - 2.0212 pF
        - +1.2 fF
        - 5
        - +0.12 %
        - +1.23 %

   The figures come from ``signoff sim signoff/tonslope.toml model
   --corner CORNER -j 2`` with a temporary ``model`` bench (command
   ``python3 -m model.tonslope_model``, cells tonslope_bias,
   tonslope_ramp and tonslope_core). Two changes to the block decks were
   needed for a meaningful gain, and neither is committed:

   * core_displacement steps the held node with ICAL while pd_int stays
     low. Since the calibration path ends on pd_mid, that current goes to
     vclamp, both reads cross at the same step, and ``node_follow`` is a
     ratio of two differences of a few microvolts (0.22 at tt, -0.09 at
     fast_hot). The runs above raise pd_int with cal_int and drop
     pd_clamp for that window, which gives 0.0028 at tt and 0.0035 at
     fast_hot.
   * At slow_cold the first read of core_displacement does not cross in
     its 100 steps, so ``node_follow`` reads 1700 in either form. The
     slow_cold rows are refitted from the same run's logs with
     ``node_follow`` set to 0.0035 (``python3 -m model.tonslope_model
     --workdir DIR --from-logs --temp 0``).

   ICAL's pin sits at 0.173 V, 0.254 V and 0.085 V at tt, slow_cold and
   fast_hot, and MCAL's gate at 0.314 V, 0.493 V and 0.110 V.

   With the same core_displacement change, ``signoff sim
   signoff/tonslope.toml channel --corner tt`` picks trim 12 and reads 13,
   127 and 243 for 50, 500 and 950 pA (errors of +0.17, -1.03 and -0.23
   LSB), with 0.869 uW of analog power. MCLB adds about 5 nA at tt and
   7 nA at fast_hot.

Attempts
   All on the extracted core, A less B from node_integration:

   1. cal_mid joined in every integration, plain common gate: +53 fF,
      +48 fF and +59 fF at tt, slow_cold and fast_hot.
   2. The same with the regulated common gate, spines west of the rows:
      -0.0, -0.7 and +2.2 fF.
   3. Spines beside the switches, cal between pd and cal_mid: -4.3,
      -4.6 and -2.4 fF.
   4. Spines beside the switches, cal between vclamp and pd: +6.2, +6.2
      and +7.9 fF.
   5. As built, cal one track from cal_mid: -0.6, -0.7 and +1.2 fF.

The regulated common gate was a feedback loop
   The first fix regulated the common gate: MCLA (0.15u/10u) sensed the
   pin and drove MCAL's gate. That made the ICAL path a feedback
   amplifier, which the architecture rules out and the specification's
   limits hold no stability row for. Its step response (the bias and the
   steering from their schematics, ICAL with its bench 1 pF, the node
   stepped 50 mV down and back with pd_int and cal_int high) rang at ss,
   0 °C and 1.08 V: the current crossed its final value 9 times, with a
   period of about 20 us, and came back within 1 % after 58 us.

   MCLA is now the diode that fixes MCAL's gate, so the path holds no
   loop. ``tests/cases/ical_pin.sp`` steps the node in the same way. The
   pin moves 204, 197 and 222 uV for the 50 mV step at tt, slow_cold and
   fast_hot, which the node would see as 4.1, 3.9 and 4.4 fF if the pin
   followed at once (2.4, 14.6 and 16.7 uV with the regulated gate).

   The pin's 1 pF now settles through MCAL's own transconductance at
   500 pA, with a time constant of C nUt / ICAL, about 70 us. In the
   node_integration block run the pin was still 0.3 mV from its final
   level 380 us after power-up, when the first calibrating integration
   began, and that drift read as 10.4 fF of extra capacitance in A at
   fast_hot. The block run's first reset now lasts 600 us. In the part,
   the 64 settle clocks and the discarded first conversion of 667 steps
   after rst_n come to 0.73 ms, ten time constants, before the search's
   first conversion A.

   Over the 100 us of an integration the pin lags its static level, so
   the node sees less than the static figure. On the extracted core
   (``signoff sim /tmp/model.toml model --corner CORNER -j 2``, the
   temporary model bench above):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Integration cap
        - With ICAL
        - A less B
        - Trim word
        - Gain at no background
        - Worst over backgrounds
      * - tt, regulated
        - 2.1200 pF
        - 2.1183 pF
        - -1.7 fF
        - 14
        - +0.46 %
        - -0.55 %
      * - tt
        - 2.1191 pF
        - 2.1193 pF
        - +0.2 fF
        - 14
        - +0.51 %
        - -0.51 %
      * - fast_hot, regulated
        - 2.0159 pF
        - 2.0160 pF
        - +0.1 fF
        - 6
        - +0.46 %
        - +0.46 %
      * - fast_hot
        - 2.0158 pF
        - 2.0172 pF
        - +1.4 fF
        - 6
        - +0.48 %
        - +1.58 %

   The worst over backgrounds at fast_hot is one trim step: at one of
   the 22 backgrounds the noise-free search, which decides on whole
   codes, ends at word 5. The search with repeats of release 3 decides
   on sums of about 30 pairs.
