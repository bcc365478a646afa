# tonslope datasheet

tonslope converts a photodiode current of 0 to 1 nA into an 8-bit code of 3.90625 pA per LSB. It is the ambient-light input of a low-power microcontroller on IHP SG13G2, built from sg13_lv devices. The photocurrent is integrated for 100 µs on a 2 pF node and read by a single-slope converter. The read uses on-the-ramp digital correlated double sampling: the node is read with its signal while an up/down counter counts up, then reset and read again while the counter counts down, so that the counter ends holding the signal alone. Comparator offset and delay, the ramp's start error and the reset's charge injection cancel. The channel draws 1.07 µW at typical and trims its own ramp against a 500 pA calibration current at every power-up.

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

The verified corners are tt (typical process, 1.2 V, 27 °C), slow_cold (slow process, 1.08 V, 0 °C, slow resistors and capacitors) and fast_hot (fast process, 1.32 V, 70 °C, fast resistors and capacitors). The photodiode is modelled as a current source with 1 pF and a dark current of 2 pA at 70 °C, halving every 10 °C cooler.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | analog supply and ground |
| iref | in | 0.384 V at tt | 50 nA reference current, drawn from vdd by its source |
| pd | in | vclamp or the node, 0.32 to 0.37 V | photodiode; its current flows out of the pin |
| ical | in | 90 mV at tt (72 to 125 mV over the corners), held by a common-gate device | 500 pA calibration current, flowing out of the pin |
| clk | in | vddd | 1 MHz clock, also the ramp's step |
| rst_n | in | vddd | asynchronous reset, low active |
| convert | in | vddd | conversions follow one another while high |
| trim_load, trim_in[4:0] | in | vddd | load a trim word and skip the search |
| code[7:0], valid | out | vddd | result, with valid high for one clock |
| calibrated | out | vddd | high once the trim word is final |
| trim[4:0] | out | vddd | the ramp's trim word |

The sequencer's ports, their reset values and its start-up times are in `doc/sequencer.md`. The internal levels at tt are vrst 0.369 V (reset level of the node), vclamp 0.368 V (where the photodiode waits) and vstart 0.377 V (the ramp's start, 8.3 mV above vrst).

## Conversion

One step is one clock, and a conversion takes 667 steps (667 µs). While convert is high the conversions follow one another and valid pulses once each 667 µs.

| Phase | Steps | What happens |
|---|---|---|
| reset | 24 | node reset to vrst, ramp precharged to vstart, counter cleared; photodiode at the clamp for the first step, then on the node |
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

After rst_n rises the sequencer waits 64 clocks for the bias to settle and discards one conversion. It then searches the trim word from its top bit down. Each step runs conversion A with the calibration current on the node and conversion B with it dumped, and keeps the bit when A − B ≥ 128. A step whose difference lies within 3 codes of 128 is decided on the sum of 32 pairs, so that the noise of one pair cannot decide it. calibrated rises when the word is final, 7.4 ms after rst_n when no step is close, about 49 to 132 ms with one to three close steps, and 214 ms at most. A steady photocurrent below 400 pA cancels in A − B, so you need not darken the sensor. If you hold trim_load high as rst_n rises, trim_in is taken instead and calibrated rises after 0.73 ms.

Convert requests that arrive during the search are served once calibrated is high. The first conversion after each rise of convert is discarded, so the first code comes about 1.34 ms after the rise.

## Results

Every row of the specification, and the rows that the design review added, at each corner. The figures come from the `signoff run` of `signoff/tonslope.toml` that `.ci/run` made on a clean clone at commit RUN_COMMIT. Transistor figures simulate the core from its extraction and the bias and the ramp from their schematics (signoff's report calls these runs schematic, because not every block is drawn). Model figures come from the model bench, fitted at the same corner from block runs of the same netlists.

RESULTS_TABLE

## Gain before and after trim

| Corner | Untrimmed gain | Noise-free word | Gain at that word | Words of 400 searches | Worst of 400 |
|---|---|---|---|---|---|
GAIN_TABLE

The untrimmed gain is the full-scale gain at trim 16. The trim word adds 1 % of ramp current a step, from −16 % at trim 0 to +15 % at trim 31, and a larger word reads fewer codes. The searches run with noise drawn for each conversion at 400 steady backgrounds from 0 to 399 pA, each with its own seed. `doc/search.rst` holds the whole search run once a corner on transistors, beside the model's word.

## Noise

Transient runs are silent, so noise is estimated. The kTC terms follow from the fitted capacitances and the temperature, and the comparator's from .noise of the extracted core 100 µV before its trip, referred to its input over its own bandwidth.

NOISE_TABLE

## Transfer curve and linearity

The model's transfer curve at each corner at its trim word, with the codes that the channel read on transistors, and below it each code less the ideal one with the tolerance of 2 LSB plus 2.5 %.

![Transfer curve](transfer_curve.png)

The integral nonlinearity, from the model's transfer curve against the line through its ends, without quantization.

![INL](inl.png)

## Power

POWER_TABLE

The bias carries the vrst (100 nA), vstart (300 nA) and vclamp (50 nA) branches and the mirrors and cascode gates. The ramp draws its 50 nA trim mirror and 1 nA into the capacitor or its dump. The comparator's figure is its whole current, first stage, second stage and current-starved inverter.

## Layout

The core (node, steering and comparator) is drawn by `layout/tonslope_core.tcl` in Magic on 158.3 × 131.1 µm. It is DRC clean and matches its schematic in LVS (`signoff run signoff/core.toml`), and every bench simulates its extraction. The 1 pF node capacitor is a cap_cmim, and the comparator's input pair and the ramp side are drawn as matched units. The bias and the ramp are not drawn yet.

![Core layout](tonslope_core.png)

The sequencer goes through the kit's OpenROAD flow by `flow/run.py` (`doc/flow.md`), routed with no violation and timed at the slow and fast corners with a 5 % derate.

## Not met

NOT_MET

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
