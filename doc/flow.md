# Sequencer flow

The sequencer (`rtl/tonslope_sequencer.sv`) is taken from RTL to a routed layout by the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform ihp-sg13g2). `flow/run.py` runs the flow's stages, times the final database at the slow and the fast corner with its own OpenROAD script, counts what the router and the antenna check left, and prints the figures that the `flow` bench judges.

## Running it

From the project's root, either of these runs the whole flow:

```
make flow
signoff sim signoff/tonslope.toml flow --corner tt
```

The second also judges the three rows. The flow works in `build/flow`, or in `$SIGNOFF_DIR/flow` under signoff, and that folder is emptied first so that no stage is reused from an earlier run. The RTL is read from `rtl/` where it stands, and nothing in the configuration names its registers or modules, so a new sequencer with the same ports goes through unchanged. Set `FLOW_CORES` to give the flow more than its default of 2 threads.

The script stops with a non-zero exit and prints no figure when a stage fails, when the final database, the router's report or a timing line is missing, or when a line it reads cannot be parsed. The stage that failed is named, with the end of its log.

| File | Contents |
|---|---|
| `flow/config.mk` | the design's ORFS settings |
| `flow/tonslope_sequencer.sdc` | the clock and port constraints, used by the flow and by the timing script |
| `flow/tracks.tcl` | routing tracks on the cells' grid |
| `flow/fastroute.tcl` | the global router's layers and track reserve |
| `flow/fill.tcl` | filler placement ahead of detailed routing |
| `flow/timing.tcl` | timing, antenna check and cell count on `6_final.odb` |
| `flow/run.py` | the run script |

## Constraints

The clock `clk` runs at 1 MHz (1000 ns). Every other port is timed against its rising edge.

| Ports | Constraint | Reason |
|---|---|---|
| `rst_n`, `trim_in[4:0]` | input delay 300 ns max, 0 min | 30 % of the period is left to the host |
| every output | output delay 300 ns max, 0 min | 30 % of the period is left to the switch buffers and the host |
| `convert`, `trim_load`, `cmp` | max delay 1000 ns from the port, ignoring clock latency; no hold check | the host drives convert and trim_load asynchronously into two-flop synchronisers, and the comparator flips at any time into cmp's sampling flop |
| every input but `clk` | driven by `sg13g2_buf_4` | |
| every output | 10 fF load | |

Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. `rst_n` clears the registers asynchronously, so its paths are timed as recovery and removal against `clk`.

The host inputs carry an input delay of 0 only to give the timer a clock at their start. Without it, `check_setup` reports the synchroniser's first flop as an unconstrained endpoint (`doc/failures/flow-host-inputs-unconstrained.rst`).

## Flow settings

The settings that differ from the platform's defaults are listed below.

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | reads the SystemVerilog (`typedef enum`, `always_ff`, `logic`) through the `read_slang` built into Yosys |
| `ABC_AREA`, `ABC_CLOCK_PERIOD_IN_PS` | 1, 1000000 | at 1 µs the logic is mapped for area, and the platform's pattern for reading the period out of the SDC does not match this SDC |
| `CORNERS` | `slow fast` | the stock flow repairs only the corners that it is given |
| `SLOW_LIB_FILES`, `FAST_LIB_FILES` | `sg13g2_stdcell_slow_1p08V_125C.lib`, `sg13g2_stdcell_fast_1p32V_m40C.lib` | the kit's two Liberty extremes |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40, 0.60 | |
| `HOLD_SLACK_MARGIN` | 0.25 ns | leaves room for the 5 % derate and the lighter wires of the timing script, which the flow does not apply |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 µm | the kit's Liberty limits fanout to 8, clock nets included |
| `MAKE_TRACKS` | 0.48 µm across and 0.42 µm up, Metal1 to Metal5 | the platform's tracks miss the site grid (0.48 by 3.78 µm) |
| `FASTROUTE_TCL` | layer adjustment 0.3 | reserves tracks for the detailed router, which then converges in a few iterations |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | no decap cells, whose supply Metal1 reaches into the middle of the row |
| `PRE_DETAIL_ROUTE_TCL` | `flow/fill.tcl` | fillers are placed before detailed routing, so its DRC markers cover them |

The stock clock-tree step repairs timing itself. The flow does not source the SDC again after the tree is built (`SKIP_CTS_REPAIR_TIMING` with a `POST_CTS_TCL`), because the port budgets count from the clock's source and not from the mean arrival at the registers.

## Timing and figures

`flow/timing.tcl` reads `6_final.odb`, both corners' Liberty and the SDC in one OpenROAD session, with the clock propagated through the built tree. It extracts the routed wires with the platform's OpenRCX rules and scales them by 1.11 at the slow corner and 0.89 at the fast one, since the rules hold only a nominal corner. A derate of 5 % is applied to cells and wires in clock and data paths (`set_timing_derate -late 1.05` and `-early 0.95`), so that setup sees a late launch against an early capture and hold the reverse. The slacks come from this script and not from the flow's log or metrics. The flow's own figure for the same run (`finish__timing__hold__ws` in `6_report.json`) was 0.136 ns, without the derate and at nominal wires.

| Figure | Meaning | Row and limit |
|---|---|---|
| `route_violations` | router DRC markers in `5_route_drc.rpt` plus the nets that `check_antennas` finds on `6_final.odb` | flow_violations, at most 0 |
| `setup_slack_ns` | worst setup and recovery slack, the lower of the two corners | flow_setup_slack, at least 0 |
| `hold_slack_ns` | worst hold and removal slack, the lower of the two corners | flow_hold_slack, at least 0 |
| `cell_count`, `cell_area_um2` | instances and their area, fillers left out | |
| `core_area_um2` | the core's rows | |
| `cpu_s` | CPU time of the flow and the timing script, children included | |

## Results

In the `signoff run` of `signoff/tonslope.toml` that `.ci/run` made on a clean clone at commit c47cfff ("Merge the calibration path's lower gate tunnelling, ..."), the flow bench printed:

| Figure | Slow corner | Fast corner | Worst | Limit |
|---|---|---|---|---|
| setup slack | 696.31 ns | 698.37 ns | 696.31 ns | at least 0 |
| hold slack | 0.602 ns | 0.215 ns | 0.215 ns | at least 0 |
| route violations | | | 0 | at most 0 |

The block has 969 cells in 13684 µm², on a core of 26683 µm², and the flow took 159 s of CPU with 2 threads. With the sequencer's search logic and a hold margin of 0.1 ns, the worst hold slack after the derate was 0.093 ns, so the margin was raised to 0.25 ns.
