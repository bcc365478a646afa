# Changelog

Each release is entered here with the commit that holds it and the `signoff run --release` that passed on it. Releases 1 and 2 came before this file and are entered from the project's history, at the commit where each one's work ended. Tags made in a clone do not reach the main line, so this file is the record.

## Release 3, 2026-12-21

Commit b19ca21 ("Record the search on transistors after the calibration path's change, ..."). `signoff run signoff/core.toml --release` and `signoff run signoff/tonslope.toml --release` both passed there, in a clean clone with an empty HOME, after `.ci/run` had passed in the same clone. The work ended at 8221a03, which adds only documents and a design failure note to b19ca21.

- The sequencer's power-up search, five bits from the top on A − B against 128, with close steps decided on the sum of 32 pairs. convert and trim_load pass two-flop synchronisers, and cmp is sampled by one flop before the counter.
- The sequencer's self-checking bench around the model, its reset test in Icarus, and the kit's OpenROAD flow with timing at the slow and fast Liberty corners and a 5 % derate.
- The whole model fitted from block runs at each corner: the ramp's travel, hold leakage at two levels, the node's displacement, the kTC terms and comparator noise, the node's step at each edge, settling residues and the ICAL path. gain_error_cal from 400 noisy searches, INL from the transfer curve.
- The calibration path without gate tunnelling onto the node (MCLIS removed, the dump an NMOS alone).
- The datasheet with its curves and the layout picture. Planted faults: the node capacitor drawn at half size, pd_int and pd_clamp overlapping.
- Left open: the trim range over the ramp's mismatch and the injection of each edge on its own, each with its attempts, and the stretch row gain_error_cal_stretch at slow_cold (+1.24 %).

## Release 2, 2026-12-21

Commit a59dbc3 ("Bring the design review's figures to the last CI run"). `signoff run --release` was not run there: `.ci/run` ended with core.toml SIGNOFF PASS and tonslope.toml SIGNOFF OPEN on release 3's rows only, so the release bars could not pass.

- Every transistor row at tt, slow_cold and fast_hot on the extracted core, and the reset crossing over 20 mismatch samples at every corner.
- The core (node, steering and comparator) drawn in Magic by one script, DRC and LVS clean in core.toml, and simulated from its extraction in every bench.
- Hold leakage cut to 0.15 to 0.34 pA with T switches on the node and the comparator's pair sized for it; the ICAL common gate with a fixed gate.
- The channel bench's trim word from the model's first part, fitted from block runs at its corner; the ramp's 50:1 mirror rebuilt from identical stacks.
- Planted fault: the reset switch drawn to vclamp in the core layout.

## Release 1, 2026-12-20

Commit 83a4cd4 ("Record the last CI run's channel CPU time"). `signoff run --release` was not run there: `.ci/run` ended with tonslope.toml SIGNOFF OPEN on the corners' code rows, hold leakage and first_reset_settle, so the release bars could not pass.

- The whole channel converting at tt on the schematic, with the sequencer in d_cosim: codes 0, 12, 129, 245 and 0 for 0, 50, 500, 950 and 0 pA at trim 16.
- Five leaf schematics (bias, ramp, node, steering, comparator) and the hand-written core and channel, the sequencer's RTL with its phase table, 10-bit count and trim_load.
- The channel, reset_crossing, hold_leakage and comparator_noise benches. Planted fault: the comparator's inputs swapped.
