"""Block runs for the tonslope model"""

import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model.tonslope_model import CLOCK_PERIOD, Parameters, dark_current, pick_trim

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
    ],
    "core_displacement": [
        "signal_node_drop_v", "signal_ramp_travel_v", "signal_crossing_steps",
        "reset_node_drop_v", "reset_ramp_travel_v", "reset_crossing_steps", "signal_node_below_vrst_v",
        "node_follow", "start_difference_v", "reset_start_offset_v", "second_reset_step_v",
        "first_node_below_vrst_v", "trim_word", "ramp_slope_v",
    ],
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

# the displacement deck's reads must cross apart by this much travel
MIN_TRAVEL_APART = 5e-3
MAX_SLOPE_FACTOR = 0.05


def parameters_from(figures, temp_c):
    """Build the model's parameters from the decks' figures.

    Without core_displacement's figures the node follows nothing and both
    reads start alike, which is enough for a first pick of the trim word.
    """
    ramp = figures["ramp_current"]
    node = figures["node_capacitance"]
    integration = figures["node_integration"]
    core = figures.get("core_displacement")
    fixed = ramp["ramp_current_trim0"]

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
    cal_current = (integration["cal_drop_v"] - integration["dark_drop_v"]) * integration_cal_cap / WINDOW
    offset = integration["dark_drop_v"] - dark_current(temp_c) * WINDOW / integration_cap

    # Current through the reset switch lowers the level the integration starts
    # from. The start levels are taken 0.5 us into the integration, so that
    # part of the fall is taken out again.
    reset_resistance = ((integration["dark_start_v"] - integration["photo_start_v"]) / TEST_CURRENT
                        - START_DELAY / integration_cap)

    if core is None:
        core = {"node_follow": 0.0, "start_difference_v": 0.0, "second_reset_step_v": 0.0,
                "reset_start_offset_v": ramp["vstart_v"] - ramp["vrst_v"]}
        first_reset_step = 0.0
        slope_factor = 1.0
    else:
        # The first reset's step is taken against vrst at the reset read, so
        # that vrst's drift between the two resets is part of it.
        start_fall = (TEST_CURRENT + dark_current(temp_c)) * (reset_resistance + START_DELAY / integration_cap)
        first_reset_step = core["first_node_below_vrst_v"] - start_fall

        # the follow is a ratio of differences, so the reads must be far apart
        travel_apart = core["signal_ramp_travel_v"] - core["reset_ramp_travel_v"]
        if travel_apart < MIN_TRAVEL_APART:
            raise BlockRunError(f"core_displacement: the reads' ramp travels differ by {travel_apart} V only")

        # The signal read's slope, against the current and capacitance taken
        # at a fixed ramp level, scales every word's step.
        word = round(core["trim_word"])
        bits = sum(ramp[f"ramp_current_bit{bit}"] - fixed for bit in range(5) if (word >> bit) & 1)
        slope_factor = core["ramp_slope_v"] * ramp["ramp_cap"] / ((fixed + bits) * CLOCK_PERIOD)
        if abs(slope_factor - 1.0) > MAX_SLOPE_FACTOR:
            raise BlockRunError(f"core_displacement: ramp slope {core['ramp_slope_v']} V a step is "
                                f"{slope_factor:.4f} times the ramp current's")
    return Parameters(
        temp_c=temp_c,
        integration_cap=integration_cap,
        integration_cal_cap=integration_cal_cap,
        hold_cap=node["hold_cap"],
        cal_current=cal_current,
        integration_offset=offset,
        reset_resistance=reset_resistance,
        hold_current=node["hold_current"],
        ramp_cap=ramp["ramp_cap"],
        ramp_fixed_current=fixed,
        ramp_bit_currents=tuple(ramp[f"ramp_current_bit{bit}"] - fixed for bit in range(5)),
        start_offset=core["reset_start_offset_v"],
        node_follow=core["node_follow"],
        start_difference=core["start_difference_v"],
        first_reset_step=first_reset_step,
        second_reset_step=core["second_reset_step_v"],
        ramp_slope_factor=slope_factor,
    )


def run_all(workdir, temp_c, workers=2):
    """Run every block deck in workdir, as parallel one-thread ngspice runs, and read their figures."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise BlockRunError(f"{variable} is not set")

    # longest run first
    names = ["node_integration", "ramp_current", "node_capacitance"]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_deck, name, workdir) for name in names}
        figures = {}
        for name, future in futures.items():
            figures[name] = future.result()
            print(f"block runs: {name} done", file=sys.stderr)

    # read the node at the first pick's word
    word = pick_trim(parameters_from(figures, temp_c))
    figures["core_displacement"] = run_deck("core_displacement", workdir, trim=word)
    read_word = figures["core_displacement"]["trim_word"]
    if abs(read_word - word) > 0.01:
        raise BlockRunError(f"core_displacement: ran at trim {read_word}, {word} asked")
    print(f"block runs: core_displacement done at trim {word}", file=sys.stderr)
    return figures


def fit(workdir, temp_c=None, workers=2):
    """Block runs at the corner that $SIGNOFF_HEADER gives, and the model's parameters."""
    if temp_c is None:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    return parameters_from(run_all(workdir, temp_c, workers), temp_c)


def refit(workdir, temp_c):
    """Fit again from the logs that a run kept, with no simulation."""
    workdir = Path(workdir)
    figures = {name: parse_log(workdir / f"{name}.log", FIGURES[name]) for name in FIGURES}
    return parameters_from(figures, temp_c)


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
