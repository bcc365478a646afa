Gain after calibration at fast_hot
==================================

Symptom
   The first run of the whole model at fast_hot (``signoff sim
   signoff/tonslope.toml model --corner fast_hot``) gave
   gain_error_cal_pct = +2.0528 % against the specification's 2 %. Its
   noise-free search picked trim 6, where the full-scale gain was
   +0.946 %. Over the 400 backgrounds, each with its own seeded noise,
   394 searches ended at trim 6 and 6 at trim 5, whose gain was
   +2.053 %. tt gave +0.890 % and slow_cold +1.274 % in the same form of
   the model.

Cause
   Three parts add up.

   ICAL reaches the node 0.63 % short at fast_hot. node_integration fits
   496.85 pA from the node's extra fall with cal_int on, and an operating
   point of the core at fast_hot with the node held 25 mV below vrst
   gives the same (496.90 pA onto the node, while the ICAL pin passes
   500.13 pA). The missing 3.2 pA is leakage into the calibration path's
   own nets at 70 °C, which the common gate draws in place of charge from
   the node. It is 0.02 % at slow_cold (499.89 pA) and 0.2 % at tt
   (498.98 pA). Conversion A then reads low, the search settles on a
   ramp that is too slow for the photodiode, and the words it picks read
   0.63 % high against 3.90625 pA per LSB.

   The step falls badly. At trim 6 the exact A − B is 128.3 to 128.4,
   just above the 128 threshold, so trim 6 already reads 0.84 to 0.95 %
   high and trim 5, one step lower, 1.1 % more. Noise on A − B is
   0.95 LSB rms a pair at fast_hot (kTC 0.25, 0.25 and 0.37 LSB and the
   comparator's 0.31 LSB a read), plus each read's quantization. Over 32
   pairs the mean's spread is about 0.2 LSB, which rejects trim 6 in a
   few percent of searches.

   The model read 0.11 % high. Its ramp came from a run whose node stays
   far below the ramp, while in a read the ramp falls 0.1 % faster over
   its last few tens of millivolts before the node. Against the channel
   at tt and trim 15, the model's exact codes were 127.795 and 242.830 at
   500 and 950 pA, where the transistors' crossings give 127.608 and
   242.467 (``benches/channel.py`` tables, cmp's falls less ramp_run's
   rises).

Attempts
   The lines below are the same fitted model, from the fast_hot run's
   logs (``python3 -m model.tonslope_model --from-logs --workdir
   build/signoff/model_fast_hot/spec/model/fast_hot/model --temp 70``),
   with one term changed in a scratch run. None of them changes the
   product or the search's rule.

   .. list-table::
      :header-rows: 1

      * - Change, before the ramp's read slope
        - Worst of 400 (%)
        - Draws beyond 2 %
      * - none, 32 pairs on a close step
        - +2.053
        - 6
      * - 48 pairs
        - +2.053
        - 1
      * - 64 pairs
        - +2.053
        - 1
      * - 96 pairs
        - +0.946
        - 0
      * - ICAL at 500 pA onto the node
        - +0.946
        - 0
      * - ICAL at 498 pA onto the node
        - +0.946
        - 0
      * - ICAL at 497.5 pA onto the node
        - +2.053
        - 1
      * - no comparator noise
        - +2.053
        - 3
      * - no cal_int edge (19.1 µV, which makes A read higher)
        - +2.053
        - 22

Fix
   The model now scales the ramp's measured travel to the slope of a
   real read up to its crossing, from core_displacement (a factor of
   1.0012 at tt and 1.0011 at fast_hot). Its exact codes at tt and
   trim 15 became 127.642 and 242.539, within 0.04 and 0.08 LSB of the
   transistors'.

   At fast_hot the bench then gave +1.9434 %, inside 2 %. Trim 6 reads
   +0.838 % and trim 5 +1.943 %, and 37 of the 400 searches end at
   trim 5, so the row holds only while trim 5 itself stays within 2 %,
   with 0.057 % to spare. The same holds with 48 to 128 pairs, since the
   exact A − B at trim 6 falls to 128.19 at 399 pA of background. With
   ICAL delivered in full, every search ends at trim 6 (+0.838 %).

   The margin belongs to the calibration path, which is part of the
   drawn core and not changed here. Its leakage at 70 °C must come down
   for the row to keep a margin at fast_hot. The model prints the
   delivered ICAL as ``cal_current`` and A − B from node_integration
   beside its own at 0 and 399 pA (128.41 and 128.31 against the model's
   128.30 and 128.19 at trim 6), so a change to the path shows at once.

Calibration path leakage
------------------------

Symptom
   At fast_hot 3.2 pA of the 500.1 pA that the ICAL pin passes did not
   come from the node in conversion A (``cal_current`` 496.85 pA in the
   model bench), against 1.1 pA at tt and 0.2 pA at slow_cold.

Cause
   Gate tunnelling of the switches that conversion A alone turns on, and
   the PMOS half of the dump switch. An on NMOS with its gate at vdd and
   its channel at the node's level passes its gate current into the node's
   side, and ICAL then draws that current in place of charge from the
   node. The same device in conversion B is off, so the difference lands
   in A − B. The kit's model gives, for a minimum NMOS with its channel at
   0.3 V:

   .. list-table::
      :header-rows: 1

      * - Gate
        - 1.0 V
        - 1.1 V
        - 1.2 V
        - 1.32 V
      * - ff, 70 °C, pA
        - 0.23
        - 0.43
        - 0.82
        - 1.70
      * - tt, 27 °C, pA
        - 0.04
        - 0.08
        - 0.15
        - 0.35
      * - ss, 0 °C, pA
        - 0.01
        - 0.02
        - 0.03
        - 0.08

   The path was found with operating points of the extracted core at
   fast_hot (``ngspice -b`` on a deck of the netlist that ``signoff run
   signoff/core.toml`` extracts), the node held 25 mV below vrst by a source, ICAL at 500 pA
   with its 1 TΩ shunt, the bias from its schematic, and a zero-volt
   source on every terminal of every device. The controls were those of
   an integration, with ICAL on the node (A) or dumped (B). ICAL reaching
   the node is the node source's current in A less that in B: 496.90 pA,
   496.42 pA with the node 50 mV down, against 496.85 pA from the model
   bench. Each device's share of A − B, in pA, a positive share taking the
   node's place:

   .. list-table::
      :header-rows: 1

      * - Device
        - State in A
        - Share
      * - MCLIS, cal_mid to pd_mid on cal_int
        - on, gate at vdd
        - +1.42
      * - MCLIN, NMOS half of cal's transmission gate
        - on, gate at vdd
        - +1.39
      * - MCLDP, PMOS half of the dump
        - off, gate and n-well at vdd
        - +0.44
      * - MCAL, gate current
        - saturated
        - +0.15
      * - MCLIP, PMOS half of cal's transmission gate
        - on, n-well at vdd
        - −0.15
      * - all
        -
        - +3.25

   MCLIT and MPDIS pass as much from their gates but are on in both
   conversions, so their share cancels. The off dump switch's channel
   passes nothing measurable, although the node sits 25 mV below vclamp.

Attempts
   Operating points as above, ICAL reaching the node in pA with the node
   25 mV and 50 mV below vrst. Each change was made to the extracted
   netlist.

   .. list-table::
      :header-rows: 1

      * - Change
        - fast_hot
        - tt
        - slow_cold
      * - none
        - 496.90, 496.42
        - 499.40, 499.36
        - 499.72, 499.71
      * - 1. MCLIS removed
        - 498.32, 498.07
        -
        -
      * - 2. MCLIS and MCLIN removed, the PMOS half alone
        - 499.70, 499.65
        - 493.76, 259.42
        - 56.20, 21.05
      * - 3. as 2 with MCLDP removed and MCLIP's n-well at vclamp, 0.3 µm wide
        - 500.79, 500.75
        - 499.71, 499.70
        - 499.75, 499.75
      * - 4. MCLIS and MCLDP removed
        - 498.76, 498.53
        - 499.53, 499.51
        - 499.73, 499.73
      * - 5. as 4 with MCLIP's n-well at vclamp
        - 498.95, 498.72
        - 499.54, 499.51
        - 499.73, 499.73
      * - 6. as 4 with a minimum NMOS on cal_mid, gate on cal_int_b
        - 500.18, 500.17
        - 499.63, 499.63
        - 499.73, 499.73

   With its n-well at vdd the PMOS half cannot carry ICAL alone, because
   its source sits only 0.32 to 0.36 V above its gate (attempt 2). With
   its n-well at vclamp (attempt 3) it does, but at slow_cold it drops
   22 mV with the node 50 mV down and carries only 285 pA with the node
   100 mV down, and it needs an n-well of its own. The dummy of attempt 6
   tunnels in B as MCLIN does in A, so A − B is right, but it adds 1.4 pA
   to the node in every plain conversion at fast_hot. On the extracted
   netlist the model bench then gave cal_current 499.73 pA and
   gain_error_cal +0.81 %, and integration_offset moved from −78 µV to
   −137 µV, 0.3 LSB on every dark code at fast_hot.

Fix
   Attempt 4 is built. MCLIS stood beside MCLIT between cal_mid and
   pd_mid, and MCLIT already joins them whenever pd_int is high, which
   covers every step of a calibrating integration but the first step of
   its reset, when rst holds the node. cal and cal_mid then float for that
   step. A copy of node_integration with cal_int raised one step before
   pd_int, as the sequencer does, gave the same cal_drop_v (24.664 mV)
   and start level to 0.1 µV at fast_hot. The dump is an NMOS alone, since
   cal sits at vclamp, at most 0.47 V, where the NMOS conducts at every
   corner. The inverter that made cal_dump_b goes with it. No port
   changes. MCLIN's own 1.4 pA at fast_hot remains, because conversion A
   needs one switch of its own onto the node and only an NMOS carries
   ICAL at every corner.

   In the core layout the inverters stand in the order MI1, MI3, MI2, so
   that MCLIP's cal and cal_mid stubs do not run beside MI3's cal_int_b
   drain, and a vss track in the NMOS row's lower channel takes the place
   of cal_dump_b's, between cal_int_b and vrst. Without that track
   cal_int_b coupled 2.52 fF into vrst, which has no decoupling, and its
   rise at the end of A moved vrst by 6.3 mV for about 2 µs. int follows
   vrst through 3.0 fF.

Edges
   node_integration takes the cal_int step 0.5 µs after the fall, while
   the node in A still moves against B. The node's A − B at fast_hot, in
   µV from 0.1 µs before the fall (a copy of the block run with the node
   sampled more often, extracted core):

   .. list-table::
      :header-rows: 1

      * - Core
        - 20 ns
        - 0.5 µs
        - 1 µs
        - 3 µs
        - 15 µs
      * - as before
        - −83.6
        - −45.0
        - −26.3
        - −8.4
        - +8.1
      * - attempt 4, before the vss track
        - +38.9
        - −3.6
        - −9.3
        - +0.3
        - +15.9
      * - as built
        - +18.2
        - −12.8
        - −13.3
        - +0.1
        - +15.8

   ICAL's own fall over the 0.1 µs before the edge is −24.7 µV of these.
   In A the photodiode's 1 pF sits 25 mV below vclamp when pd_clamp rises
   beside the fall, which dips vclamp by 21 mV, and vclamp takes about
   15 µs to recover. pd_mid, joined to int through 1.57 fF of wiring, is
   shunted to vclamp at the same fall and rises by the node's fall.
   Before the change cal_dump_b, which falls with cal_int in the block
   run, kicked vrst by −7.0 mV through 2.79 fF. The step that the block
   run reports therefore rests on where these transients stand at
   0.5 µs. Left alone for 15 µs, the step is about +33 µV before the
   change and +41 µV after it, ICAL's share taken out. pd_mid's 25 mV rise
   on 1.57 fF accounts for about 37 µV of it. That part goes with the
   node's fall, so every conversion carries it in proportion to its
   signal, and the search's pair takes it in with the gain. Raising
   cal_dump one step after the fall, as the sequencer does, moved the
   0.5 µs figure by −3.7 µV.

Result
   ``signoff sim signoff/tonslope.toml model --corner CORNER`` on the
   extracted core, before and after:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow_cold
        - fast_hot
      * - cal_current before, pA
        - 498.98
        - 499.89
        - 496.85
      * - cal_current after, pA
        - 499.38
        - 500.11
        - 498.90
      * - gain_error_cal_pct before
        - +0.769
        - +1.183
        - +1.943
      * - gain_error_cal_pct after
        - +0.927
        - +0.341
        - +1.002
      * - words of the 400 searches after
        - 14 to 15
        - 20
        - 6 to 7
      * - cal_int_edge_uv before
        - −6.0
        - +0.9
        - −19.1
      * - cal_int_edge_uv after
        - +12.0
        - +11.7
        - +13.2
      * - integration_cal_cap less integration_cap after, fF
        - −2.0
        - −2.2
        - −1.2

   At fast_hot every search now ends at trim 6 or 7, and trim 5 is never
   reached. ICAL still reaches the node 0.24 % short of the pin's
   500.1 pA there, against 0.2 %, which is MCLIN's tunnelling.
   ``signoff run signoff/core.toml`` ends SIGNOFF PASS, with hold_leakage
   0.152, 0.073 and 0.336 pA at tt, slow_cold and fast_hot at 70 °C.
   ``tests/cases/ical_pin.sp`` gives the pin's move as 204.2, 196.9 and
   221.9 µV for the 50 mV step, as before.

   ``signoff sim signoff/tonslope.toml channel --corner fast_hot`` picked
   trim 7 and read 0, 12, 127, 242 and 0 at 0, 50, 500, 950 and 0 pA
   (code errors −0.51, −1.31, −1.51 and −1.71 LSB, conversion 0.566).
   Before the change it picked trim 6 and read 128 and 244 at 500 and
   950 pA. The noise-free search now ends at trim 7, whose exact A − B
   of 127.65 the two reads' counts give as 128, and the channel's gain
   there is −0.08 %.

Block run's hold timing
   node_integration closed the clamp and the dump on the same edge as
   pd_int and cal_int opened, while the sequencer closes them one step
   later. The deck now follows the sequencer, and its integration ends
   are sampled 0.1 us before that step. The cal_int step that the model
   takes from it then read +33.9 µV at tt and +37.1 µV at fast_hot
   (0.17 and 0.19 LSB), against +12.0 and +13.2 µV with the old timing,
   so it no longer holds 0.1 LSB and stands with the rst edges under
   edge_per_edge in ``signoff/pending``. It makes conversion A read
   higher and the model carries it: gain_error_cal_pct was +0.842 % at
   tt and +0.905 % at fast_hot (``signoff sim signoff/tonslope.toml
   model --corner CORNER --out build/signoff/model_CORNER``), so the
   stretch row's 1 % held at fast_hot in that run.
