#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
import channel_measure as measure  # noqa: E402
from model import block_runs  # noqa: E402
from model import tonslope_model as model  # noqa: E402

CORNERS = {"tt": 27.0, "slow_cold": 0.0, "fast_hot": 70.0}
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
PHOTOCURRENTS_PA = dict(zip(channel.LABELS, channel.PHOTOCURRENTS_PA))
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
SIZE = (6.0, 3.6)
DPI = 90


def figures(path):
    """The "name = number" lines of a bench's log."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def corner_model(spec, corner):
    """The model refitted from the block-run logs that the model bench kept, and its word."""
    parameters = block_runs.refit(spec / "model" / corner / "model", CORNERS[corner])
    return parameters, model.pick_trim(parameters)


def transfer(spec, output):
    print(f"plots: transfer curve into {output}")
    figure, (curve, error) = plt.subplots(2, 1, figsize=(6.0, 5.4), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for corner in CORNERS:
        parameters, word = corner_model(spec, corner)
        currents, codes = model.transfer_curve(parameters, word)
        ideal = numpy.array([model.ideal_code(parameters, current) for current in currents])
        curve.plot(currents * 1e12, codes, color=COLOURS[corner], label=f"{corner}, model, trim {word}")
        error.plot(currents * 1e12, codes - ideal, color=COLOURS[corner])

        # codes of the transistor runs, against the ideal with the corner's dark current
        log = figures(spec / "channel" / corner / "command.log")
        photocurrents = numpy.array(list(PHOTOCURRENTS_PA.values())) * 1e-12
        measured = numpy.array([log[f"code_{label}"] for label in PHOTOCURRENTS_PA])
        expected = numpy.array([model.ideal_code(parameters, current) for current in photocurrents])
        curve.plot(photocurrents * 1e12, measured, "o", color=COLOURS[corner], markerfacecolor="none",
                   label=f"{corner}, transistors")
        error.plot(photocurrents * 1e12, measured - expected, "o", color=COLOURS[corner], markerfacecolor="none")

    tolerance = 2.0 + 0.025 * numpy.linspace(0.0, 256.0, 50)
    for sign in (1, -1):
        error.plot(numpy.linspace(0.0, 1000.0, 50), sign * tolerance, ":", color="grey")
    curve.plot([0, 1000], [0, 256], ":", color="grey", label="ideal, 3.90625 pA per LSB")
    curve.set_ylabel("code")
    curve.set_ylim(0, 260)
    curve.grid(alpha=0.3)
    curve.legend(fontsize=7, loc="upper left")
    error.set_xlabel("photocurrent (pA)")
    error.set_ylabel("code less ideal (LSB)")
    error.set_xlim(0, 1000)
    error.set_ylim(-9, 9)
    error.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def nonlinearity(spec, output):
    print(f"plots: INL into {output}")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        parameters, word = corner_model(spec, corner)
        currents, codes = model.transfer_curve(parameters, word)
        line = codes[0] + (codes[-1] - codes[0]) * currents / currents[-1]
        axes.plot(currents * 1e12, codes - line, color=COLOURS[corner], label=f"{corner}, trim {word}")
    axes.axhline(0.0, color="grey", linewidth=0.5)
    axes.set_xlabel("photocurrent (pA)")
    axes.set_ylabel("INL, endpoint line (LSB)")
    axes.set_xlim(0, 1000)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def read_table(path):
    """Columns of an ngspice wrdata table with vector names."""
    with open(path) as table:
        names = table.readline().split()
    data = numpy.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"plots: {path} has {data.shape} values for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def conversion_window(table, vdd, kept=channel.MIDDLE):
    """Start and stop of a kept conversion of the channel run, which ends at its valid pulse."""
    ends = measure.crossings(table["time"], table["v(valid_logic)"], vdd / 2)
    if len(ends) <= kept:
        raise SystemExit(f"plots: {len(ends)} valid pulses, conversion {kept + 1} wanted")
    stop = ends[kept] + 2e-6
    return stop - 669e-6, stop


def conversion(spec, output, corner="tt", run="run"):
    """The channel run's conversion at 500 pA."""
    path = spec / "channel" / corner / run / "channel.dat"
    print(f"plots: conversion from {path} into {output}")
    table = read_table(path)
    time = table["time"]
    vdd = numpy.max(table["v(rst)"])
    start, stop = conversion_window(table, vdd)
    window = (time >= start) & (time <= stop)
    microseconds = (time[window] - start) * 1e6

    figure, (analog, digital) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True,
                                             gridspec_kw={"height_ratios": [3, 2]})
    vrst = table["v(xchannel.vrst)"][window]
    analog.plot(microseconds, (table["v(xchannel.ramp)"][window] - vrst) * 1e3, label="ramp")
    analog.plot(microseconds, (table["v(xchannel.xcore.int)"][window] - vrst) * 1e3, label="int")
    analog.set_ylabel("less vrst (mV)")
    analog.set_ylim(-80, 20)
    analog.grid(alpha=0.3)
    analog.legend(fontsize=7, loc="lower left")

    names = ["rst", "pd_int", "pd_clamp", "cal_int", "ramp_pre", "ramp_run", "cmp"]
    for index, name in enumerate(names):
        level = len(names) - 1 - index
        digital.plot(microseconds, level * 1.5 + table[f"v({name})"][window] / vdd, color="black", linewidth=0.8)
    digital.set_yticks([(len(names) - 1 - index) * 1.5 + 0.5 for index in range(len(names))])
    digital.set_yticklabels(names, fontsize=7)
    digital.set_xlabel("time from the conversion's start (us)")
    digital.set_xlim(0, 669)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a signoff run of tonslope.toml")
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/tonslope/spec"),
                        help="the run's spec folder (default: the last signoff run's)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    spec = Path(arguments.spec)
    out = Path(arguments.out)
    try:
        transfer(spec, out / "transfer_curve.png")
        nonlinearity(spec, out / "inl.png")
        conversion(spec, out / "conversion.png")
    except (OSError, KeyError, block_runs.BlockRunError) as error:
        raise SystemExit(f"plots: {error}")


if __name__ == "__main__":
    sys.exit(main())
