# tonslope model

The model counts each read as the transistors do. A read's count is the number of samples of cmp high that the sequencer counts, from the one taken at the edge that starts the ramp, and cmp falls a fixed delay after the ramp reaches the held node. The code is the signal read's count less the reset read's. Every term is fitted at the corner from block runs of the same netlists and bench sources as the channel (`benches/blocks`), so the model carries the corner's process, supply, temperature and passives, and the drawn core's extraction. It is written in `model/tonslope_model.py`, one function a term, and fitted in `model/block_runs.py`.

## Equations

A read starts with the ramp a distance D above the node, in volts.

| Read | Distance D |
|---|---|
| signal | V_st + ΔV_st + Δ1 + V_s + 3 δ(V_s) + n_s |
| reset | V_st + Δ2 + n_r |

V_st is the ramp's start above vrst at the reset read, and ΔV_st the signal read's start less the reset read's. Δ1 and Δ2 are the node's levels below vrst after the first and the second rst fall, each with its charge injection and settling residue. V_s is the node's fall over the integration:

V_s = (I + I_dark)(R + T / C) + V_off

with T = 100 µs, C the integration capacitance (photodiode included) and R the start level's fall per ampere through the reset switch. A calibrating conversion (A) adds ICAL on C_cal, and the cal_int fall's own step, to V_s. V_off holds the pd_int fall. δ(V) is the node's fall per clock by its hold leakage at level V below vrst, and the signal read's node has held 3 more clocks than the integration run sees.

The ramp's fall at edge k of a read is the measured fall per ampere τ(k) times the word's current:

T_w(k) = g τ(k) (I_0 + Σ b_i I_i)

τ(k) comes from a run whose node stays far below the ramp. Within a few tens of millivolts of the node the ramp falls about 0.1 % faster, because the comparator's pair starts to steer its tail, so g scales the travel to the slope of a real read up to its crossing.

Against the node, the ramp travels E(k) = (1 − f) T_w(k) − k δ(V), where f is the part of the ramp's fall that the held node follows through the comparator. The ramp reaches the node at x, where E(x) = D, taken straight between edges. With the comparator's delay d in clock steps, the count is

N = ⌈x + d⌉

limited to the read's 384 or 128 edges, and 0 when the node is above the ramp at the read's start. The code is N_s − N_r, limited to 0 to 255. The code without quantization is x_s − x_r.

The noise of a conversion is a Gaussian draw in volts on each read's distance:

| Term | rms | Read |
|---|---|---|
| first reset, on the integration capacitance | √(kT / C) | signal |
| pd_int opening, on the integration capacitance | √(kT / C) | signal |
| second reset, on the held node | √(kT / C_hold) | reset |
| comparator, input-referred, from .noise | σ_c | signal |
| comparator, input-referred, from .noise | σ_c | reset |

The power-up search is the sequencer's, in `search_trim`. From trim bit 4 down, each step sets the trial bit and runs a pair, A with ICAL on the node and B with it dumped. A step whose A − B lies within 3 codes of 128 runs 31 more pairs and keeps the bit when the 32 differences sum to at least 4076, 128 × 32 less half a trim step (20 codes). Any other step keeps the bit when its one pair reads A − B ≥ 128.

## Terms and the runs that fit them

| Term | Parameter | Block run |
|---|---|---|
| ramp current at trim 0 and of each bit | `ramp_fixed_current`, `ramp_bit_currents` | `ramp_current.sp`, operating points with the ramp held 25 mV below vrst |
| ramp capacitance | `ramp_cap` | `ramp_current.sp`, 1 kHz ac |
| ramp's fall at every edge of a 384-step read | `ramp_travel_per_amp` | `ramp_travel.sp`, one conversion at the first pick's word, with 2.2 nA holding the node below the ramp's whole travel |
| ramp's faster fall as it nears the node | `ramp_approach_factor` | `core_displacement.sp`, the signal read's slope from edge 5 to its crossing against the travel run's over the same edges |
| integration capacitance, without and with ICAL | `integration_cap`, `integration_cal_cap` | `node_integration.sp`, 500 pA more photocurrent |
| ICAL reaching the node | `cal_current` | `node_integration.sp`, ICAL on less dark, less the cal_int fall's step |
| start fall through the reset switch | `reset_resistance` | `node_integration.sp`, start levels with and without 500 pA |
| pd_int fall and dark integration | `integration_offset` | `node_integration.sp`, dark conversion |
| cal_int fall's own step | `cal_edge` | `node_integration.sp`, node around the pd_int fall with and without cal_int falling beside it |
| held node capacitance | `hold_cap` | `node_capacitance.sp`, 1 kHz ac in the hold |
| hold leakage at vrst and 50 mV below | `leak_at_vrst`, `leak_below_vrst` | `node_leakage.sp`, operating points in the hold, with the reset switch's share through an ammeter on the core's vrst |
| ramp start above vrst, and the two reads' start difference | `start_offset`, `start_difference` | `core_displacement.sp`, two conversions on the sequencer's steps at the first pick's word |
| node after the first and the second rst fall | `first_reset_step`, `second_reset_step` | `core_displacement.sp` |
| node's follow of the ramp | `node_follow` | `core_displacement.sp`, node's fall over each read against the ramp's, less the leakage's share |
| comparator delay | `comparator_delay` | `core_displacement.sp`, reset read's crossing less the model's static crossing |
| comparator noise per read | `comparator_noise` | `comparator_noise.sp`, the comparator_noise bench's deck, .noise 100 µV before the trip |

The runs print each rst, pd_int and cal_int step at the corner (design review R7), the node less vrst before each rst fall and the ramp less vstart at each read start (R2), and A − B from node_integration beside the model's at 0 and 399 pA of background (R1). The edges are taken 0.1 µs before and 0.5 µs after each fall, with the photocurrent that the node integrates meanwhile taken out.

## What the bench prints

`signoff sim signoff/tonslope.toml model --corner CORNER` runs the block runs as parallel one-thread ngspice runs, fits the model and prints:

| Figure | Meaning |
|---|---|
| `trim_word` | noise-free search's word, with no background |
| `gain_error_raw_pct` | full-scale gain at trim 16 (row gain_error_untrimmed) |
| `gain_error_cal_pct` | worst signed full-scale gain over 400 searches with noise, at backgrounds of 0 to 399 pA, each seeded by its background in pA (rows gain_error_cal and gain_error_cal_stretch) |
| `worst_background_pa`, `worst_background_word` | the background and word of that worst search |
| `inl_lsb` | largest distance of the transfer curve, 0 to 1 nA in 10 pA steps without quantization, from the line through its ends, at the noise-free word (row inl) |
| `code_error_950pA_lsb` | model's code at 950 pA less the ideal code (R8) |
| `noise_*_lsb` | each noise term, one conversion and A − B, in LSB rms at the noise-free word |
| `*_edge_uv`, `*_residue_uv` | edges and settling residues |
| `cal_difference_block_*`, `cal_difference_model_*` | A − B from node_integration and from the model |
| `cpu_s` | CPU of the bench, block runs included |

The full-scale gain is the code without quantization at 1 nA less that at 0, over 256, less one. The channel bench runs the same block runs without the noise deck and takes its trim word from the noise-free search. It prints the model's code at 500 and 950 pA less the transistors' (`model_midscale_error_lsb`, row model_agreement, and `model_error_950pA_lsb`).

## Results

The figures below come from the `signoff run` of `signoff/tonslope.toml` that `.ci/run` made on a clean clone at commit c47cfff ("Merge the calibration path's lower gate tunnelling, ..."). The core is simulated from its extraction, the bias and the ramp from their schematics. The 400 searches use `numpy.random.default_rng(background)` for the background in pA.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| gain_error_cal_pct (gain_error_cal) | ±2 % | +0.842 | +1.240 | +0.905 |
| gain_error_cal_pct (gain_error_cal_stretch) | ±1 % | +0.842 | +1.240, missed | +0.905 |
| inl_lsb (inl) | at most 1 LSB | 0.021 | 0.012 | 0.029 |
| gain_error_raw_pct (gain_error_untrimmed) | reported | −1.175 | +4.276 | −8.990 |
| noise-free word, and its gain | | 14, +0.842 % | 20, +0.266 % | 6, +0.905 % |
| words of the 400 searches | | 14 to 15 | 19 to 20 | 6 to 7 |
| worst background and its word | | 0 pA, 14 | 270 pA, 19 | 0 pA, 6 |
| ICAL reaching the node (pA) | | 499.87 | 500.55 | 499.45 |
| code_error_950pA_lsb, model against ideal (R8) | | +1.774 | +0.796 | +0.288 |
| cpu_s | about 180 s | 112.8 | 115.6 | 115.9 |

At slow_cold some searches end at trim 19, one step below the noise-free word, which reads +1.24 %. The calibration path's gate tunnelling once took 0.63 % of ICAL at fast_hot and left that corner 0.06 % inside 2 % (`doc/failures/gain-error-fast-hot.rst`).

Noise in LSB rms at the noise-free word:

| Term | tt | slow_cold | fast_hot |
|---|---|---|---|
| kTC, first reset | 0.237 | 0.230 | 0.248 |
| kTC, pd_int opening | 0.237 | 0.230 | 0.248 |
| kTC, second reset | 0.342 | 0.324 | 0.366 |
| comparator, each read | 0.243 | 0.239 | 0.314 |
| one conversion | 0.589 | 0.570 | 0.674 |
| A − B of a pair | 0.833 | 0.807 | 0.953 |

Edges, residues and the smaller terms, in µV unless marked:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| first rst fall | −98.5 | −85.6 | −122.3 |
| pd_int fall | −75.0 | −49.2 | −118.8 |
| second rst fall | −199.6 | −150.5 | −265.3 |
| cal_int fall, conversion A only | +33.9 | +30.5 | +37.1 |
| node less vrst before the first rst fall | −3.4 | −17.3 | −1.8 |
| node less vrst before the second rst fall | 0.0 | 0.0 | 0.0 |
| ramp less vstart at the signal read's start | −18.8 | −15.6 | −27.1 |
| ramp less vstart at the reset read's start | −18.8 | −16.6 | −26.5 |
| A − B from node_integration at 0 and 399 pA (LSB) | 129.04, 129.08 | 128.47, 128.52 | 129.04, 129.07 |
| A − B from the model at 0 and 399 pA (LSB) | 129.01, 129.07 | 128.45, 128.53 | 128.93, 128.95 |
| hold leakage at vrst and 50 mV below (pA) | −0.100, −0.152 | −0.060, −0.087 | −0.105, −0.297 |
| leakage's share of the code at 950 pA (LSB) | −0.204 | −0.108 | −0.445 |
| ramp's bow from edge 32 on (LSB) | −0.010 | −0.010 | +0.081 |
| comparator delay (steps) | 22.69 | 26.21 | 18.84 |
| ramp's read slope against the travel run | 1.0012 | 1.0054 | 1.0011 |

A negative leakage lifts the node. Each rst edge misses the 0.1 LSB of design review R7 by itself. The code sees the first rst and pd_int falls less the second rst fall, which leave +26.1, +15.7 and +24.3 µV (0.13, 0.08 and 0.12 LSB) at tt, slow_cold and fast_hot. The cal_int fall, which conversion A alone sees, is 0.16 to 0.19 LSB, and the model carries it in the gain after calibration.

## Agreement with the transistors

The channel bench of the same run picked trim 14, 20 and 6 and read 0, 13, 129, 246 and 0 at tt, 0, 13, 129, 244 and 0 at slow_cold, and 0, 12, 128, 244 and 0 at fast_hot, at 0, 50, 500, 950 and 0 pA. The model read the same codes at 500 pA at every corner, so model_midscale_error_lsb was 0 (row model_agreement, ±2 LSB), and at 950 pA it read one code fewer at tt and the same at the other corners (`model_error_950pA_lsb` −1, 0 and 0). Without quantization the model gives 129.04, 129.17 and 128.52 at 500 pA and 245.20, 244.67 and 244.74 at 950 pA. The channel bench took 315 to 325 s of CPU on its critical path, 88 to 95 s of it in the block runs.

## Planted fault

`tests/faults/node_cap_half.patch` draws the node capacitor CINT at half its area in the core layout, and the [[fault]] entry expects row gain_error_cal to fail. On a copy of the project with the patch applied and `make netlists layout` run, the model bench gave +12.04 % at tt (untrimmed +28.83 %, the search ending at trim 31) and +1.71 % at fast_hot (untrimmed +16.62 %, which the trim still absorbs). At slow_cold it gave +20.70 % (untrimmed +38.81 %). In the CI run above, signoff's fault check applied the patch and found row gain_error_cal failing.

## Working from the logs

Each run keeps its decks and logs in `$SIGNOFF_DIR/model`. You can fit the model again and rerun the search without simulating:

```
python3 -m model.block_runs --from-logs --workdir build/signoff/model_tt/spec/model/tt/model --temp 27
```
