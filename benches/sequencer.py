#!/usr/bin/env python3
"""Sequencer bench"""

import bisect
import dataclasses
import os
import random
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import tonslope_model as model  # noqa: E402

RTL = ROOT / "rtl/tonslope_sequencer.sv"
TESTBENCH = ROOT / "tests/cases/tonslope_sequencer_tb.sv"

WORDS = 32
STEPS = 667
SETTLE_CLOCKS = 64
FIRST_START = SETTLE_CLOCKS + 1
RESULT_STEP = STEPS - 1
SIGNAL_READ_START = 128
RESET_READ_START = 538
UNTRIMMED_WORD = 16
CONTROLS = ("rst", "pd_int", "pd_clamp", "cal_int", "cal_dump", "ramp_pre", "ramp_run")
IDLE = "1010110"

# host signals of the plan's events
CONVERT, TRIM_LOAD, TRIM_IN = 0, 1, 2

# phases of a conversion: name, steps, rst, photodiode, ramp_pre, ramp_run
PHASES = (
    ("reset", 24, 1, "node", 1, 0),
    ("integrate", 100, 0, "node", 1, 0),
    ("hold", 2, 0, "hold", 1, 0),
    ("settle", 2, 0, "clamp", 0, 0),
    ("signal read", 384, 0, "clamp", 0, 1),
    ("node reset", 24, 1, "clamp", 1, 0),
    ("reset settle", 2, 0, "clamp", 0, 0),
    ("reset read", 128, 0, "clamp", 0, 1),
    ("result", 1, 0, "clamp", 1, 0),
)


class BenchError(Exception):
    """The bench could not run or could not read what the simulator gave."""


@dataclasses.dataclass
class Case:
    name: str
    clocks: int
    convert: int = 0
    trim_load: int = 0
    trim_in: int = 0
    table: dict = dataclasses.field(default_factory=dict)
    overrides: dict = dataclasses.field(default_factory=dict)
    offsets: dict = dataclasses.field(default_factory=dict)
    events: list = dataclasses.field(default_factory=list)
    expect: dict = dataclasses.field(default_factory=dict)


def expected_controls(step, calibrating):
    """Control levels at a step of a conversion, as a string in CONTROLS order."""
    first = 0
    for name, steps, rst, photodiode, ramp_pre, ramp_run in PHASES:
        if step < first + steps:
            break
        first += steps
    else:
        raise ValueError(f"step {step} is past the conversion")
    if name == "reset" and step == 0:
        photodiode = "clamp"
    if name == "hold" and step > first:
        photodiode = "clamp"
    pd_int = photodiode == "node"
    pd_clamp = photodiode == "clamp"
    # ICAL follows the photodiode's switch to the node, or stays at the dump
    if name in ("reset", "integrate"):
        cal_int, cal_dump = calibrating, not calibrating
    elif name == "hold" and step == first:
        cal_int, cal_dump = False, False
    else:
        cal_int, cal_dump = False, True
    levels = (rst, pd_int, pd_clamp, cal_int, cal_dump, ramp_pre, ramp_run)
    return "".join("1" if level else "0" for level in levels)


EXPECTED = {calibrating: [expected_controls(step, calibrating) for step in range(STEPS)]
            for calibrating in (False, True)}


# cases, planned from the model

def model_parameters(**changes):
    """An ideal channel at 27 C."""
    return model.ideal_parameters(**changes)


def model_table(parameters, background=0.0):
    return {(word, calibrating): model.read_counts(parameters, background, word, calibrating)
            for word in range(WORDS) for calibrating in (False, True)}


def fixed_table(counts):
    return {(word, calibrating): counts for word in range(WORDS) for calibrating in (False, True)}


def limited(count, most):
    return min(most, max(0, count))


def played_counts(case, conversion, word, calibrating):
    """The counts that the testbench plays for a conversion, as it picks them."""
    if conversion in case.overrides:
        return case.overrides[conversion]
    signal, reset = case.table.get((word, calibrating), (0, 0))
    offset_signal, offset_reset = case.offsets.get(conversion, (0, 0))
    return limited(signal + offset_signal, 384), limited(reset + offset_reset, 128)


def planned_search(case):
    """The search's word and its number of pairs, as the testbench will play them."""
    pairs = []

    def pair(word):
        conversion = 1 + 2 * len(pairs)
        signal_a, reset_a = played_counts(case, conversion, word, True)
        signal_b, reset_b = played_counts(case, conversion + 1, word, False)
        pairs.append(word)
        return (signal_a - reset_a) - (signal_b - reset_b)
    word = model.search_trim(pair)
    return word, len(pairs)


def search_clocks(pairs, kept=0):
    return FIRST_START + STEPS * (1 + 2 * pairs + kept) + 40


def factor_boundaries(parameters):
    """Ramp scale factors at which the noise-free pick moves from one word to the next."""
    def pick(factor):
        return model.pick_trim(model.scaled_ramp(parameters, factor))
    low, high = 0.80, 1.30
    if pick(low) != WORDS - 1 or pick(high) != 0:
        raise BenchError("the ramp scale span does not reach both ends of the trim range")
    boundaries = []
    for word in range(WORDS - 1):
        # the largest factor that still picks more than word
        below, above = low, high
        while above - below > 1e-7:
            middle = (below + above) / 2
            if pick(middle) > word:
                below = middle
            else:
                above = middle
        boundaries.append((word, below, above))
    return boundaries


def search_cases(parameters):
    """Searches on both sides of every trim step, so that every word 0 to 31 is picked."""
    cases = []
    for word, below, above in factor_boundaries(parameters):
        for side, factor in (("below", below), ("above", above)):
            part = model.scaled_ramp(parameters, factor)
            case = Case(f"search step {word}/{word + 1} {side}, ramp x{factor:.6f}", 0,
                        table=model_table(part))
            case.expect["word"] = model.pick_trim(part)
            case.expect["search"] = True
            _, pairs = planned_search(case)
            case.clocks = search_clocks(pairs)
            cases.append(case)
    words = [case.expect["word"] for case in cases]
    if sorted(set(words)) != list(range(WORDS)) or any(below != above + 1 for below, above in
                                                       zip(words[::2], words[1::2])):
        raise BenchError(f"the searches do not straddle every trim step: {words}")
    return cases


def noisy_cases(parameters, seeds):
    """Searches with seeded noise of about one count rms on each read."""
    cases = []
    for seed in seeds:
        draw = random.Random(seed)
        factor = draw.uniform(0.90, 1.12)
        part = model.scaled_ramp(parameters, factor)
        background = draw.uniform(0.0, 399e-12)
        case = Case(f"noisy search, seed {seed}, ramp x{factor:.4f}, background {background * 1e12:.0f} pA",
                    0, table=model_table(part, background))
        case.offsets = {conversion: (round(draw.gauss(0.0, 1.0)), round(draw.gauss(0.0, 1.0)))
                        for conversion in range(1, 1 + 2 * 5 * model.CLOSE_PAIRS)}
        case.expect["search"] = True
        _, pairs = planned_search(case)
        case.clocks = search_clocks(pairs)
        cases.append(case)
    return cases


def counter_case():
    """Close pair of raw 126 and -2 at the top bit, then far pairs that drop every other bit."""
    table = fixed_table((164, 64))
    table.update({(word, False): (64, 64) for word in range(WORDS)})
    table[(16, True)] = (190, 64)
    table[(16, False)] = (62, 64)
    case = Case("search pair of raw 126 and -2", 0, table=table)
    case.expect["word"] = 16
    case.expect["search"] = True
    _, pairs = planned_search(case)
    case.clocks = search_clocks(pairs)
    return case


def threshold_cases():
    """Close top bit whose 32 pairs sum to the threshold, and to one count below it.

    Every pair reads 127 and a few read 128, so the sum runs 4064 plus their
    number. Every later bit reads 0 and is dropped, so the word is 16 or 0.
    """
    threshold = model.CAL_TARGET * model.CLOSE_PAIRS - model.HALF_STEP_SUM
    cases = []
    for total, word in ((threshold, 16), (threshold - 1, 0)):
        table = fixed_table((64, 64))
        table[(16, True)] = (64 + 127, 64)
        case = Case(f"close search step summing to {total}", 0, table=table)
        high_pairs = total - 127 * model.CLOSE_PAIRS
        case.offsets = {1 + 2 * pair: (1, 0) for pair in range(high_pairs)}
        case.expect["word"] = word
        case.expect["search"] = True
        planned, pairs = planned_search(case)
        if planned != word or pairs != model.CLOSE_PAIRS + 4:
            raise BenchError(f"the threshold case at {total} plans word {planned} in {pairs} pairs")
        case.clocks = search_clocks(pairs)
        cases.append(case)
    return cases


def code_case(parameters):
    """Loaded word, convert held high: the model's codes, the counter's cases, then convert dropped mid-read."""
    word = 15
    photocurrents = [0.0, 3e-12, 50e-12, 123e-12, 250e-12, 500e-12, 777e-12, 950e-12, 996e-12, 1.2e-9, 2e-9]
    overrides = {}
    codes = []
    conversion = 1
    for photocurrent in photocurrents:
        overrides[conversion] = model.read_counts(parameters, photocurrent, word, False)
        codes.append(model.code(parameters, photocurrent, word))
        conversion += 1
    # the counter's cases: 64 up and 65 down, 320 and 64, no crossing and 64, 0 and 128
    for counts, wanted in (((64, 65), 0), ((320, 64), 255), ((384, 64), 255), ((0, 128), 0)):
        overrides[conversion] = counts
        codes.append(wanted)
        conversion += 1
    kept = conversion - 1
    starts = [FIRST_START + STEPS * index for index in range(kept + 1)]
    # drop convert in the last conversion's signal read
    drop = starts[-1] + SIGNAL_READ_START + 100
    case = Case("loaded word, model's codes and the counter's cases, convert dropped mid-read",
                starts[-1] + STEPS + 300, convert=1, trim_load=1, trim_in=word, overrides=overrides,
                events=[(drop, 300, CONVERT, 0)])
    case.expect.update(word=word, search=False, starts=starts, delivered=starts[1:], codes=codes,
                       calibrated_edge=FIRST_START + RESULT_STEP)
    if codes[0] != 0 or max(codes) != 255:
        raise BenchError("the code case has no dark or no overrange conversion")
    return case


def pulse_case(parameters):
    """Loaded word, convert idle, then one convert pulse of one clock."""
    word = 9
    pulse = 1000
    first = pulse + 3
    starts = [FIRST_START, first, first + STEPS]
    case = Case("loaded word, one-clock convert pulse", first + 2 * STEPS + 300, trim_load=1, trim_in=word,
                table=model_table(parameters, 200e-12),
                events=[(pulse, 700, CONVERT, 1), (pulse + 1, 700, CONVERT, 0)])
    case.expect.update(word=word, search=False, starts=starts, delivered=[first + STEPS],
                       codes=[model.code(parameters, 200e-12, word)], calibrated_edge=FIRST_START + RESULT_STEP)
    return case


def reload_case(parameters):
    """Loaded word, convert high, then trim_load falls and rises again with a new word mid-conversion."""
    first_word, second_word = 21, 12
    starts = [FIRST_START + STEPS * index for index in range(5)]
    fall = starts[2] + 100
    events = [(fall, 250, TRIM_LOAD, 0), (fall + 10, 250, TRIM_IN, second_word),
              (fall + 20, 250, TRIM_LOAD, 1), (starts[4] + 200, 250, CONVERT, 0)]
    case = Case("trim_load raised again mid-conversion", starts[-1] + STEPS + 100, convert=1, trim_load=1,
                trim_in=first_word, table=model_table(parameters, 300e-12), events=events)
    code_first = model.code(parameters, 300e-12, first_word)
    code_second = model.code(parameters, 300e-12, second_word)
    case.expect.update(word=second_word, search=False, starts=starts, delivered=[starts[1], starts[3], starts[4]],
                       codes=[code_first, code_second, code_second], calibrated_edge=FIRST_START + RESULT_STEP,
                       reload_edge=fall + 20 + 3)
    return case


def served_case(parameters):
    """Search at the end of the trim range, where no step is close, with convert raised and dropped during it."""
    background = 250e-12
    for factor in (1.25, 1.3, 0.8):
        part = model.scaled_ramp(parameters, factor)
        case = Case(f"convert pulse during the search, ramp x{factor}", 0, table=model_table(part, background))
        word, pairs = planned_search(case)
        if pairs == model.TRIM_BITS:
            break
    else:
        raise BenchError("no ramp scale gives a search without close steps")
    case.events = [(2000, 500, CONVERT, 1), (2003, 500, CONVERT, 0)]
    case.clocks = search_clocks(pairs, kept=1) + 300
    last = FIRST_START + STEPS * (1 + 2 * pairs)
    starts = [FIRST_START + STEPS * index for index in range(2 + 2 * pairs)]
    case.expect.update(word=model.pick_trim(part), search=True, starts=starts, delivered=[last],
                       codes=[model.code(part, background, word)])
    return case


def plan_cases():
    parameters = model_parameters()
    cases = [code_case(parameters), pulse_case(parameters), reload_case(parameters),
             served_case(parameters), counter_case()]
    cases += threshold_cases()
    cases += search_cases(parameters)
    cases += noisy_cases(parameters, seeds=(1, 2, 3, 4))
    return cases


def plan_text(cases, indices):
    lines = []
    for index in indices:
        case = cases[index]
        lines.append(f"{index} {case.clocks} {case.convert} {case.trim_load} {case.trim_in} "
                     f"{len(case.overrides)} {len(case.offsets)} {len(case.events)}")
        for word in range(WORDS):
            for calibrating in (False, True):
                signal, reset = case.table.get((word, calibrating), (0, 0))
                lines.append(f"{signal} {reset}")
        for conversion, (signal, reset) in sorted(case.overrides.items()):
            lines.append(f"{conversion} {signal} {reset}")
        for conversion, (signal, reset) in sorted(case.offsets.items()):
            lines.append(f"{conversion} {signal} {reset}")
        for edge, offset, signal, value in sorted(case.events):
            lines.append(f"{edge} {offset} {signal} {value}")
    return "\n".join(lines) + "\n"


# output of the testbench, and its checks

@dataclasses.dataclass
class State:
    controls: str
    trim: int
    valid: int
    calibrated: int
    code: int


@dataclasses.dataclass
class Run:
    clocks: int
    edges: list = dataclasses.field(default_factory=list)
    states: list = dataclasses.field(default_factory=list)
    plays: list = dataclasses.field(default_factory=list)
    unknown: list = dataclasses.field(default_factory=list)
    ended: bool = False


def parse_output(text, count):
    """Runs of each case from the testbench's lines; anything unread is an error."""
    runs = {}
    current = None
    current_index = None
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or (line.endswith(")") and "$finish called at" in line):
            continue
        try:
            kind = fields[0]
            if kind == "c" and len(fields) == 2:
                index = int(fields[1])
                if index in runs or not 0 <= index < count:
                    raise ValueError("case out of order")
                current = runs[index] = Run(clocks=0)
                current_index = index
            elif kind == "s" and len(fields) == 7 and current is not None:
                edge = int(fields[1])
                controls = fields[2]
                if len(controls) != 7:
                    raise ValueError("controls")
                values = fields[3:7]
                if any(character not in "01" for character in controls + fields[4] + fields[5]) \
                        or not (values[0].isdigit() and values[3].isdigit()):
                    current.unknown.append((edge, " ".join(fields[2:])))
                    continue
                current.edges.append(edge)
                current.states.append(State(controls, int(values[0]), int(values[1]), int(values[2]),
                                            int(values[3])))
            elif kind == "p" and len(fields) == 7 and current is not None:
                current.plays.append(tuple(int(field) for field in fields[1:]))
            elif kind == "e" and len(fields) == 3 and current is not None:
                if int(fields[1]) != current_index:
                    raise ValueError("end of another case")
                current.clocks = int(fields[2])
                current.ended = True
                current = None
            elif kind == "done" and len(fields) == 1:
                done = True
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise BenchError(f"line {number} of the simulator's output is not understood ({error}): {line!r}")
    if not done:
        raise BenchError("the simulator's output ends before the testbench finished")
    missing = [index for index in range(count) if index not in runs or not runs[index].ended]
    if missing:
        raise BenchError(f"the simulator's output lacks cases {missing}")
    return runs


def state_at(run, edge):
    position = bisect.bisect_right(run.edges, edge) - 1
    if position < 0:
        raise BenchError(f"no state logged at or before edge {edge}")
    return run.states[position]


def changes(run, first, last, key):
    """(edge, value) where key(state) changes, for edges first < edge < last."""
    found = []
    position = bisect.bisect_right(run.edges, first)
    previous = key(state_at(run, first))
    while position < len(run.edges) and run.edges[position] < last:
        value = key(run.states[position])
        if value != previous:
            found.append((run.edges[position], value))
            previous = value
        position += 1
    return found


@dataclasses.dataclass
class Conversion:
    start: int
    calibrating: bool
    trim: int
    counts: tuple = None
    delivered: bool = False
    code: int = None


def check_case(case, run):
    """Failures of one case: phases, overlaps, codes, search and host behaviour."""
    failures = []

    def fail(message):
        failures.append(f"{case.name}: {message}")

    for edge, text in run.unknown:
        fail(f"unknown output at edge {edge}: {text}")
    if not run.states or run.edges[0] != 0:
        fail("no state at the release of rst_n")
        return failures
    if run.clocks != case.clocks:
        fail(f"ran {run.clocks} clocks, planned {case.clocks}")

    # reset values at the release
    first = run.states[0]
    if (first.controls, first.trim, first.valid, first.calibrated, first.code) != (IDLE, UNTRIMMED_WORD, 0, 0, 0):
        fail(f"reset values {first}")

    # overlaps at every clock, one failure a pair of switches
    for first_name, second_name in (("pd_int", "pd_clamp"), ("cal_int", "cal_dump")):
        first_bit, second_bit = CONTROLS.index(first_name), CONTROLS.index(second_name)
        both = [edge for edge, state in zip(run.edges, run.states)
                if state.controls[first_bit] == "1" and state.controls[second_bit] == "1"]
        if both:
            fail(f"{first_name} and {second_name} both high, first at edge {both[0]}, {len(both)} times in all")

    # conversions start one step before pd_int rises
    pd_int = CONTROLS.index("pd_int")
    rises = [edge for edge, value in changes(run, 0, run.clocks + 1, lambda state: state.controls[pd_int])
             if value == "1"]
    conversions = []
    for rise in rises:
        start = rise - 1
        calibrating = state_at(run, rise).controls[CONTROLS.index("cal_int")] == "1"
        conversions.append(Conversion(start, calibrating, state_at(run, start).trim))
    complete = [conversion for conversion in conversions if conversion.start + STEPS <= run.clocks]

    # every step of each complete conversion against the phase table, one failure a case
    off_table = []
    for index, conversion in enumerate(complete):
        wanted = EXPECTED[conversion.calibrating]
        found = [(conversion.start, state_at(run, conversion.start).controls)]
        found += changes(run, conversion.start, conversion.start + STEPS, lambda state: state.controls)
        wanted_changes = [(conversion.start + step, wanted[step]) for step in range(STEPS)
                          if step == 0 or wanted[step] != wanted[step - 1]]
        mismatch = None
        if found != wanted_changes:
            for step in range(STEPS):
                got = state_at(run, conversion.start + step).controls
                if got != wanted[step]:
                    mismatch = (step, got)
                    break
        if mismatch:
            step, got = mismatch
            off_table.append(f"conversion {index} from edge {conversion.start}: controls {got} at step {step}, "
                             f"expected {wanted[step]} ({','.join(CONTROLS)})")
    if off_table:
        fail(f"{len(off_table)} of {len(complete)} conversions off the phase table, the first {off_table[0]}")

    # idle controls outside conversions, and no conversion inside another
    windows = [(conversion.start, conversion.start + STEPS) for conversion in conversions]
    for (start, end), (next_start, _) in zip(windows, windows[1:]):
        if next_start < end:
            fail(f"conversion from edge {next_start} starts inside the one from edge {start}")
    bounds = [0] + [edge for window in windows for edge in window] + [run.clocks + 1]
    for start, end in zip(bounds[::2], bounds[1::2]):
        if start >= end:
            continue
        idle = [state_at(run, start).controls]
        idle += [controls for _, controls in changes(run, start, end, lambda state: state.controls)]
        if any(controls != IDLE for controls in idle):
            fail(f"controls not idle between edges {start} and {end}")

    # the counts played in each read
    by_start = {conversion.start: conversion for conversion in conversions}
    reads = {}
    for edge, number, reset_read, calibrating, word, count in run.plays:
        reads.setdefault(number, {})[reset_read] = (edge, calibrating, word, count)
    for number, conversion in enumerate(complete):
        read = reads.get(number, {})
        if set(read) != {0, 1}:
            fail(f"conversion {number} from edge {conversion.start} was not read twice")
            continue
        (signal_edge, _, _, signal), (reset_edge, _, _, reset) = read[0], read[1]
        if (signal_edge - conversion.start, reset_edge - conversion.start) != (SIGNAL_READ_START,
                                                                              RESET_READ_START):
            fail(f"conversion {number}: reads started at steps {signal_edge - conversion.start} "
                 f"and {reset_edge - conversion.start}")
        # the testbench takes the word at each read's start
        wanted = (played_counts(case, number, state_at(run, signal_edge).trim, conversion.calibrating)[0],
                  played_counts(case, number, state_at(run, reset_edge).trim, conversion.calibrating)[1])
        if (signal, reset) != wanted:
            fail(f"conversion {number}: the testbench played {signal} and {reset}, the plan {wanted}")
        conversion.counts = (signal, reset)

    # valid for one clock in the result step, and the code limited from the counts
    for edge, value in changes(run, 0, run.clocks + 1, lambda state: state.valid):
        if value != 1:
            continue
        conversion = by_start.get(edge - RESULT_STEP)
        if conversion is None:
            fail(f"valid at edge {edge} outside a result step")
            continue
        if state_at(run, edge + 1).valid != 0 and edge + 1 <= run.clocks:
            fail(f"valid longer than one clock at edge {edge}")
        conversion.delivered = True
        conversion.code = state_at(run, edge).code
        if conversion.counts is not None:
            raw = conversion.counts[0] - conversion.counts[1]
            if conversion.code != min(255, max(0, raw)):
                fail(f"code {conversion.code} at edge {edge} for counts {conversion.counts[0]} up "
                     f"and {conversion.counts[1]} down")
        for other_edge, _ in changes(run, conversion.start, edge, lambda state: state.trim):
            fail(f"trim changed at edge {other_edge} inside the delivered conversion from edge {conversion.start}")
    delivered = [conversion for conversion in conversions if conversion.delivered]

    # settle count and the power-up conversion
    if not conversions or conversions[0].start != FIRST_START:
        fail(f"first conversion at edge {conversions[0].start if conversions else None}, "
             f"expected {FIRST_START} after {SETTLE_CLOCKS} settle clocks")
    elif conversions[0].delivered:
        fail("the power-up conversion was delivered")

    calibrated_rises = [edge for edge, value in changes(run, 0, run.clocks + 1, lambda state: state.calibrated)
                        if value == 1]
    calibrated_falls = [edge for edge, value in changes(run, 0, run.clocks + 1, lambda state: state.calibrated)
                        if value == 0]
    if len(calibrated_rises) != 1 or calibrated_falls:
        fail(f"calibrated rose at {calibrated_rises} and fell at {calibrated_falls}")
        return failures
    calibrated_edge = calibrated_rises[0]
    if any(conversion.delivered and conversion.start + RESULT_STEP < calibrated_edge
           for conversion in conversions):
        fail("a conversion was delivered before calibrated rose")

    expect = case.expect
    trim_changes = changes(run, 0, run.clocks + 1, lambda state: state.trim)
    final_trim = state_at(run, run.clocks).trim
    if expect.get("search"):
        check_search(case, run, conversions, calibrated_edge, trim_changes, fail)
    else:
        if any(conversion.calibrating for conversion in conversions):
            fail("a conversion with ICAL on the node without a search")
        if trim_changes[:1] != [(FIRST_START, case.trim_in)]:
            fail(f"trim changes {trim_changes[:2]}, expected {case.trim_in} at edge {FIRST_START}")
        reload = expect.get("reload_edge")
        later = [change for change in trim_changes[1:] if change != (reload, expect.get("word"))]
        if later:
            fail(f"trim changed at {later}")

    if "word" in expect and final_trim != expect["word"]:
        fail(f"final trim word {final_trim}, the model's pick {expect['word']}")
    if "calibrated_edge" in expect and calibrated_edge != expect["calibrated_edge"]:
        fail(f"calibrated rose at edge {calibrated_edge}, expected {expect['calibrated_edge']}")
    if "starts" in expect:
        starts = [conversion.start for conversion in conversions]
        if starts != expect["starts"]:
            fail(f"conversions started at {starts}, expected {expect['starts']}")
    if "delivered" in expect:
        got = [conversion.start for conversion in delivered]
        if got != expect["delivered"]:
            fail(f"delivered the conversions from {got}, expected {expect['delivered']}")
    if "codes" in expect:
        got = [conversion.code for conversion in delivered]
        if got != expect["codes"]:
            fail(f"codes {got}, the model's {expect['codes']}")
    return failures


def check_search(case, run, conversions, calibrated_edge, trim_changes, fail):
    """The search's pairs, trim word and calibrated, against the model's search on what was played."""
    searched = [conversion for conversion in conversions[1:] if conversion.start + RESULT_STEP <= calibrated_edge]
    if len(searched) % 2:
        fail(f"{len(searched)} search conversions, not a whole number of pairs")
        return
    if searched and calibrated_edge != searched[-1].start + RESULT_STEP:
        fail(f"calibrated rose at edge {calibrated_edge}, not in the last pair's result step")
    if state_at(run, conversions[0].start).trim != UNTRIMMED_WORD:
        fail("trim not 16 in the power-up conversion")
    words = []
    queue = list(zip(searched[::2], searched[1::2]))
    broken = []

    def pair(word):
        words.append(word)
        if not queue:
            broken.append(f"the model's search asks a pair at word {word} after the last")
            return model.CAL_TARGET
        first, second = queue.pop(0)
        if not first.calibrating or second.calibrating:
            broken.append(f"pair from edge {first.start} is not ICAL on, then off")
        if (first.trim, second.trim) != (word, word):
            broken.append(f"pair from edge {first.start} at words {first.trim} and {second.trim}, "
                          f"the model's search asks {word}")
        if first.counts is None or second.counts is None:
            broken.append(f"pair from edge {first.start} has no counts")
            return model.CAL_TARGET
        return (first.counts[0] - first.counts[1]) - (second.counts[0] - second.counts[1])

    word = model.search_trim(pair)
    for message in broken[:3]:
        fail(message)
    if queue:
        fail(f"{len(queue)} pairs past the model's search")
    at_calibrated = state_at(run, calibrated_edge).trim
    if at_calibrated != word:
        fail(f"trim {at_calibrated} when calibrated rose, the model's search on the same pairs gives {word}")
    if any(edge > calibrated_edge for edge, _ in trim_changes):
        fail("trim changed after calibrated rose")
    early = [edge for edge, _ in trim_changes if edge < (searched[0].start if searched else calibrated_edge)]
    if early:
        fail(f"trim left 16 at edge {early[0]}, before the search's first pair")


def check(cases, text, report=False):
    runs = parse_output(text, len(cases))
    failures = []
    for index, case in enumerate(cases):
        found = check_case(case, runs[index])
        failures += found
        if report:
            run = runs[index]
            print(f"sequencer: {case.name}: {len(run.plays) // 2} conversions, "
                  f"trim {state_at(run, run.clocks).trim}, {len(found)} failures", flush=True)
    return failures


def simulate(cases, workdir, jobs=1):
    """Run the cases in Icarus, in jobs parallel runs of about equal length; their output joined."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    image = workdir / "tonslope_sequencer_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(TESTBENCH)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stderr}")

    # share the cases out, longest first, each to the run with the fewest clocks so far
    shares = [[] for _ in range(jobs)]
    for index in sorted(range(len(cases)), key=lambda index: -cases[index].clocks):
        min(shares, key=lambda share: sum(cases[other].clocks for other in share)).append(index)

    started = []
    for job, share in enumerate(shares):
        if not share:
            continue
        plan = workdir / f"plan{job}.txt"
        plan.write_text(plan_text(cases, sorted(share)))
        log = open(workdir / f"sequencer{job}.log", "w+")
        process = subprocess.Popen(["vvp", "-n", str(image), f"+plan={plan}"], stdout=log,
                                   stderr=subprocess.STDOUT, text=True)
        started.append((process, log))
    texts = []
    for process, log in started:
        status = process.wait()
        log.seek(0)
        text = log.read()
        log.close()
        if status != 0 or "FATAL" in text:
            raise BenchError(f"vvp failed with status {status} ({log.name}):\n{text[-2000:]}")
        if not text.rstrip().splitlines() or "done" not in text.splitlines():
            raise BenchError(f"vvp ended early ({log.name})")
        texts.append("\n".join(line for line in text.splitlines() if line != "done"))
    return "\n".join(texts) + "\ndone\n"


def main():
    started = time.time()
    print("sequencer: planning cases from the model", flush=True)
    cases = plan_cases()
    clocks = sum(case.clocks for case in cases)
    print(f"sequencer: {len(cases)} cases, {clocks} clocks", flush=True)
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="sequencer_"))
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        print(f"sequencer: simulating in Icarus, logs in {workdir}", flush=True)
        text = simulate(cases, workdir)
        print("sequencer: checking", flush=True)
        failures = check(cases, text, report=True)
    except BenchError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    words = sorted({case.expect["word"] for case in cases if "word" in case.expect and case.expect.get("search")})
    print(f"searched_words = {len(words)}")
    print(f"cases = {len(cases)}")
    print(f"clocks = {clocks}")
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"seconds = {time.time() - started:.1f}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
