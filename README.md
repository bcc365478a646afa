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

The figures come from `signoff run signoff/tonslope.toml` on 2026-12-20 (run R1-tt below), at the typical corner (tt, 1.2 V, 27 °C) with every analog block simulated from its schematic, trim loaded at 16 and the sequencer running the channel in ngspice through d_cosim. The slow and fast corners run in the same command and their figures are in `build/signoff/tonslope/spec/table.md`. Rows not yet met stand in `signoff/pending` with their reasons.

| Row | Limit | Figure at tt | Source |
|---|---|---|---|
| conversion_typical (50, 500, 950 pA, error over tolerance) | at most 1 | RESULT | schematic |
| code_50pA | ±2.32 LSB | RESULT | schematic |
| code_500pA | ±5.2 LSB | RESULT | schematic |
| code_950pA | ±8.08 LSB | RESULT | schematic |
| dark_code | ±2 LSB | RESULT | schematic |
| analog_power | at most 1.2 µW | RESULT | schematic |
| reset_crossing, 20 mismatch samples | steps 1 to 127 | RESULT | schematic |
| hold_leakage at 70 °C | at most 0.5 pA | RESULT | schematic |
| comparator_noise (stretch) | at most 0.5 LSB rms | RESULT | schematic, estimate from .noise |

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with XSPICE and d_cosim, xschem, Verilator, Yosys, Icarus Verilog, Python 3 and the sign-off command `signoff`. `signoff` is the project's sign-off tool, and only a run whose last line is `SIGNOFF PASS` is signed off. Until every row is met its last line is `SIGNOFF OPEN`.

Set up once from the project's root:

```
make setup
make
```

Run the channel at typical and print its codes:

```
make channel
```

Pass the tests:

```
make test
```

`.ci/run` installs what is missing, builds everything, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and then runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem` | leaf schematics (bias, ramp, node, steering, comparator) and the project's xschemrc |
| `spice` | `tonslope_core.spice` and `tonslope_channel.spice` |
| `rtl` | the sequencer and its d_cosim wrapper |
| `benches` | the channel bench and the plain ngspice decks |
| `signoff` | the configuration, the copy of the specification's limits and the pending list |
| `tests` | pytest for the measurements and the sequencer, test cases and fault patches |
| `doc` | the design review table and design failure notes |
