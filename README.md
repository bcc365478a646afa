# tonslope

tonslope is a photocurrent-to-digital front end on IHP SG13G2, built from sg13_lv devices. It is the ambient-light input of a low-power microcontroller. A photodiode current of 0 to 1 nA is integrated for 100 µs on a 2 pF node and read by a single-slope converter into an 8-bit code of 3.90625 pA per LSB. The read uses on-the-ramp digital correlated double sampling. The node is read with its signal while an up/down counter counts up, then reset and read again while the counter counts down, so comparator offset and delay, ramp start error and reset injection cancel. The channel draws about a microwatt from 1.08 to 1.32 V over 0 to 70 °C, and trims its ramp against a 500 pA calibration current at power-up.

```
 PD ──────────────► steering ──► node ──int──► comparator ──cmp──► sequencer ──► code[7:0], valid
 ICAL ─► common gate ──┘  ▲        ▲   ▲            ▲                │    ▲
                        vclamp    vrst  rst         ramp              │    └── CLK 1 MHz
                           │        │                ▲                │
 IREF ──────────────────► bias ─────┴── vstart, iramp ──► ramp ◄──────┘ trim[4:0], ramp_pre, ramp_run
                                                        (and pd_int, pd_clamp, cal_int, cal_dump, rst)
```

## Results

The figures come from the `signoff run` of each configuration that `.ci/run` made on a clean clone with an empty HOME on 2026-12-21, at commit d8e5f11 ("Solve the channel's transient with KLU, ..."); the whole of `.ci/run` took 13.4 minutes on 8 cores. Both configurations end `SIGNOFF PASS` and the tests pass. The core (node, steering and comparator) is drawn, and every bench simulates its fresh extraction, while the bias and the ramp are simulated from their schematics with the kit's junction areas and estimated wire loads. At each corner the channel bench fits the model from block runs, loads the trim word of the model's noise-free search, and converts with the sequencer running in ngspice through d_cosim. The model bench fits the whole model at the same corner and runs the power-up search with noise over 400 backgrounds. The corners are tt (1.2 V, 27 °C), slow_cold (ss, 1.08 V, 0 °C, slow passives) and fast_hot (ff, 1.32 V, 70 °C, fast passives). `doc/datasheet.md` has every row and the curves.

| Row | Limit | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|---|
| conversion_typical, error over tolerance at 50, 500 and 950 pA | at most 1 | 0.075 | | | transistors |
| conversion, the same at every corner | at most 1 | 0.075 | 0.273 | 0.566 | transistors |
| code_50pA | ±2.32 LSB | +0.17 | +0.20 | −1.31 | transistors |
| code_500pA | ±5.2 LSB | −0.03 | −1.00 | +0.49 | transistors |
| code_950pA | ±8.08 LSB | −0.23 | −2.20 | +1.29 | transistors |
| dark_code | ±2 LSB | −0.03 | −0.00 | −0.51 | transistors |
| reset_crossing, 20 mismatch samples | steps 1 to 127 | 50 to 105 | | | transistors |
| reset_crossing_extremes, the same 20 samples | steps 1 to 127 | | 53 to 117 | 48 to 95 | transistors |
| analog_power, over a conversion at 500 pA | at most 1.2 µW | 0.692 µW | | | transistors |
| power_by_block (stretch), steady states weighted over a conversion | reported | 669 nW | 601 nW | 777 nW | transistors |
| hold_leakage, at 70 °C | at most 0.5 pA | 0.152 | 0.074 | 0.338 | transistors |
| gain_error_cal, worst of 400 searches with noise | ±2 % | +0.84 | −0.68 | +0.89 | model |
| gain_error_cal_stretch (stretch) | ±1 % | +0.84 | −0.68 | +0.89 | model |
| gain_error_untrimmed (stretch), at trim 16 | reported | −1.17 % | +4.28 % | −9.00 % | model |
| inl | at most 1 LSB | 0.020 | 0.012 | 0.029 | model |
| model_agreement, model less transistors at 500 pA | ±2 LSB | 0 | 1 | 0 | model against transistors |
| comparator_noise (stretch), estimate from .noise | at most 0.5 LSB rms | 0.23 | 0.22 | 0.32 | transistors |
| sequencer_bench, failures | 0 | 0 | | | RTL in Icarus around the model |
| sequencer_reset, outputs unknown after reset | 0 | 0 | | | RTL in Icarus |
| flow_violations | 0 | 0 | | | OpenROAD flow |
| flow_route_passes | at most 2 | 2 | | | OpenROAD flow |
| flow_setup_slack, slow and fast corners, 5 % derate | at least 0 ns | 696.4 ns | | | OpenROAD flow |
| flow_hold_slack, the same | at least 0 ns | 0.196 ns | | | OpenROAD flow |
| trim_word_range, the model's pick | 3 to 28 | 15 | 21 | 6 | model |
| displacement_nonproportional | ±39 µV | −15.3 | −13.0 | −26.4 | transistors |
| first_reset_settle, node less vrst with no photocurrent | ±20 µV | 0.0 | 0.1 | 0.1 | transistors |
| first_reset_settle_change, over its last step | ±20 µV | −0.0 | −0.1 | −0.0 | transistors |
| second_reset_settle | ±20 µV | 0.0 | 0.1 | 0.0 | transistors |
| ramp_start_match | ±20 µV | +0.7 | +3.0 | −1.8 | transistors |

"Transistors" means the extracted core with the bias and the ramp from their schematics, which signoff's report calls schematic because not every block is drawn. The switch gate levels and the first and last dark codes (rows of the design review) are met at every corner, and the three planted faults (comparator inputs swapped, node capacitor drawn at half size, pd_int and pd_clamp overlapping) each fail their row. `core.toml` holds zero DRC errors, an LVS match, hold_leakage and the layout fault on the core alone. What is not met or not built, the trim range over the ramp's mismatch, the injection of each edge on its own and the specification's later three channels with their median, is in `signoff/pending` and in the datasheet's last section, which also gives the stretch row gain_error_cal_stretch as met only with the benches' reference source.

The codes for 0, 50, 500, 950 and 0 pA were:

| Corner | Trim word | Untrimmed gain | Codes |
|---|---|---|---|
| tt | 15 | −1.17 % | 0, 13, 128, 243, 0 |
| slow_cold | 21 | +4.28 % | 0, 13, 127, 241, 0 |
| fast_hot | 6 | −9.00 % | 0, 12, 129, 245, 0 |

The trim words and the untrimmed gains are taken with the benches' reference source, 50 nA with 1 GΩ and 1 pF on iref, and move with the current that reaches the pin (datasheet, Operating conditions).

`make search` ran the sequencer's whole power-up search on transistors once a corner, recorded at commit b19ca21, before the half-step close threshold and vstart's switched branch. Its cosimulation decides every step on one pair against 128. It ended at 14, 20 and 7, where the model's noise-free search of that commit ended at 14, 20 and 6: at fast_hot the last step's A − B read 128 or more on transistors and 127 in the model (`doc/search.rst`).

The CPU time of each bench at tt, from the same run:

| Bench | CPU at tt | Budget |
|---|---|---|
| channel, block runs (87 s) and one run of the power-up and five conversions (444 s) | 530 s | 1080 s |
| model, block runs, fit and 400 searches | 108 s | 180 s |
| sequencer bench, one Icarus run, wall time | 129 s | 600 s with the reset test and the flow |
| flow | 74 s | |

`make crossings` ran each block's shortest bench at the five crossings of the specification's ranges on 2026-12-21, recorded at commit c8dbef2, before vstart's switched branch (`doc/crossings.rst`). Every row held: the reset crossing's 20 samples fell inside 43 to 108, hold leakage was at most 0.332 pA and comparator noise at most 0.321 LSB rms.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with XSPICE and d_cosim, xschem, Magic, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3 and the sign-off command `signoff`. `signoff` is the project's sign-off tool, and only a run whose last line is `SIGNOFF PASS` is signed off.

Two commands from the project's root do everything. Each installs the Python packages, netlists the schematics, draws the core and builds the cosimulation library before it runs. Run the channel at typical and print its codes:

```
make channel
```

Pass the tests:

```
make test
```

The Python packages that the benches, tests and plots import are pinned in `requirements.txt` to the versions that CI installed when they were last moved, so that an unchanged commit passes the same way later. To move them, install the new versions, run `.ci/run` on a clean clone, and commit `requirements.txt` with the run that passed.

`.ci/run` installs what is missing, builds everything, runs `signoff run` on each configuration in `signoff/` (the channel, the model, the sequencer and its flow in `tonslope.toml`, the drawn core alone in `core.toml`), prints `signoff/pending` and then runs `make test`. Every bench keeps to the one core that `signoff run` gives it, and `.ci/run` passes `-j` with the number of cores it may use (`nproc`, which follows `taskset`), so the same script serves a machine of 8 cores or 2. Outside CI, `make search` runs the sequencer's whole search on transistors at each corner and writes `doc/search.rst`, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes `doc/crossings.rst`, and `make plots` draws the datasheet's curves from the last `signoff run`.

## Releases

`CHANGELOG.md` records each release with its commit, its date, the `signoff run --release` that passed on it, and what it holds.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem` | leaf schematics (bias, ramp, node, steering, comparator) and the project's xschemrc |
| `spice` | `tonslope_core.spice` and `tonslope_channel.spice` |
| `layout` | the Magic script that draws the core, and the script for its picture |
| `rtl` | the sequencer and its d_cosim wrapper |
| `flow` | the sequencer's OpenROAD flow: configuration, constraints and run script |
| `model` | the model's equations and its fit from block runs |
| `benches` | the channel, sequencer and search benches, the plain ngspice decks, the model's block runs and the crossing runs |
| `signoff` | the configurations, the copies of the specification's limits and the pending list |
| `tests` | pytest for the measurements, the model and the sequencer, test cases and fault patches |
| `doc` | the datasheet and its plots, the sequencer's, model's and flow's pages, the design review table, design failure notes, and the search and crossing runs |

## References

On-the-ramp processing and digital correlated double sampling with an up/down counter follow M. Kłosowski, Y. Sun, W. Jendernalik, G. Blakiewicz, J. Jakusz and S. Szczepański, "In-ADC, Rank-Order Filter for Digital Pixel Sensors", Electronics 13 (2024) 46, Sections 1 and 2.
