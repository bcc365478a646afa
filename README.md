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

The figures come from the `signoff run` of each configuration that `.ci/run` made on a clean clone on 2026-12-21, at commit "Say what the vstart step leaves on the window with the single load" (the whole of `.ci/run` took 8.6 minutes on 8 cores). The core (node, steering and comparator) is drawn, and every bench simulates its fresh extraction, while the bias and the ramp are simulated from their schematics with the kit's junction areas and estimated wire loads. At each corner the channel bench runs the model's block runs, loads the trim word that the model's noise-free search picks, and converts with the sequencer running in ngspice through d_cosim. The corners are tt (1.2 V, 27 °C), slow_cold (ss, 1.08 V, 0 °C, slow passives) and fast_hot (ff, 1.32 V, 70 °C, fast passives). Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| conversion_typical, error over tolerance at 50, 500 and 950 pA | at most 1 | 0.197 | | | met, extracted |
| conversion, the same at every corner | at most 1 | 0.197 | 0.192 | 0.566 | met, extracted |
| code_50pA | ±2.32 LSB | +0.17 | +0.20 | −1.31 | met, extracted |
| code_500pA | ±5.2 LSB | −1.03 | +1.00 | −0.51 | met, extracted |
| code_950pA | ±8.08 LSB | −1.23 | +0.80 | +0.29 | met, extracted |
| dark_code | ±2 LSB | −0.03 | +1.00 | −0.51 | met, extracted |
| reset_crossing, 20 mismatch samples | steps 1 to 127 | 49 to 92 | | | met, extracted |
| reset_crossing_extremes, the same 20 samples | steps 1 to 127 | | 53 to 101 | 44 to 82 | met, extracted |
| analog_power | at most 1.2 µW | 1.071 µW | | | met, extracted |
| hold_leakage, at 70 °C | at most 0.5 pA | 0.152 | 0.073 | 0.337 | met, extracted |
| hold_leakage of the core alone (`core.toml`) | at most 0.5 pA | 0.152 | 0.073 | 0.337 | met, extracted |
| model_agreement, model less transistors at 500 pA | ±2 LSB | 0 | 0 | 0 | met, model against extracted |
| trim_word_range, the model's pick | 3 to 28 | 15 | 20 | 6 | met, extracted |
| displacement_nonproportional | ±39 µV | −15.4 | −22.4 | −26.5 | met, extracted |
| first_reset_settle, node less vrst | ±20 µV | −3.4 | −17.3 | −1.8 | met, extracted |
| second_reset_settle | ±20 µV | 0.0 | 0.0 | 0.0 | met, extracted |
| ramp_start_match | ±20 µV | +2.4 | +2.6 | +2.0 | met, extracted |
| comparator_noise (stretch), estimate from .noise | at most 0.5 LSB rms | 0.23 | 0.22 | 0.31 | met, extracted, on a later commit |
| gain_error_cal, inl, the sequencer's bench, reset test and flow | | | | | release 3 |

The switch gate levels and the first and last dark codes (rows of the design review) are met at every corner. Over the 20 samples of the reset crossing, the static crossing less 3 sigma is 10 steps or more and the counted crossing plus 3 sigma at most 112, inside the window that the plan sets (`doc/failures/reset-crossing-mismatch.rst`). `core.toml` ends `SIGNOFF PASS` (zero DRC errors, an LVS match, hold_leakage met, and the layout fault caught), and `tonslope.toml` ends `SIGNOFF OPEN` on the rows of release 3. In that CI run the comparator noise deck still took the pair and the reset switch by Magic's device numbers, which the ramp side's stack had changed, so the stretch row was not measured. Its figures above come from `signoff sim signoff/tonslope.toml comparator_noise --corner CORNER` on the commit that takes the estimate 100 µV before the trip. At the trip itself the extracted coupling from the comparator's output side back to its first stage closes a loop, and at fast_hot the .noise figure there moved between 0.34 and 30824 LSB rms (`doc/failures/comparator-noise-extracted.rst`).

The codes for 0, 50, 500, 950 and 0 pA were:

| Corner | Netlist | Trim word | Untrimmed gain | Codes |
|---|---|---|---|---|
| tt | schematic | 17 | +1.40 % | 0, 13, 128, 244, 0 |
| tt | extracted | 15 | −1.23 % | 0, 13, 127, 242, 0 |
| slow_cold | extracted | 20 | +4.22 % | 1, 13, 129, 244, 1 |
| fast_hot | extracted | 6 | −9.05 % | 0, 12, 128, 244, 0 |

The schematic line comes from `signoff sim signoff/tonslope.toml channel --corner tt --schematic`, which simulates the core from its schematic without wire loads, on the commit that records the CI run's figures.

The CPU time of each bench at tt, taken from the same run (the channel's as it printed it, the others by running the same run's decks again):

| Bench | CPU at tt | Budget |
|---|---|---|
| channel, critical path (block runs and the longest of four parallel conversion runs) | 340 s | 1080 s |
| channel, all runs | 897 s | |
| reset_crossing, one sample | 6.0 s | 30 s |
| hold_leakage | 14.9 s | |
| comparator_noise, on the later commit's deck | 20.2 s | |

`make crossings` ran each block's shortest bench at the five crossings of the specification's ranges on 2026-12-21, on the commit that takes the noise estimate before the trip (`doc/crossings.rst`). Every row held: the reset crossing's 20 samples fell inside 43 to 102, hold leakage was at most 0.332 pA and comparator noise at most 0.320 LSB rms.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with XSPICE and d_cosim, xschem, Magic, KLayout, Verilator, Icarus Verilog, Python 3 and the sign-off command `signoff`. `signoff` is the project's sign-off tool, and only a run whose last line is `SIGNOFF PASS` is signed off. Until every row is met its last line is `SIGNOFF OPEN`.

Two commands from the project's root do everything. Each installs the Python packages, netlists the schematics, draws the core and builds the cosimulation library before it runs. Run the channel at typical and print its codes:

```
make channel
```

Pass the tests:

```
make test
```

`.ci/run` installs what is missing, builds everything, runs `signoff run` on each configuration in `signoff/` (the channel in `tonslope.toml`, the drawn core alone in `core.toml`), prints `signoff/pending` and then runs `make test`. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and writes `doc/crossings.rst`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem` | leaf schematics (bias, ramp, node, steering, comparator) and the project's xschemrc |
| `spice` | `tonslope_core.spice` and `tonslope_channel.spice` |
| `layout` | the Magic script that draws the core, and the script for its picture |
| `rtl` | the sequencer and its d_cosim wrapper |
| `model` | the model's equations and its fit from block runs |
| `benches` | the channel bench, the block runs, the plain ngspice decks and the crossing runs |
| `signoff` | the configurations, the copies of the specification's limits and the pending list |
| `tests` | pytest for the measurements, the model and the sequencer, test cases and fault patches |
| `doc` | the design review table, design failure notes, the crossing runs and the layout picture |

## References

On-the-ramp processing and digital correlated double sampling with an up/down counter follow M. Kłosowski, Y. Sun, W. Jendernalik, G. Blakiewicz, J. Jakusz and S. Szczepański, "In-ADC, Rank-Order Filter for Digital Pixel Sensors", Electronics 13 (2024) 46, Sections 1 and 2.
