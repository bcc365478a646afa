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

The figures come from the `signoff run signoff/tonslope.toml` that `.ci/run` made on a clean clone on 2026-12-20 (the whole of `.ci/run` took 20 minutes on 8 cores, at commit "Mend a text object in the bias schematic"). Every analog block is simulated from its schematic with the kit's junction areas and estimated wire loads, trim is loaded at 16 at every corner, and the sequencer runs the channel in ngspice through d_cosim. The tt column is typical (1.2 V, 27 °C), and the corners column gives the worst over slow_cold (ss, 1.08 V, 0 °C) and fast_hot (ff, 1.32 V, 70 °C). Rows that are not yet met stand in `signoff/pending` with their reasons.

| Row | Limit | tt | Worst of the corners | Status |
|---|---|---|---|---|
| conversion_typical, 50, 500 and 950 pA, error over tolerance | at most 1 | 0.356 | | met, schematic |
| conversion, the same at every corner | at most 1 | 0.356 | 4.05 (fast_hot) | open, no trim pick per corner yet |
| code_50pA | ±2.32 LSB | −0.83 | −3.31 (fast_hot) | open at the corners |
| code_500pA | ±5.2 LSB | +0.97 | −17.5 (fast_hot) | open at the corners |
| code_950pA | ±8.08 LSB | +1.77 | −32.7 (fast_hot) | open at the corners |
| dark_code | ±2 LSB | −0.03 | −0.51 (fast_hot) | met, schematic |
| analog_power | at most 1.2 µW | 1.03 µW | | met, schematic |
| reset_crossing, 20 mismatch samples | steps 1 to 127 | 35 to 115 | | met, schematic |
| hold_leakage, at 70 °C | at most 0.5 pA | 1.55 pA | 4.55 pA (fast_hot) | open |
| comparator_noise (stretch), estimate from .noise | at most 0.5 LSB rms | 0.39 | 0.48 (fast_hot) | met, schematic |

The codes at tt were 0, 12, 129, 245 and 0 for 0, 50, 500, 950 and 0 pA. The CPU time of each bench at tt, one corner or sample, was measured with `signoff sim` on 2026-12-20, except the channel's, which is from the CI run:

| Bench | CPU at tt | Budget |
|---|---|---|
| channel | 1074 s (870 s run alone) | 1080 s |
| reset_crossing, one sample of 20 | 15.6 s | 30 s |
| hold_leakage | 25.6 s | |
| comparator_noise | 7.5 s | |

The design review's own checks (switch gate levels, the first and last dark codes, reset and precharge settling) are rows of `signoff/tonslope.toml`, and all but the first reset's settling at slow_cold (−22.2 µV against ±20 µV) are met.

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
