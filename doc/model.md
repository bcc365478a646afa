# tonslope model

The model counts each read as the transistors do. A read's count is the number of clock edges at which cmp is still high, and cmp falls a fixed delay after the ramp reaches the held node. The code is the signal read's count less the reset read's. Every term is fitted at the corner from block runs of the same netlists and bench sources as the channel (`benches/blocks`), so the model carries the corner's process, supply, temperature and passives, and the drawn core's extraction. It is written in `model/tonslope_model.py`, one function a term, and fitted in `model/block_runs.py`.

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

T_w(k) = τ(k) (I_0 + Σ b_i I_i)

Against the node, the ramp travels E(k) = (1 − f) T_w(k) − k δ(V), where f is the part of the ramp's fall that the held node follows through the comparator. The ramp reaches the node at x, where E(x) = D, taken straight between edges. With the comparator's delay d in clock steps, the count is

N = ⌈x + d⌉ − 1

limited to the read's 384 or 128 edges, and 0 when the node is above the ramp at the read's start. The code is N_s − N_r, limited to 0 to 255. The code without quantization is x_s − x_r.

The noise of a conversion is a Gaussian draw in volts on each read's distance:

| Term | rms | Read |
|---|---|---|
| first reset, on the integration capacitance | √(kT / C) | signal |
| pd_int opening, on the integration capacitance | √(kT / C) | signal |
| second reset, on the held node | √(kT / C_hold) | reset |
| comparator, input-referred, from .noise | σ_c | signal |
| comparator, input-referred, from .noise | σ_c | reset |

The power-up search is the sequencer's, in `search_trim`. From trim bit 4 down, each step sets the trial bit and runs a pair, A with ICAL on the node and B with it dumped. A step whose A − B lies within 3 codes of 128 runs 31 more pairs and keeps the bit when the 32 differences sum to at least 128 × 32. Any other step keeps the bit when A − B ≥ 128.

## Terms and the runs that fit them

| Term | Parameter | Block run |
|---|---|---|
| ramp current at trim 0 and of each bit | `ramp_fixed_current`, `ramp_bit_currents` | `ramp_current.sp`, operating points with the ramp held 25 mV below vrst |
| ramp capacitance | `ramp_cap` | `ramp_current.sp`, 1 kHz ac |
| ramp's fall at every edge of a 384-step read | `ramp_travel_per_amp` | `ramp_travel.sp`, one conversion at the first pick's word, with 2.2 nA holding the node below the ramp's whole travel |
| integration capacitance, without and with ICAL | `integration_capacitance`, `integration_cal_cap` | `node_integration.sp`, 500 pA more photocurrent |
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

FIGURES
