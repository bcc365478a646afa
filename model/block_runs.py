"""Block runs for the tonslope model"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy

from model import tonslope_model as model
from model.tonslope_model import CLOCK_PERIOD, SIGNAL_READ_STEPS, Parameters, dark_current, pick_trim

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "blocks"

# figures each deck must print
FIGURES = {
    "ramp_current": [
        "vrst_v", "vstart_v", "probe_v", "ramp_current_trim0",
        "ramp_current_bit0", "ramp_current_bit1", "ramp_current_bit2",
        "ramp_current_bit3", "ramp_current_bit4", "ramp_current_trim31", "ramp_cap",
    ],
    "node_capacitance": [
        "probe_v", "vrst_v", "hold_current", "cal_current", "hold_cal_cap", "dark_path_current",
        "photo_path_gain", "integration_cap", "integration_cal_cap", "hold_cap",
    ],
    "node_integration": [
        "dark_drop_v", "photo_drop_v", "cal_drop_v", "cal_photo_drop_v", "dark_start_v", "photo_start_v",
        "background_drop_v", "background_cal_drop_v", "dark_pd_int_edge_raw_v", "cal_pd_int_edge_raw_v",
        "cal_start_v", "background_start_v", "background_cal_start_v",
    ],
    "core_displacement": [
        "signal_node_drop_v", "signal_ramp_travel_v", "signal_crossing_steps",
        "reset_node_drop_v", "reset_ramp_travel_v", "reset_crossing_steps", "signal_node_below_vrst_v",
        "node_follow", "start_difference_v", "reset_start_offset_v", "second_reset_step_v",
        "first_node_below_vrst_v", "trim_word", "ramp_slope_v",
        "first_reset_residue_v", "first_reset_edge_raw_v", "pd_int_edge_raw_v", "second_reset_residue_v",
        "second_reset_edge_v", "signal_ramp_below_vstart_v", "reset_ramp_below_vstart_v",
    ],
    "ramp_travel": ["trim_word", "clearance_v", "cmp_low_share"]
    + [f"ramp_travel_{edge}" for edge in range(1, SIGNAL_READ_STEPS + 1)],
    "node_leakage": [
        "leak_level_at_vrst_v", "leak_at_vrst", "leak_reset_at_vrst", "leak_rest_at_vrst",
        "leak_level_below_v", "leak_below_vrst", "leak_reset_below_vrst", "leak_rest_below_vrst",
    ],
    "comparator_noise": ["input_noise_uv", "input_noise_lsb", "stage1_gain_db", "pole_khz"],
}

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BlockRunError(Exception):
    pass


def parse_log(path, names):
    """Read the "name = number" figures of one block run's log."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockRunError(f"no log at {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise BlockRunError(f"{path.name}: {match.group(1)} reads {match.group(2)!r}") from error
            if not math.isfinite(value):
                raise BlockRunError(f"{path.name}: {match.group(1)} is {value}")
            values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockRunError(f"{path.name}: no value for {', '.join(missing)}")
    return values


def run_deck(name, workdir, trim=None):
    """Run one block deck with one thread and keep its log."""
    deck = workdir / f"{name}.sp"
    text = (DECKS / f"{name}.sp").read_text()
    if trim is not None:
        if ".param trim=16\n" not in text:
            raise BlockRunError(f"{name}: the deck takes no trim word")
        text = text.replace(".param trim=16\n", f".param trim={trim}\n")
    deck.write_text(text)
    environment = dict(os.environ, ROOT=str(ROOT))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=environment,
                         capture_output=True, text=True)
    log = workdir / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited with {run.returncode}, see {log}")
    return parse_log(log, FIGURES[name])


# node_integration's window, from 0.5 us after the rst fall to the pd_int fall
WINDOW = 99.5e-6
START_DELAY = 0.5e-6
TEST_CURRENT = 500e-12
BACKGROUND_CURRENT = 399e-12

# where the edge runs take the node around each fall: after the rst fall, before the pd_int fall
AFTER_RESET_FALL = 0.495e-6
BEFORE_PD_INT_FALL = 0.105e-6

# the displacement deck's reads must cross apart by this much travel
MIN_TRAVEL_APART = 5e-3
MAX_SLOPE_FACTOR = 0.05

# the travel run's node must stay this far below the ramp's end
MIN_CLEARANCE = 5e-3

# first edge of core_displacement's slope, 5 us into the signal read
APPROACH_FROM = 5


def edges(figures, temp_c, integration_cap, integration_cal_cap):
    """Node's step at each rst fall, the pd_int fall and the cal_int fall (V, a fall negative).

    The runs take the node 0.1 us before and 0.5 us after each fall, and the
    photocurrent that the node integrates meanwhile is taken out again.
    """
    core = figures["core_displacement"]
    integration = figures["node_integration"]
    dark = dark_current(temp_c)
    current = TEST_CURRENT + dark
    cal_current = fitted_cal_current(integration, integration_cal_cap, 0.0)
    dark_edge = integration["dark_pd_int_edge_raw_v"] + dark * BEFORE_PD_INT_FALL / integration_cap
    both_edges = (integration["cal_pd_int_edge_raw_v"]
                  + (cal_current + dark) * BEFORE_PD_INT_FALL / integration_cal_cap)
    return {
        "first_reset": core["first_reset_edge_raw_v"] + current * AFTER_RESET_FALL / integration_cap,
        "pd_int": core["pd_int_edge_raw_v"] + current * BEFORE_PD_INT_FALL / integration_cap,
        "second_reset": core["second_reset_edge_v"],
        "cal_int": both_edges - dark_edge,
    }


def fitted_cal_current(integration, integration_cal_cap, cal_edge):
    """ICAL from the node's extra fall with ICAL on, less the extra step of the cal_int fall."""
    return (integration["cal_drop_v"] - integration["dark_drop_v"] - cal_edge) * integration_cal_cap / WINDOW


def travel_per_amp(figures, ramp_currents):
    """The travel run's ramp fall at each edge, per ampere of ramp current at its word."""
    run = figures["ramp_travel"]
    if run["clearance_v"] < MIN_CLEARANCE or run["cmp_low_share"] < 0.5:
        raise BlockRunError(f"ramp_travel: the node came within {run['clearance_v']} V of the ramp")
    travel = [0.0] + [run[f"ramp_travel_{edge}"] for edge in range(1, SIGNAL_READ_STEPS + 1)]
    if any(later <= earlier for earlier, later in zip(travel, travel[1:])):
        raise BlockRunError("ramp_travel: the ramp does not fall at every edge")
    word = round(run["trim_word"])
    current = ramp_currents[0] + sum(ramp_currents[1 + bit] for bit in range(5) if (word >> bit) & 1)
    return tuple(volts / current for volts in travel)


def parameters_from(figures, temp_c):
    """Build the model's parameters from the decks' figures.

    Without core_displacement's figures the node follows nothing and both
    reads start alike, which is enough for a first pick of the trim word. The
    ramp's measured travel, the leakage and the comparator's noise are each
    left out when their run is missing.
    """
    ramp = figures["ramp_current"]
    node = figures["node_capacitance"]
    integration = figures["node_integration"]
    core = figures.get("core_displacement")
    leakage = figures.get("node_leakage")
    fixed = ramp["ramp_current_trim0"]
    bit_currents = tuple(ramp[f"ramp_current_bit{bit}"] - fixed for bit in range(5))

    # each probe must sit 25 mV below vrst
    for name, deck in (("ramp_current", ramp), ("node_capacitance", node)):
        if abs(deck["probe_v"] - deck["vrst_v"] + 0.025) > 1e-3:
            raise BlockRunError(f"{name}: probe at {deck['probe_v']} V with vrst at {deck['vrst_v']} V")

    # capacitance from 500 pA more photocurrent, without and with ICAL on the node
    photo = integration["photo_drop_v"] - integration["dark_drop_v"]
    cal_photo = integration["cal_photo_drop_v"] - integration["cal_drop_v"]
    if photo <= 0 or cal_photo <= 0:
        raise BlockRunError(f"node_integration: 500 pA gave node falls of {photo} and {cal_photo} V")
    integration_cap = TEST_CURRENT * WINDOW / photo
    integration_cal_cap = TEST_CURRENT * WINDOW / cal_photo
    offset = integration["dark_drop_v"] - dark_current(temp_c) * WINDOW / integration_cap

    # Current through the reset switch lowers the level the integration starts
    # from. The start levels are taken 0.5 us into the integration, so that
    # part of the fall is taken out again.
    reset_resistance = ((integration["dark_start_v"] - integration["photo_start_v"]) / TEST_CURRENT
                        - START_DELAY / integration_cap)

    # hold leakage at the node's two levels
    if leakage is None:
        leak_at_vrst = leak_below_vrst = 0.0
    else:
        span = leakage["leak_level_below_v"] - leakage["leak_level_at_vrst_v"]
        if abs(span - model.LEAK_SPAN) > 1e-3:
            raise BlockRunError(f"node_leakage: levels {span} V apart, {model.LEAK_SPAN} asked")
        leak_at_vrst = leakage["leak_at_vrst"]
        leak_below_vrst = leakage["leak_below_vrst"]

    cal_edge = 0.0
    travel = ()
    approach = 1.0
    if core is None:
        core = {"node_follow": 0.0, "start_difference_v": 0.0, "second_reset_step_v": 0.0,
                "reset_start_offset_v": ramp["vstart_v"] - ramp["vrst_v"]}
        first_reset_step = 0.0
        slope_factor = 1.0
        follow = 0.0
    else:
        # the cal_int fall's own step, which only conversion A sees
        cal_edge = -edges(figures, temp_c, integration_cap, integration_cal_cap)["cal_int"]

        # The first reset's step is taken against vrst at the reset read, so
        # that vrst's drift between the two resets is part of it.
        start_fall = (TEST_CURRENT + dark_current(temp_c)) * (reset_resistance + START_DELAY / integration_cap)
        first_reset_step = core["first_node_below_vrst_v"] - start_fall

        # the follow is a ratio of differences, so the reads must be far apart
        travel_apart = core["signal_ramp_travel_v"] - core["reset_ramp_travel_v"]
        if travel_apart < MIN_TRAVEL_APART:
            raise BlockRunError(f"core_displacement: the reads' ramp travels differ by {travel_apart} V only")

        # The node's fall over each read holds its leakage too, which the
        # model counts apart, so the leakage's share is taken out of the follow.
        def leak_fall(below_vrst, steps):
            current = leak_at_vrst + (leak_below_vrst - leak_at_vrst) * below_vrst / model.LEAK_SPAN
            return current * steps * CLOCK_PERIOD / node["hold_cap"]
        follow = core["node_follow"] - (
            leak_fall(core["signal_node_below_vrst_v"], core["signal_crossing_steps"])
            - leak_fall(core["second_reset_step_v"], core["reset_crossing_steps"])) / travel_apart

        # The signal read's slope, against the current and capacitance taken
        # at a fixed ramp level, scales every word's step.
        word = round(core["trim_word"])
        bits = sum(bit_currents[bit] for bit in range(5) if (word >> bit) & 1)
        slope_factor = core["ramp_slope_v"] * ramp["ramp_cap"] / ((fixed + bits) * CLOCK_PERIOD)
        if abs(slope_factor - 1.0) > MAX_SLOPE_FACTOR:
            raise BlockRunError(f"core_displacement: ramp slope {core['ramp_slope_v']} V a step is "
                                f"{slope_factor:.4f} times the ramp current's")
        if "ramp_travel" in figures:
            travel = travel_per_amp(figures, (fixed,) + bit_currents)
            if round(figures["ramp_travel"]["trim_word"]) != word:
                raise BlockRunError(f"ramp_travel ran at trim {figures['ramp_travel']['trim_word']}, "
                                    f"core_displacement at {word}")

            # The travel run's node stays far below the ramp. In a read the ramp
            # falls faster as it nears the node, so the travel is scaled to the
            # read's own slope from edge 5 to the signal read's crossing.
            per_step = numpy.asarray(travel) * (fixed + bits)
            crossing_steps = core["signal_crossing_steps"]
            run_slope = (numpy.interp(crossing_steps, numpy.arange(len(per_step)), per_step)
                         - per_step[APPROACH_FROM]) / (crossing_steps - APPROACH_FROM)
            approach = core["ramp_slope_v"] / run_slope
            if abs(approach - 1.0) > MAX_SLOPE_FACTOR:
                raise BlockRunError(f"core_displacement: ramp slope {core['ramp_slope_v']} V a step is "
                                    f"{approach:.4f} times the travel run's")

    comparator = figures.get("comparator_noise")
    parameters = Parameters(
        temp_c=temp_c,
        integration_cap=integration_cap,
        integration_cal_cap=integration_cal_cap,
        hold_cap=node["hold_cap"],
        cal_current=fitted_cal_current(integration, integration_cal_cap, cal_edge),
        integration_offset=offset,
        reset_resistance=reset_resistance,
        hold_current=node["hold_current"],
        ramp_cap=ramp["ramp_cap"],
        ramp_fixed_current=fixed,
        ramp_bit_currents=bit_currents,
        start_offset=core["reset_start_offset_v"],
        node_follow=follow,
        start_difference=core["start_difference_v"],
        first_reset_step=first_reset_step,
        second_reset_step=core["second_reset_step_v"],
        ramp_slope_factor=slope_factor,
        ramp_travel_per_amp=travel,
        leak_at_vrst=leak_at_vrst,
        leak_below_vrst=leak_below_vrst,
        cal_edge=cal_edge,
        comparator_noise=0.0 if comparator is None else comparator["input_noise_uv"] * 1e-6,
        ramp_approach_factor=approach,
    )
    if "trim_word" not in core:
        return parameters

    # cmp falls after the ramp reaches the node by the comparator's delay, which
    # sets the phase at which each read is quantized
    word = round(core["trim_word"])
    _, reset_distance = model.read_distances(parameters, 0.0)
    _, reset_level = model.read_levels(parameters, 0.0)
    static = model.crossing(reset_distance, model.relative_travel(parameters, word, reset_level))
    return replace(parameters, comparator_delay=core["reset_crossing_steps"] - static)


def run_batch(names, workdir, workers, trim=None):
    """Run decks as parallel one-thread ngspice runs, longest first, and read their figures."""
    figures = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_deck, name, workdir, trim if name in WORD_DECKS else None)
                   for name in names}
        for name, future in futures.items():
            figures[name] = future.result()
            print(f"block runs: {name} done", file=sys.stderr)
    return figures


# decks that run at the first pick's word
WORD_DECKS = ("core_displacement", "ramp_travel")


def run_all(workdir, temp_c, workers=1, noise=False):
    """Run every block deck in workdir and read their figures.

    The comparator's noise run is left out unless noise is asked, since it
    moves no noise-free code.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise BlockRunError(f"{variable} is not set")

    # longest run first
    names = ["node_integration", "ramp_current", "node_capacitance", "node_leakage"]
    if noise:
        names.insert(1, "comparator_noise")
    figures = run_batch(names, workdir, workers)

    # read the node and the ramp at the first pick's word
    word = pick_trim(parameters_from(figures, temp_c))
    print(f"block runs: reads at trim {word}", file=sys.stderr)
    figures.update(run_batch(WORD_DECKS, workdir, workers, trim=word))
    for name in WORD_DECKS:
        read_word = figures[name]["trim_word"]
        if abs(read_word - word) > 0.01:
            raise BlockRunError(f"{name}: ran at trim {read_word}, {word} asked")
    return figures


def fit(workdir, temp_c=None, workers=1, noise=False):
    """Block runs at the corner that $SIGNOFF_HEADER gives, and the model's parameters."""
    if temp_c is None:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    return parameters_from(run_all(workdir, temp_c, workers, noise), temp_c)


def read_logs(workdir, optional=("comparator_noise",)):
    """Figures from the logs that a run kept; a log in optional may be missing."""
    workdir = Path(workdir)
    figures = {}
    for name, names in FIGURES.items():
        if name in optional and not (workdir / f"{name}.log").exists():
            continue
        figures[name] = parse_log(workdir / f"{name}.log", names)
    return figures


def refit(workdir, temp_c):
    """Fit again from the logs that a run kept, with no simulation."""
    return parameters_from(read_logs(workdir), temp_c)


# The ramp's first steps are short while its current moves from the dump to the
# capacitor. No read crosses there, so its bow is taken from this edge on.
BOW_FROM = 32


def ramp_bow(parameters, word):
    """Largest distance of the ramp's travel from the line through its ends, in volts."""
    travel = model.ramp_travel(parameters, word)[BOW_FROM:]
    line = travel[0] + (travel[-1] - travel[0]) * numpy.arange(len(travel)) / (len(travel) - 1)
    deviation = travel - line
    return float(deviation[numpy.argmax(numpy.abs(deviation))])


def block_figures(figures, parameters, temp_c):
    """Lines of "name = number" for the block runs' own figures at the model's word."""
    word = pick_trim(parameters)
    step = model.ramp_step(parameters, word)
    lines = []

    # edges and settling residues
    for name, volts in edges(figures, temp_c, parameters.integration_cap, parameters.integration_cal_cap).items():
        lines.append(f"{name}_edge_uv = {volts * 1e6:.2f}")
        lines.append(f"{name}_edge_lsb = {volts / step:.4f}")
    core = figures["core_displacement"]
    lines += [
        f"first_reset_residue_uv = {core['first_reset_residue_v'] * 1e6:.2f}",
        f"second_reset_residue_uv = {core['second_reset_residue_v'] * 1e6:.2f}",
        f"signal_ramp_residue_uv = {-core['signal_ramp_below_vstart_v'] * 1e6:.2f}",
        f"reset_ramp_residue_uv = {-core['reset_ramp_below_vstart_v'] * 1e6:.2f}",
    ]

    # ICAL path: A - B from the integration run beside the model's, both without quantization
    integration = figures["node_integration"]
    for background, with_cal, without in ((0.0, "cal", "dark"), (BACKGROUND_CURRENT, "background_cal", "background")):
        # ICAL through the reset switch lowers A's start, so the start levels count too
        extra = (integration[f"{without}_start_v"] - integration[f"{with_cal}_start_v"]
                 + integration[f"{with_cal}_drop_v"] - integration[f"{without}_drop_v"])
        signal_distance, _ = model.read_distances(parameters, background, False)
        level, _ = model.read_levels(parameters, background, False)
        travel = model.relative_travel(parameters, word, level)
        block = model.crossing(signal_distance + extra, travel) - model.crossing(signal_distance, travel)
        label = f"{round(background * 1e12)}pA"
        lines.append(f"cal_difference_block_{label} = {block:.3f}")
        lines.append(f"cal_difference_model_{label} = "
                     f"{model.exact_calibration_difference(parameters, word, background):.3f}")

    # hold leakage, and the reset switch's share of it
    if "node_leakage" in figures:
        leakage = figures["node_leakage"]
        for level in ("at_vrst", "below_vrst"):
            lines.append(f"leak_{level}_pa = {leakage['leak_' + level] * 1e12:.4f}")
            lines.append(f"leak_reset_{level}_pa = {leakage['leak_reset_' + level] * 1e12:.4f}")
            lines.append(f"leak_rest_{level}_pa = {leakage['leak_rest_' + level] * 1e12:.4f}")
        tight = replace(parameters, leak_at_vrst=0.0, leak_below_vrst=0.0)
        shift = model.exact_code(parameters, 950e-12, word) - model.exact_code(tight, 950e-12, word)
        lines.append(f"leak_code_950pA_lsb = {shift:.4f}")

    # ramp
    if parameters.ramp_travel_per_amp:
        bow = ramp_bow(parameters, word)
        lines.append(f"ramp_bow_uv = {bow * 1e6:.2f}")
        lines.append(f"ramp_bow_lsb = {bow / step:.4f}")
    lines.append(f"node_follow_measured = {core['node_follow']:.6f}")
    if "comparator_noise" in figures:
        lines.append(f"comparator_noise_uv = {figures['comparator_noise']['input_noise_uv']:.3f}")
    return lines


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_s():
    """CPU seconds of this process and of every simulation it ran."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="tonslope model from block runs at one corner")
    parser.add_argument("--workdir", help="folder for the block runs (default: $SIGNOFF_DIR/model)")
    parser.add_argument("--from-logs", action="store_true", help="fit from the logs kept in the folder")
    parser.add_argument("--temp", type=float, help="temperature in C (default: $SIGNOFF_TEMP)")
    parser.add_argument("--ramp-sigma-pct", type=float,
                        help="ramp current mismatch sigma, to print the words picked at 3 sigma either way")
    arguments = parser.parse_args(argv)

    workdir = Path(arguments.workdir or Path(os.environ.get("SIGNOFF_DIR", ".")) / "model")
    temp_c = arguments.temp
    if temp_c is None:
        if "SIGNOFF_TEMP" not in os.environ:
            raise SystemExit("model: give --temp, or run under signoff")
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    try:
        if arguments.from_logs:
            figures = read_logs(workdir)
        else:
            figures = run_all(workdir, temp_c, noise=True)
        parameters = parameters_from(figures, temp_c)
    except BlockRunError as error:
        raise SystemExit(f"model: {error}")
    print(f"block_runs_cpu_s = {children_cpu_s():.1f}")
    for line in block_figures(figures, parameters, temp_c):
        print(line)
    print("model: searching over 400 backgrounds", file=sys.stderr)
    for line in model.report(parameters, arguments.ramp_sigma_pct):
        print(line)
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    sys.exit(main())
