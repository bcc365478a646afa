Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases by hand and reported only faults they could show. Each finding
below was fixed in the plan before any circuit was drawn, and no limit was eased. A
second reading of the plan added cases S1 and S2. The review of release 1 added
cases V1 to V9, and its reading of the amended plan added A1 to A5. Case C1 was
found in release 2's own runs, and case C2 in release 3's.

The *Covered by* column names the run or test that shows the fix. Its figures come
from the ``signoff run`` of each configuration that ``.ci/run`` made on a clean clone
on 2026-12-21, at commit c47cfff ("Merge the calibration path's lower gate tunnelling, ..."), on the
extracted core, unless a row names its own run. Where it names a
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
     - An NMOS common-gate device holds the ICAL pin at one voltage and only its
       drain is steered (``tonslope_steering``). Its gate comes from a diode of its
       own size at ten times its current, so it stays saturated (case C1). The ICAL
       shunt is 1 TΩ.
     - The model's block runs integrate ICAL with and without cal_int at 0 and
       399 pA of background and print A − B beside the model's. ``make search``
       ran the sequencer's whole search on transistors at each corner and ended at
       14, 20 and 7 against the model's 14, 20 and 6. At fast_hot the last step's
       A − B read 128 or more on transistors and 127 in the model, and word 7 is
       among those the model's noisy searches end on (``doc/search.rst``).
   * - R2
     - vstart shared the vrst stack, so the ramp precharge pulled vrst 0.5 to 2.9 LSB
       low at the rst fall and the dark code missed ±2.
     - blocks dark_code and code_50pA
     - Separate 100 nA vrst and vstart branches, no decoupling capacitor on vrst,
       separate ramp_pre and ramp_run, 24-step resets, both precharges ending two
       steps before their read.
     - Rows first_reset_settle, second_reset_settle and ramp_start_match of the
       channel bench at every corner. Both resets settle (worst −17.3 µV at
       slow_cold) and the two reads start within 1.3 µV.
   * - R3
     - A 9-bit count cannot hold −128 to +384, so a dark conversion reads 255 and
       1 nA wraps to 0.
     - blocks dark_code or full scale
     - A 10-bit two's-complement count, limited to 0 to 255 only where the code is
       formed.
     - The sequencer bench (row sequencer_bench) plays each of the cases (64 up and
       65 down, 320 and 64, 384 with no crossing and 64, 0 and 128, and a search
       pair of 126 and −2) and compares the codes and the kept bit with the model's.
   * - R4
     - One noisy A − B pair decides each search step, and the worst of 400
       backgrounds exceeds 2 % gain.
     - blocks gain_error_cal in its worst case
     - A step within 3 codes of 128 is decided on the sum of 32 pairs (case A2).
     - gain_error_cal at every corner, the worst of 400 seeded searches in the model
       bench; the model's unit tests sweep the untrimmed gain across a middle trim
       step and across trim 0 to 3 with noise; the sequencer bench replays noisy
       searches through the model's search and compares the words.
   * - R5
     - Inverting kit cells on high-active controls open the reset switch in both
       resets and read 255 every time.
     - blocks every channel row
     - Every control is high active at its switch and reaches it through a kit
       non-inverting buffer (``sg13g2_buf_1``). Each switch cell makes its own
       complement.
     - Rows reset_gate_on, precharge_gate_on, pd_int_gate_on, reset_gate_off,
       run_gate_off and pd_clamp_gate_off at every corner. 500 pA reads 127 at tt.
   * - R6
     - With a short rst_n the bias has not settled at the first rst fall, and the
       first dark code reads 255.
     - blocks dark_code and the search
     - Stated reset values, 64 settle clocks after rst_n and one discarded conversion
       after power-up and after each rise of convert or trim_load.
     - The channel bench releases rst_n two clocks after the supply ramp. Row
       dark_repeat holds the first and last dark codes equal at every corner. The
       sequencer bench checks the 64 settle clocks, the discarded conversions, a
       one-clock convert pulse, convert dropped mid-read and trim_load, and the
       reset test (row sequencer_reset) finds no output unknown after reset.
   * - R7
     - Edges that reach the node in one read only (reset injection on 2 pF against
       1 pF, pd_int, cal_int) add 0.4 to 0.5 LSB against 0.2 budgeted.
     - margin of dark_code, code_50pA, gain_error_cal
     - Every such edge is budgeted at 0.1 LSB at most. Smallest switches are used,
       and a cap_cmim on the photodiode's middle node sizes the pd_int edge to
       offset the difference of the two rst edges.
     - dark_code at every corner. The model bench prints the node's step at each
       rst, pd_int and cal_int fall at every corner. Each rst edge alone still
       exceeds 0.1 LSB, which ``signoff/pending`` lists (edge_per_edge).
   * - R8
     - The model's own gain error was left out of the 950 pA budget.
     - margin of code_950pA
     - A budget line of 0.4 % for the model's gain.
     - model_agreement at every corner, and the channel bench prints the model's
       error at 950 pA against the transistors (``model_error_950pA_lsb``).
   * - R9
     - kTC frozen when pd_int opens was left out of the noise budget.
     - margin of gain_error_cal
     - Added to the budget and to the model's noise.
     - The model bench prints each noise term and the noise on A − B at every
       corner.
   * - R10
     - The channel bench's CPU figure left out the trim pick.
     - CI time
     - 18 minutes a corner.
     - The channel bench prints ``cpu_s`` at every corner (case V7).
   * - S1
     - The binding code rows could pass on the schematic core while layout coupling
       between the pd_int wire and int moves the 50 pA code by 3 LSB.
     - blocks code_50pA after layout
     - The core gets its own analog configuration once it is drawn, and the channel
       bench must then run on the freshly extracted core and fail if it is missing.
     - Case V9.
   * - S2
     - A convert pulse shorter than one conversion started only a discarded
       conversion, so no result arrived and the host waited forever.
     - blocks every single-shot reading
     - Each rise of convert is latched as a request until one non-discarded result
       is delivered, however short the pulse.
     - The sequencer bench runs a one-clock convert pulse and expects exactly one
       code.
   * - V1
     - Hold leakage at 70 °C was 1.55 pA at tt and 4.55 pA at fast_hot, mostly gate
       tunnelling of the comparator's int-side input and of the steering gates'
       PMOS halves with their gates at vdd.
     - blocks hold_leakage
     - The comparator's mirror diode moved to the int side, so the int-side input
       stays saturated on its tail (0.7u/3.5u pair, 14 nA). The photodiode and ICAL
       reach int through T switches, so one off NMOS with both sides near the node
       is the only steering device on int. The reset dummy was removed. Breakdown
       by device in ``doc/failures/hold-leakage.rst``.
     - hold_leakage at every corner on the extracted core, in ``tonslope.toml``
       (0.074 to 0.336 pA) and alone in ``core.toml``.
   * - V2
     - The reset crossing spread with sigma 23 steps, and at slow_cold with 1.32 V
       3 of 20 samples never crossed inside the 128-step reset read.
     - blocks reset_crossing and every code of those parts
     - Level sources and diodes drawn as separate, larger instances. The vstart
       branch's series drop is centred on the comparator's delay. The comparator
       recovers within the node reset through a clamp on stage1, a 14 nA tail and
       its own bias copy for stage2. Its ramp side is a stack of four units of the
       int side's size, which cuts the comparator's offset sigma by 15 % while
       the int-side device stays as it was.
     - reset_crossing (20 samples at tt, locked) and reset_crossing_extremes (20
       samples at slow_cold and fast_hot), whose counted crossings fell inside 50
       to 95, 54 to 108 and 44 to 82. Over the same samples before the calibration
       path's change, S - 3 sigma was 10.1 or more and S + d + 3 sigma at most
       112.4 (``reset-crossing-mismatch.rst``).
   * - V3
     - The held node followed the ramp through the comparator, 2 to 4.6 uV a step,
       a gain of -1.3 % to +0.4 % that moved with the corner.
     - margin of every code row
     - The int-side input no longer goes into triode in the hold, so its gate
       current and its coupling fell by about ten times. The model carries what is
       left from a block run of the core with the ramp running.
     - displacement_nonproportional at every corner (−15.6 to −26.6 µV).
   * - V4
     - Untrimmed, slow_cold read 10 % high and fast_hot 13 % low, and the corners
       alone filled the trim range between words 3 and 28.
     - blocks the code rows at the corners and gain_error_cal
     - The ramp's 50:1 mirror rebuilt from identical stacks, trim switches shrunk,
       the untrimmed ramp centred between the corners on the drawn core, the bias's
       iramp copy enlarged for matching.
     - trim_word_range at every corner (words 14, 20 and 6). The spread over
       mismatch is listed in ``signoff/pending``.
   * - V5
     - The node's dummy had its gate at vss and cancelled no reset charge.
     - margin of dark_code and code_50pA
     - The dummy was removed. A 6u x 6u cap_cmim on the photodiode's middle node
       sizes the pd_int edge so that it offsets the difference of the two rst edges.
     - dark_code at every corner; edge figures in ``doc/failures/reset-injection.rst``.
   * - V6
     - The node was 22 uV below vrst at the first rst fall at slow_cold.
     - margin of dark_code
     - The cause was the photocurrent across the reset switch, a gain term that the
       trim removes and the model carries.
     - first_reset_settle at every corner (worst −17.3 µV at slow_cold).
   * - V7
     - The channel bench took 1074 s of CPU at tt before the trim pick and the
       extracted core were added.
     - CI time
     - Four parallel one-thread conversion runs, each with its own discarded
       conversion, after the block runs.
     - The bench prints ``cpu_s`` (block runs plus its longest run, 315 to 325 s)
       and ``cpu_total_s`` (793 to 802 s).
   * - V8
     - The channel bench wrote the same sources as the plain decks' fixture.
     - a source changed in one place only
     - Every bench includes ``benches/bench_sources.sp``, the channel's benches and
       block runs through ``benches/channel_fixture.sp``. The core's own leakage
       deck runs the channel's leakage deck with the bias and ramp schematics.
     - Every bench and block run.
   * - V9
     - The benches could pass on the schematic core after it was drawn.
     - blocks the code rows after layout
     - The core is one leaf with its layout key, simulated from its fresh
       extraction by every bench.
     - Every bench in ``tonslope.toml``; ``core.toml`` holds DRC, LVS and
       hold_leakage on the core alone.
   * - A1
     - Steering and dummy leakage were counted with no voltage across the off
       channel and outside the real hold state.
     - blocks hold_leakage
     - As V1; hold_leakage holds the node at vrst and at vrst - 50 mV.
     - hold_leakage at every corner.
   * - A2
     - Noise on A - B is about 1.2 LSB rms at fast_hot, so five pairs on a close
       search step are not enough.
     - blocks gain_error_cal
     - Close steps are decided on 32 pairs, in the RTL and in the model alike.
     - gain_error_cal at every corner from the model bench, with the noise on A − B
       from comparator_noise's deck and the kTC terms at that corner.
   * - A3
     - The channel bench's CPU with block runs and the extracted core exceeded its
       budget.
     - CI time
     - As V7.
     - ``cpu_s`` at every corner.
   * - A4
     - fast_hot needed trim 3, on the guard, with nothing left for mismatch.
     - blocks gain_error_cal at fast_hot
     - As V4.
     - trim_word_range at every corner.
   * - A5
     - A part whose static crossing falls before the reset read starts counts 0 in
       that read and reads high by up to the comparator's delay.
     - blocks the code rows of such parts
     - The window binds the static crossing, with the delay measured at each corner.
     - reset_crossing and reset_crossing_extremes.
   * - C1
     - Conversion A integrated on up to 98 fF more than B, because the calibration
       path's wiring and the 1 pF ICAL pin seen through its common gate joined the
       node in A only, so the search ended 3 % high.
     - blocks gain_error_cal and the code rows of a self-trimmed part
     - The calibration path joins the node in every integration, and the common
       gate's fixed level leaves it 150 mV or more in saturation, so the pin
       follows the node by 1/225 or less. An interim regulated gate, a feedback
       loop, was taken out again.
     - The model's block runs print both capacitances (A less B −2.0, −2.2 and
       −1.3 fF at tt, slow_cold and fast_hot on the extracted core) and the ICAL
       that reaches the node (499.9, 500.6 and 499.5 pA). ``tests/cases/ical_pin.sp``
       steps the node and prints the pin's move.
   * - C2
     - cmp went straight into the counter's logic. The comparator flips at any
       time within a step, so a flip near a clock edge could reach some count
       bits and the stop flag and miss others.
     - blocks any code in a part that meets it
     - cmp is sampled by one flop before the counter and its stop flag, and a
       whole clock period resolves a metastable sample. Each read counts one more
       sample, which cancels in the code. The flow's constraints time cmp as an
       asynchronous input into that flop.
     - The sequencer bench, whose player leads each read by one edge, the smoke
       decks, and the channel bench at tt (codes 0, 13, 129, 245 and 0, as before
       the change).
