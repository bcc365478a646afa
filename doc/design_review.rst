Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases by hand and reported only faults they could show. Each finding
below was fixed in the plan before any circuit was drawn, and no limit was eased. A
second reading of the plan added cases S1 and S2.

The *Covered by* column names the run or test that shows the fix. Where it names a
later release, that part is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bench's 1 pF on ICAL sits on the node while calibrating, so conversion A
       integrates on 3 pF and the search ends at trim 0 with +19 % gain.
     - blocks gain_error_cal and every code row of a self-trimmed part
     - An NMOS common-gate device on vbnc holds the ICAL pin at one voltage and only
       its drain is steered (``tonslope_steering``). The ICAL shunt is 1 TΩ.
     - Built in release 1. The model's block run with cal_int on and the search on
       transistors come with release 3.
   * - R2
     - vstart shared the vrst stack, so the ramp precharge pulled vrst 0.5 to 2.9 LSB
       low at the rst fall and the dark code missed ±2.
     - blocks dark_code and code_50pA
     - Separate 100 nA vrst and vstart branches, no decoupling capacitor on vrst,
       separate ramp_pre and ramp_run, 24-step resets, both precharges ending two
       steps before their read.
     - Rows first_reset_settle, second_reset_settle and ramp_start_match of the
       channel bench at every corner. The first reset misses by 2 µV at
       slow_cold and is listed in ``signoff/pending``.
   * - R3
     - A 9-bit count cannot hold −128 to +384, so a dark conversion reads 255 and
       1 nA wraps to 0.
     - blocks dark_code or full scale
     - A 10-bit two's-complement count, limited to 0 to 255 only where the code is
       formed.
     - The sequencer's Icarus testbench and smoke deck (limited codes). The search
       pair case comes with the sequencer bench in release 3.
   * - R4
     - One noisy A − B pair decides each search step, and the worst of 400
       backgrounds exceeds 2 % gain.
     - blocks gain_error_cal in its worst case
     - Steps within 3 codes of 128 are repeated up to five times and decided on the
       sum.
     - Release 3 (search, model unit test).
   * - R5
     - Inverting kit cells on high-active controls open the reset switch in both
       resets and read 255 every time.
     - blocks every channel row
     - Every control is high active at its switch and reaches it through a kit
       non-inverting buffer (``sg13g2_buf_1``). Each switch cell makes its own
       complement.
     - Rows reset_gate_on, precharge_gate_on, pd_int_gate_on, reset_gate_off,
       run_gate_off and pd_clamp_gate_off at every corner. 500 pA reads 129 at tt.
   * - R6
     - With a short rst_n the bias has not settled at the first rst fall, and the
       first dark code reads 255.
     - blocks dark_code and the search
     - Stated reset values, 64 settle clocks after rst_n and one discarded conversion
       after power-up and after each rise of convert or trim_load.
     - The channel bench releases rst_n two clocks after the supply ramp. Row
       dark_repeat holds the first and last dark codes equal at every corner.
   * - R7
     - Edges that reach the node in one read only (reset injection on 2 pF against
       1 pF, pd_int, cal_int) add 0.4 to 0.5 LSB against 0.2 budgeted.
     - margin of dark_code, code_50pA, gain_error_cal
     - Every such edge is budgeted at 0.1 LSB at most. Smallest switches are used,
       and the steering's PMOS halves cancel part of the NMOS charge.
     - dark_code at tt in release 1. Node steps at every edge per corner come with
       the model's block runs.
   * - R8
     - The model's own gain error was left out of the 950 pA budget.
     - margin of code_950pA
     - A budget line of 0.4 % for the model's gain.
     - model_agreement, release 3.
   * - R9
     - kTC frozen when pd_int opens was left out of the noise budget.
     - margin of gain_error_cal
     - Added to the budget and to the model's noise.
     - Release 3 (the model prints each noise term).
   * - R10
     - The channel bench's CPU figure left out the trim pick.
     - CI time
     - 18 minutes a corner.
     - The channel bench prints its CPU time (``cpu_s``), 1074 s at tt in the last CI run
       and 870 s run alone, against 1080 s.
   * - S1
     - The binding code rows could pass on the schematic core while layout coupling
       between the pd_int wire and int moves the 50 pA code by 3 LSB.
     - blocks code_50pA after layout
     - The core gets its own analog configuration once it is drawn, and the channel
       bench must then run on the freshly extracted core and fail if it is missing.
     - Release 2 (core layout). Listed in ``signoff/pending``.
   * - S2
     - A convert pulse shorter than one conversion started only a discarded
       conversion, so no result arrived and the host waited forever.
     - blocks every single-shot reading
     - Each rise of convert is latched as a request until one non-discarded result
       is delivered, however short the pulse.
     - The sequencer's Icarus testbench runs a one-clock convert pulse.
