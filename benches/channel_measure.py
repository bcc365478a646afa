"""Channel bench measurements"""

import math

import numpy as np

LSB_PA = 3.90625
STEP_S = 1e-6


class MeasureError(Exception):
    pass


def dark_current_pa(temp_c):
    return 2.0 * 2.0 ** ((temp_c - 70.0) / 10.0)


def ideal_code(photo_pa, temp_c):
    return (photo_pa + dark_current_pa(temp_c)) / LSB_PA


def tolerance_lsb(photo_pa):
    # tolerance is taken at the photocurrent alone, never looser than with dark current
    return 2.0 + 0.025 * photo_pa / LSB_PA


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no table at {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"table {path} has no data")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"table {path} has a line that is not numbers: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"table {path} has rows of the wrong width")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"table {path} has time running backwards")
    return {name: rows[:, index] for index, name in enumerate(names)}


def crossings(time, values, level, rising=True):
    """Times where values cross level, interpolated, in one direction."""
    above = values > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for index in hits:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return times


def sample(time, values, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"sample time {at:g} s lies outside the run")
    return float(np.interp(at, time, values))


def results(table, vddd, bits=8):
    """Codes delivered with valid: (time of valid rise, code)."""
    for name in ["time", "valid"] + [f"code{bit}" for bit in range(bits)]:
        if name not in table:
            raise MeasureError(f"table has no vector {name}")
    time = table["time"]
    threshold = vddd / 2
    delivered = []
    for rise in crossings(time, table["valid"], threshold):
        # read the code in the middle of the one-step valid pulse
        at = rise + STEP_S / 2
        code = 0
        for bit in range(bits):
            if sample(time, table[f"code{bit}"], at) > threshold:
                code |= 1 << bit
        delivered.append((rise, code))
    return delivered


def code_errors(codes, photocurrents_pa, temp_c):
    """Signed code errors in LSB against the ideal code with dark current."""
    if len(codes) != len(photocurrents_pa):
        raise MeasureError(f"{len(codes)} codes for {len(photocurrents_pa)} photocurrents")
    return [code - ideal_code(photo, temp_c) for code, photo in zip(codes, photocurrents_pa)]


def worst_error_ratio(errors, photocurrents_pa):
    """Largest |error| / (2 LSB + 2.5 % of ideal) over the given conversions."""
    if not errors:
        raise MeasureError("no conversions to judge")
    return max(abs(error) / tolerance_lsb(photo) for error, photo in zip(errors, photocurrents_pa))


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("nothing to pick from")
    return max(values, key=abs)


def average_power_uw(time, current, volts, start, stop):
    """Mean supply power between start and stop, from the current the supply delivers."""
    if stop <= start:
        raise MeasureError("power window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("power window lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    integrate = getattr(np, "trapezoid", None) or np.trapz
    power = integrate(i, t) * volts / (stop - start) * 1e6
    if not math.isfinite(power) or power <= 0:
        raise MeasureError(f"supply power {power} uW is not a delivered power")
    return power


def read_displacements(time, run, cmp, node, threshold, start, stop):
    """Node movement from each read's start to its crossing: (start, crossing, volts) per read.

    A read starts where run rises and crosses where cmp first falls below threshold
    before run falls again.
    """
    if stop <= start:
        raise MeasureError("read window is empty")
    rises = [at for at in crossings(time, run, threshold) if start <= at < stop]
    falls = crossings(time, run, threshold, rising=False)
    drops = crossings(time, cmp, threshold, rising=False)
    reads = []
    for rise in rises:
        end = next((at for at in falls if at > rise), stop)
        crossing = next((at for at in drops if rise < at < end), None)
        if crossing is None:
            raise MeasureError(f"the read starting at {rise * 1e6:.1f} us never crosses")
        moved = sample(time, node, crossing) - sample(time, node, rise)
        reads.append((rise, crossing, moved))
    return reads


def nonproportional(dark, middle, full):
    """Deviation of the middle (code, value) pair from the line through dark and full."""
    (dark_code, dark_value), (middle_code, middle_value), (full_code, full_value) = dark, middle, full
    if full_code == dark_code:
        raise MeasureError("the line's two codes are equal")
    slope = (full_value - dark_value) / (full_code - dark_code)
    return middle_value - (dark_value + slope * (middle_code - dark_code))


def reset_residues(time, rst, node, level, threshold, start, stop, before=0.1e-6, step=STEP_S):
    """Node less level just before each rst fall in the window: (fall, volts, change over the last step).

    The change is the residue at the fall less the residue one step earlier,
    so a node still settling shows it.
    """
    if stop <= start:
        raise MeasureError("reset window is empty")
    falls = [at for at in crossings(time, rst, threshold, rising=False) if start <= at < stop]
    if len(falls) != 2:
        raise MeasureError(f"{len(falls)} rst falls in one conversion, 2 expected")
    residues = []
    for fall in falls:
        at = fall - before
        residue = sample(time, node, at) - sample(time, level, at)
        earlier = sample(time, node, at - step) - sample(time, level, at - step)
        residues.append((fall, residue, residue - earlier))
    return residues
