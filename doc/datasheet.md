# tonslope datasheet

tonslope converts a photodiode current of 0 to 1 nA into an 8-bit code of 3.90625 pA per LSB. It is the ambient-light input of a low-power microcontroller on IHP SG13G2, built from sg13_lv devices. The photocurrent is integrated for 100 µs on a 2 pF node and read by a single-slope converter. The read uses on-the-ramp digital correlated double sampling. The node is read with its signal while an up/down counter counts up, then reset and read again while the counter counts down, so that the counter ends holding the signal alone. Comparator offset and delay, the ramp's start error and the reset's charge injection cancel. The channel draws 0.69 µW at typical averaged over a conversion, with the reference's 50 nA counted from vdd, and trims its own ramp against a 500 pA calibration current at every power-up.

```
 PD ──────────────► steering ──► node ──int──► comparator ──cmp──► sequencer ──► code[7:0], valid
 ICAL ─► common gate ──┘  ▲        ▲   ▲            ▲                │    ▲
                        vclamp    vrst  rst         ramp              │    └── CLK 1 MHz
                           │        │                ▲                │
 IREF ──────────────────► bias ─────┴── vstart, iramp ──► ramp ◄──────┘ trim[4:0], ramp_pre, ramp_run
                                                        (and pd_int, pd_clamp, cal_int, cal_dump, rst)
```

The IP has two parts. The analog channel (`spice/tonslope_channel.spice`) holds the bias, the ramp and the core, and the core (integrating node, steering and comparator) is drawn as one layout. The sequencer (`rtl/tonslope_sequencer.sv`) runs the conversions, holds the counter and searches the trim word. The controls pass from the sequencer to the switches through the kit's non-inverting buffers (`sg13g2_buf_1`), and every control is high active at its switch.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| analog supply vdd | 1.08 | 1.2 | 1.32 | V |
| logic supply vddd, equal to vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | °C |
| clock clk | | 1 | | MHz |
| reference current into iref | | 50 | | nA |
| calibration current out of ical, during the search | | 500 | | pA |
| photocurrent out of pd, steady through the search | 0 | | 399 | pA |
| photocurrent out of pd, converting | 0 | | 1000 | pA |
| photodiode capacitance on pd | | 1 | | pF |

Every figure on this page is taken with the benches' reference source: 50 nA from vdd into iref, with 1 GΩ and 1 pF from iref to ground. At the pin's level, 0.24 to 0.50 V over the corners, 0.5 to 1.0 % of the 50 nA flows in the shunt (0.38 nA at tt), so the bias takes slightly less than 50 nA. The ramp current follows the current that reaches the pin, so the untrimmed gain and the trim words move with it.

The verified corners are tt (typical process, 1.2 V, 27 °C), slow_cold (slow process, 1.08 V, 0 °C, slow resistors and capacitors) and fast_hot (fast process, 1.32 V, 70 °C, fast resistors and capacitors). The photodiode is modelled as a current source with 1 pF and a dark current of 2 pA at 70 °C, halving every 10 °C cooler.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | analog supply and ground |
| iref | in | 0.384 V at tt (0.24 to 0.50 V over the corners) | 50 nA reference current, drawn from vdd by its source |
| pd | in | vclamp, or the node down to 50 mV below vrst (0.28 to 0.41 V over the corners) | photodiode, whose current flows out of the pin |
| ical | in | 90 mV at tt (71 to 123 mV over the corners), held by a common-gate device | 500 pA calibration current, flowing out of the pin |
| clk | in | vddd | 1 MHz clock, also the ramp's step |
| rst_n | in | vddd | asynchronous reset, low active |
| convert | in | vddd | conversions follow one another while high |
| trim_load, trim_in[4:0] | in | vddd | load a trim word and skip the search |
| code[7:0], valid | out | vddd | result, with valid high for one clock |
| calibrated | out | vddd | high once the trim word is final |
| trim[4:0] | out | vddd | the ramp's trim word |

The sequencer's ports, their reset values and its start-up times are in `doc/sequencer.md`. The internal levels are set by the bias from IREF:

| Level | tt | slow_cold | fast_hot | What bounds it |
|---|---|---|---|---|
| vrst, the node's reset level | 0.369 V | 0.407 V | 0.328 V | 0.31 to 0.47 V, for the ramp mirror's headroom below and the comparator's above |
| vclamp, where the photodiode waits | 0.368 V | 0.406 V | 0.327 V | within 2 mV of vrst |
| vstart − vrst, the ramp's start | 8.5 mV | 7.7 mV | 10.0 mV | the reset read's crossing, placed on the comparator's delay of 19 to 26 steps |

## Conversion

One step is one clock, and a conversion takes 667 steps (667 µs). While convert is high the conversions follow one another and valid pulses once each 667 µs.

| Phase | Steps | What happens |
|---|---|---|
| reset | 24 | node reset to vrst, ramp precharged to vstart, counter cleared, photodiode at the clamp for the first step, then on the node |
| integrate | 100 | photocurrent discharges the node |
| hold | 2 | photodiode floating for a step, then at the clamp |
| settle | 2 | precharge ends, ramp floats |
| signal read | 384 | ramp falls one LSB a step, counter counts up until cmp falls |
| node reset | 24 | node reset and ramp precharged again |
| settle | 2 | |
| reset read | 128 | counter counts down until cmp falls |
| result | 1 | code is the count limited to 0 to 255, valid high |

In a calibrating conversion the calibration current is on the node through reset and integration, and it is dumped otherwise. The figure below is one conversion at 500 pA from the channel bench at tt (transistors, with the extracted core). The ramp and the node are drawn against vrst. At 500 pA the signal read crosses about 128 steps later than the reset read.

![One conversion at 500 pA](conversion.png)

The sequencer samples cmp by one flop, so each read counts the sample taken as its ramp starts, which cancels in the code. Both reads run their full length whatever the crossing.

## Power-up and calibration

After rst_n rises the sequencer waits 64 clocks for the bias to settle and discards one conversion. It then searches the trim word from its top bit down. Each step runs conversion A with the calibration current on the node and conversion B with it dumped. A far step, whose A − B lies more than 3 codes from 128, keeps the bit when that one pair reads A − B ≥ 128. A close step, within 3 codes of 128, runs 31 more pairs, so that the noise of one pair cannot decide it, and keeps the bit when the sum of the 32 differences is at least 4076: 32 × 128 less half a trim step (20 codes), so that the search ends on the nearer word. calibrated rises when the word is final, 7.4 ms after rst_n when no step is close, about 49 to 132 ms with one to three close steps, and 214 ms at most. A steady photocurrent below 400 pA cancels in A − B, so you need not darken the sensor. If you hold trim_load high as rst_n rises, trim_in is taken instead and calibrated rises after 0.73 ms.

Convert requests that arrive during the search are served once calibrated is high. The first conversion after each rise of convert is discarded, so the first code comes about 1.34 ms after the rise.

## Results

Every row of the specification, and the rows that the design review added, at each corner. The figures on this page come from the `signoff run` of `signoff/tonslope.toml` that `.ci/run` made on a clean clone with an empty HOME on 2026-12-21, at commit d8e5f11 ("Solve the channel's transient with KLU, ..."). Both of its configurations ended `SIGNOFF PASS`, its tests passed, and the whole of `.ci/run` took 13.4 minutes on 8 cores. The pin and level figures and the plots come from the same run. Transistor figures simulate the core from its extraction and the bias and the ramp from their schematics (signoff's report calls these runs schematic, because not every block is drawn). Model figures come from the model bench, fitted at the same corner from block runs of the same netlists.

| Row | Limit | Unit | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|---|---|
| conversion_typical | at most 1 |  | 0.075 |  |  | transistors |
| conversion | at most 1 |  | 0.075 | 0.2728 | 0.5655 | transistors |
| code_50pA | ±2.32 | LSB | 0.174 | 0.196 | −1.312 | transistors |
| code_500pA | ±5.2 | LSB | −0.026 | −1.004 | 0.488 | transistors |
| code_950pA | ±8.08 | LSB | −0.226 | −2.204 | 1.288 | transistors |
| dark_code | ±2 | LSB | −0.026 | −0.004 | −0.512 | transistors |
| reset_crossing | 1 to 127 | steps | 50 to 105 (20 samples) |  |  | transistors |
| analog_power | at most 1.2 | uW | 0.6921 |  |  | transistors |
| hold_leakage | at most 0.5 | pA | 0.1524 | 0.07398 | 0.3377 | transistors |
| gain_error_cal | ±2 | % | 0.8424 | −0.6805 | 0.8923 | model |
| inl | at most 1 | LSB | 0.0199 | 0.0122 | 0.0287 | model |
| model_agreement | ±2 | LSB | 0 | 1 | 0 | model against transistors |
| gain_error_untrimmed (stretch) | reported | % | −1.174 | 4.284 | −9.002 | model |
| comparator_noise (stretch) | at most 0.5 | LSB rms | 0.2315 | 0.2189 | 0.3151 | transistors |
| gain_error_cal_stretch (stretch) | ±1 | % | 0.8424 | −0.6805 | 0.8923 | model |
| sequencer_bench | at most 0 |  | 0 |  |  | RTL, Icarus |
| sequencer_reset | at most 0 |  | 0 |  |  | RTL, Icarus |
| flow_violations | at most 0 |  | 0 |  |  | OpenROAD flow |
| flow_setup_slack | at least 0 | ns | 696.4 |  |  | OpenROAD flow |
| flow_hold_slack | at least 0 | ns | 0.1963 |  |  | OpenROAD flow |
| flow_route_passes | at most 2 |  | 2 |  |  | OpenROAD flow |
| reset_gate_on | at least 0.9 |  | 1 | 1 | 1 | transistors |
| precharge_gate_on | at least 0.9 |  | 1 | 1 | 1 | transistors |
| pd_int_gate_on | at least 0.9 |  | 1 | 1 | 1 | transistors |
| reset_gate_off | −0.05 to 0.1 |  | 0 | 0 | 0 | transistors |
| run_gate_off | −0.05 to 0.1 |  | 0 | 0 | 0 | transistors |
| pd_clamp_gate_off | −0.05 to 0.1 |  | 0 | 0 | 0 | transistors |
| dark_repeat | ±0.5 | LSB | 0 | 0 | 0 | transistors |
| first_reset_settle, with no photocurrent | ±20 | uV | 0.04 | 0.14 | 0.06 | transistors |
| first_reset_settle_change | ±20 | uV | −0.01 | −0.06 | −0.01 | transistors |
| second_reset_settle | ±20 | uV | 0.02 | 0.08 | 0.03 | transistors |
| ramp_start_match | ±20 | uV | 0.69 | 2.98 | −1.84 | transistors |
| trim_word_range | 3 to 28 |  | 15 | 21 | 6 | model, in the channel bench |
| displacement_nonproportional | ±39 | uV | −15.32 | −12.96 | −26.44 | transistors |
| reset_crossing_extremes | 1 to 127 | steps |  | 53 to 117 (20 samples) | 48 to 95 (20 samples) | transistors |
| power_by_block (stretch), weighted over a conversion | reported | nW | 668.7 | 600.6 | 776.6 | transistors |

## Gain before and after trim

| Corner | Untrimmed gain | Noise-free word | Gain at that word | Words of 400 searches | Worst of 400 |
|---|---|---|---|---|---|
| tt | −1.17 % | 15 | −0.18 % | 14 to 15 | +0.84 % at 10 pA, word 14 |
| slow_cold | +4.28 % | 21 | −0.68 % | 20 to 21 | −0.68 % at 0 pA, word 21 |
| fast_hot | −9.00 % | 6 | +0.89 % | 6 to 7 | +0.89 % at 3 pA, word 6 |

The untrimmed gain is the full-scale gain at trim 16. It and the words move with the reference current that reaches iref, and are taken with the benches' source (Operating conditions). The trim word adds 1 % of ramp current a step, from −16 % at trim 0 to +15 % at trim 31, and a larger word reads fewer codes. The searches run with noise drawn for each conversion at 400 steady backgrounds from 0 to 399 pA, each with its own seed. `doc/search.rst` holds the whole search run once a corner on transistors, recorded at commit b19ca21, before the half-step close threshold and vstart's switched branch. Its cosimulation decides every step on one pair against 128. It ended at 14, 20 and 7, where the model's noise-free search of that commit ended at 14, 20 and 6: at fast_hot the last step's A − B read 128 or more on transistors and 127 in the model.

## Noise

Transient runs are silent, so noise is estimated. The kTC terms follow from the fitted capacitances and the temperature, and the comparator's from .noise of the extracted core 100 µV before its trip, referred to its input over its own bandwidth.

| Term, LSB rms | tt | slow_cold | fast_hot |
|---|---|---|---|
| kTC of the first reset | 0.235 | 0.228 | 0.248 |
| kTC of the pd_int opening | 0.235 | 0.228 | 0.248 |
| kTC of the second reset | 0.338 | 0.321 | 0.366 |
| comparator, each read | 0.240 | 0.237 | 0.314 |
| one conversion | 0.583 | 0.565 | 0.674 |
| A − B of a search pair | 0.824 | 0.799 | 0.953 |

The comparator_noise row (stretch, at most 0.5 LSB rms) reads 0.231, 0.219 and 0.315 LSB rms at tt, slow_cold and fast_hot from the same deck.

## Transfer curve and linearity

The model's transfer curve at each corner at its trim word, with the codes that the channel read on transistors, and below it each code less the ideal one with the tolerance of 2 LSB plus 2.5 %.

![Transfer curve](transfer_curve.png)

The integral nonlinearity, from the model's transfer curve against the line through its ends, without quantization.

![INL](inl.png)

## Power

The analog supply power over a whole conversion at 500 pA at tt is 0.692 µW against 1.2 µW (row analog_power, channel bench), with the reference's 50 nA drawn from vdd. vstart's branch is nine 50 nA units: eight run only while ramp_run is low, the 155 steps of a conversion outside its two reads, and one unit holds vstart through the reads. The supply therefore draws more in the resets and the integration than in the reads. By block, held in the reset (ramp_run low) and in a read, and the two weighted by their steps over a conversion (`benches/operating_point.sp`, row power_by_block). The weighted figure is of steady states, and leaves out the switching that the channel bench's row takes in.

| Block, nW | tt, reset | tt, read | tt, conversion | slow_cold, conversion | fast_hot, conversion |
|---|---|---|---|---|---|
| bias | 828 | 331 | 446 | 404 | 497 |
| ramp | 121 | 119 | 120 | 107 | 141 |
| comparator and steering | 43 | 43 | 43 | 36 | 72 |
| IREF, drawn from vdd by its source | 60 | 60 | 60 | 54 | 66 |
| total | 1051 | 553 | 669 | 601 | 777 |

The bias carries the vrst (100 nA), vstart (450 nA, of which 400 nA only while ramp_run is low) and vclamp (50 nA) branches and the mirrors and cascode gates. The ramp draws its 50 nA trim mirror and 1 nA into the capacitor or its dump. The comparator's figure is its whole current, first stage, second stage and current-starved inverter.

## Layout

The core (node, steering and comparator) is drawn by `layout/tonslope_core.tcl` in Magic on 158.3 × 128.7 µm (its bounding box; 20,369 µm² in signoff's tonslope_core.area_um2 from `signoff run signoff/core.toml` in the `.ci/run` named under Results). It is DRC clean and matches its schematic in LVS (`signoff run signoff/core.toml`), and every bench simulates its extraction. The 1 pF node capacitor is a cap_cmim, and the comparator's input pair and the ramp side are drawn as matched units. The bias and the ramp are not drawn yet.

![Core layout](tonslope_core.png)

The sequencer goes through the kit's OpenROAD flow by `flow/run.py` (`doc/flow.md`), routed with no violation and timed at the slow and fast corners with a 5 % derate.

## Not met

Every binding row of the specification is met at every corner. These items are not, and stand in `signoff/pending` or in the stretch rows:

| Item | Figure | Reason |
|---|---|---|
| gain_error_cal_stretch, ±1 % (stretch), with exactly 50 nA into iref | met at every corner with the benches' reference source, worst +0.89 % at fast_hot; no bench feeds exactly 50 nA | a trim step is 1.0 to 1.2 % of gain, so a word one step off reads more than 1 %. At tt with exactly 50 nA into iref every word reads lower gain and A − B at word 14 lies nearer the close step's threshold, so noise ends some searches one word low and the row is missed there. slow_cold and fast_hot have not been run with that source |
| trim range over mismatch | at 3 sigma of the ramp current's own mismatch (1.8 %) a part needs trim 15 to 27 at slow_cold and 2 to 12 at fast_hot (`python3 -m model.block_runs --from-logs --ramp-sigma-pct 1.8` on the model bench's logs of the run above) | a part at the fast end needs word 2, below the search's 3-step guard, and the bias's iramp copy adds about two words at each end, which no centring of the 5-bit trim holds. A part there still trims, but outside the guard band that the gain rows were shown for. Seven attempts are recorded in `doc/failures/ramp-gain-spread.rst` |
| three channels that take their median on a shared ramp | not built | the specification's later release. The single channel is the product that this page describes |
| injection of each edge within 0.1 LSB | first rst −86 to −122 µV, pd_int −49 to −119 µV, second rst −150 to −266 µV, cal_int +30 to +37 µV | only the rst and pd_int edges' combination reaches the code (0.09 to 0.14 LSB), dark_code holds at every corner, and the model carries the cal_int step in the gain after calibration (`doc/failures/reset-injection.rst`, `doc/failures/gain-error-fast-hot.rst`) |

The bias and the ramp are simulated from their schematics with estimated wire loads, and only the core is drawn. Noise figures are estimates from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient.

## Running the checks

| Command | What it runs |
|---|---|
| `make channel` | the channel at tt, with the model's trim word, printing its codes |
| `make test` | pytest for the model, the measurements, the sequencer and the flow script |
| `.ci/run` | everything above and `signoff run` on each configuration |
| `make search` | the whole power-up search on transistors at each corner, writing `doc/search.rst` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, writing `doc/crossings.rst` |
| `make plots` | the PNG files of this page, from the last `signoff run` |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.
