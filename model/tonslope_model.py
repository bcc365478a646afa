"""tonslope model, first part: gain and the power-up search"""

import argparse
import math
import os
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

LSB_CURRENT = 3.90625e-12
CLOCK_PERIOD = 1e-6
INTEGRATION_TIME = 100e-6
SIGNAL_READ_STEPS = 384
RESET_READ_STEPS = 128
CAL_TARGET = 128
CLOSE_MARGIN = 3
CLOSE_PAIRS = 32
TRIM_BITS = 5
UNTRIMMED_WORD = 16


@dataclass(frozen=True)
class Parameters:
    temp_c: float
    integration_cap: float
    integration_cal_cap: float
    hold_cap: float
    cal_current: float
    integration_offset: float
    reset_resistance: float
    hold_current: float
    ramp_cap: float
    ramp_fixed_current: float
    ramp_bit_currents: tuple
    start_offset: float
    node_follow: float
    start_difference: float
    first_reset_step: float
    second_reset_step: float
    ramp_slope_factor: float


def dark_current(temp_c):
    return 2e-12 * 2.0 ** ((temp_c - 70.0) / 10.0)


def ramp_current(parameters, word):
    """Ramp current for a trim word, from the fixed part and each bit's own current."""
    bits = [(word >> bit) & 1 for bit in range(TRIM_BITS)]
    return parameters.ramp_fixed_current + sum(
        on * current for on, current in zip(bits, parameters.ramp_bit_currents))


def ramp_step(parameters, word):
    """Ramp fall per clock, as the reads see it, less the part of it that the held node follows."""
    step = ramp_current(parameters, word) * CLOCK_PERIOD / parameters.ramp_cap * parameters.ramp_slope_factor
    return step * (1.0 - parameters.node_follow)


def signal_drop(parameters, photocurrent, calibrating=False):
    """Node's fall from vrst by the photodiode's current (and ICAL), at the end of the integration.

    The same current flows through the reset switch while the node is reset,
    so the integration starts below the level that the reset read sees.
    """
    current = photocurrent + dark_current(parameters.temp_c)
    cap = parameters.integration_cap
    if calibrating:
        current += parameters.cal_current
        cap = parameters.integration_cal_cap
    reset_drop = current * parameters.reset_resistance
    return reset_drop + current * INTEGRATION_TIME / cap + parameters.integration_offset


def read_count(distance, step, steps):
    """Clock edges at which the ramp is still above the node, up to the read's length."""
    if distance <= 0:
        return 0
    return min(steps, math.ceil(distance / step) - 1)


def read_distances(parameters, photocurrent, calibrating=False):
    """Ramp start less the node at the signal read and at the reset read.

    The first reset leaves the node on the integration capacitance and the
    second on the held node alone, so each has its own step below vrst, and
    the ramp starts the two reads from different precharges.
    """
    reset = parameters.start_offset + parameters.second_reset_step
    signal = (parameters.start_offset + parameters.start_difference + parameters.first_reset_step
              + signal_drop(parameters, photocurrent, calibrating))
    return signal, reset


def read_counts(parameters, photocurrent, word, calibrating=False):
    """Samples with cmp high in the signal read and in the reset read."""
    step = ramp_step(parameters, word)
    signal_distance, reset_distance = read_distances(parameters, photocurrent, calibrating)
    return (read_count(signal_distance, step, SIGNAL_READ_STEPS),
            read_count(reset_distance, step, RESET_READ_STEPS))


def raw_code(parameters, photocurrent, word, calibrating=False):
    """Count of the signal read less that of the reset read, signed and not limited."""
    signal, reset = read_counts(parameters, photocurrent, word, calibrating)
    return signal - reset


def code(parameters, photocurrent, word):
    return min(255, max(0, raw_code(parameters, photocurrent, word)))


def calibration_difference(parameters, word, background=0.0):
    """Conversion A (ICAL on the node) less conversion B (ICAL dumped)."""
    with_cal = raw_code(parameters, background, word, calibrating=True)
    without = raw_code(parameters, background, word)
    return with_cal - without


def search_trim(pair_difference):
    """Power-up search, five bits from the top, as the sequencer runs it.

    pair_difference(word) runs one new pair of conversions at that word and
    gives A - B. A difference within CLOSE_MARGIN of the target is followed
    by more pairs, and the bit is decided on the sum of CLOSE_PAIRS pairs.
    """
    word = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = word | (1 << bit)
        difference = pair_difference(trial)
        if abs(difference - CAL_TARGET) <= CLOSE_MARGIN:
            total = difference + sum(pair_difference(trial) for _ in range(CLOSE_PAIRS - 1))
            keep = total >= CAL_TARGET * CLOSE_PAIRS
        else:
            keep = difference >= CAL_TARGET
        if keep:
            word = trial
    return word


def pick_trim(parameters, background_pa=0.0):
    """Noise-free power-up search."""
    background = background_pa * 1e-12
    return search_trim(lambda word: calibration_difference(parameters, word, background))


def gain_pct(parameters, word):
    """Photocurrent gain against 3.90625 pA per LSB, without quantization."""
    volts_per_amp = INTEGRATION_TIME / parameters.integration_cap + parameters.reset_resistance
    codes_per_amp = volts_per_amp / ramp_step(parameters, word)
    return (codes_per_amp * LSB_CURRENT - 1.0) * 100.0


def untrimmed_gain_pct(parameters):
    return gain_pct(parameters, UNTRIMMED_WORD)


def offset_lsb(parameters, word):
    """Code at zero photocurrent and dark current, without quantization."""
    signal_distance, reset_distance = read_distances(parameters, -dark_current(parameters.temp_c))
    return (signal_distance - reset_distance) / ramp_step(parameters, word)


def exact_code(parameters, photocurrent, word):
    """Code without quantization or limits, for the model's agreement with the transistors."""
    signal_distance, reset_distance = read_distances(parameters, photocurrent)
    return (signal_distance - reset_distance) / ramp_step(parameters, word)


def worst_signed(values):
    """The value of largest magnitude, the first of equals."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    worst = values[0]
    for value in values[1:]:
        if abs(value) > abs(worst):
            worst = value
    return worst


def worst_trimmed_gain_pct(parameters, backgrounds_pa):
    """Gain after the search, worst over steady backgrounds."""
    gains = [gain_pct(parameters, pick_trim(parameters, background)) for background in backgrounds_pa]
    return worst_signed(gains)


def scaled_ramp(parameters, factor):
    """The same part with every ramp current scaled, as a mismatch draw moves it."""
    return replace(parameters,
                   ramp_fixed_current=parameters.ramp_fixed_current * factor,
                   ramp_bit_currents=tuple(current * factor for current in parameters.ramp_bit_currents))


def report(parameters, ramp_sigma_pct=None):
    """Lines of "name = number" for the channel bench and the terminal."""
    word = pick_trim(parameters)
    lines = [
        f"trim_word = {word}",
        f"gain_untrimmed_pct = {untrimmed_gain_pct(parameters):.4f}",
        f"gain_error_raw_pct = {untrimmed_gain_pct(parameters):.4f}",
        f"gain_trimmed_pct = {gain_pct(parameters, word):.4f}",
        f"gain_trimmed_worst_pct = {worst_trimmed_gain_pct(parameters, range(0, 400, 19)):.4f}",
        f"cal_difference_trimmed = {calibration_difference(parameters, word)}",
        f"offset_trimmed_lsb = {offset_lsb(parameters, word):.4f}",
    ]
    for photocurrent_pa in (0, 50, 500, 950):
        lines.append(f"model_code_{photocurrent_pa}pA = {code(parameters, photocurrent_pa * 1e-12, word)}")
        lines.append(f"model_exact_code_{photocurrent_pa}pA = "
                     f"{exact_code(parameters, photocurrent_pa * 1e-12, word):.3f}")
    if ramp_sigma_pct is not None:
        for label, sign in (("minus", -1), ("plus", 1)):
            part = scaled_ramp(parameters, 1.0 + sign * 3.0 * ramp_sigma_pct / 100.0)
            lines.append(f"trim_word_ramp_{label}_3sigma = {pick_trim(part)}")
    for name, value in asdict(parameters).items():
        if name == "ramp_bit_currents":
            lines += [f"ramp_bit{bit}_current = {current:.6e}" for bit, current in enumerate(value)]
        else:
            lines.append(f"{name} = {value:.6e}")
    return lines


def main(argv=None):
    from model import block_runs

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
            parameters = block_runs.refit(workdir, temp_c)
        else:
            parameters = block_runs.fit(workdir, temp_c)
    except block_runs.BlockRunError as error:
        raise SystemExit(f"model: {error}")
    for line in report(parameters, arguments.ramp_sigma_pct):
        print(line)
    if not arguments.from_logs:
        print(f"block_runs_cpu_s = {block_runs.children_cpu_s():.1f}")


if __name__ == "__main__":
    sys.exit(main())
