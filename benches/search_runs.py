#!/usr/bin/env python3
"""Search runs on transistors"""

import argparse
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/search/search.toml"
REPORT = ROOT / "doc/search.rst"
CORNERS = ["tt", "slow_cold", "fast_hot"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def log_figures(corner):
    """The figures that the search bench printed at a corner."""
    log = ROOT / f"build/signoff/search_{corner}/spec/search/{corner}/command.log"
    figures = {}
    if log.exists():
        for line in log.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = match.group(2)
    return figures


def run_corner(corner, results, simulate=True):
    """One corner in its own folder, so that the corners run side by side."""
    command = ["signoff", "sim", CONFIG, "search", "--corner", corner, "--out", f"build/signoff/search_{corner}"]
    status = 0
    if simulate:
        print("search: running", " ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        status = done.returncode
    figures = log_figures(corner)
    broken = status != 0 or "search_trim_word" not in figures
    if broken:
        print(f"search: {corner} gave no word, signoff sim exited with {status}", flush=True)
    else:
        print(f"search: {corner}: word {figures['search_trim_word']}, model {figures['model_trim_word']}", flush=True)
    results[corner] = (" ".join(command), figures, broken)


def model_steps(figures):
    """Each step's trial word and A - B in the model's search, one pair a step."""
    steps = []
    pair = 1
    while f"model_trial_{pair}" in figures:
        word = figures[f"model_trial_{pair}"]
        if not steps or steps[-1][0] != word:
            steps.append((word, figures[f"model_difference_{pair}"]))
        pair += 1
    return steps


def write_report(results):
    lines = [
        "Power-up search on transistors",
        "==============================",
        "",
        "This file is written by ``benches/search_runs.py`` (``make search``) from the runs",
        "it names. Each run fits the model from its block runs at the corner, then lets the",
        "sequencer search its own trim word in the whole channel (the extracted core, the",
        "bias and the ramp from their schematics) with no photocurrent beside the dark",
        "current. Its cosimulation library decides every step on one pair, because a",
        "transient run is noise-free and the repeats of a close step would all read the",
        "same difference.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Model's trial words",
        "     - Model's A − B",
        "     - Trial words on transistors",
        "     - Model's word",
        "     - Word on transistors",
        "     - calibrated at (µs)",
        "     - CPU (s)",
    ]
    for corner in CORNERS:
        _, figures, broken = results[corner]
        if broken:
            lines += [f"   * - {corner}", "     - no result"] + ["     -"] * 6
            continue
        steps = model_steps(figures)
        model_trials = ", ".join(word for word, _ in steps)
        differences = ", ".join(difference for _, difference in steps)
        trials = ", ".join(figures[f"search_trial_{pair}"] for pair in range(1, 6))
        lines += [f"   * - {corner}", f"     - {model_trials}", f"     - {differences}", f"     - {trials}",
                  f"     - {figures['model_trim_word']}", f"     - {figures['search_trim_word']}",
                  f"     - {figures['calibrated_us']}", f"     - {figures['cpu_s']}"]
    lines += ["", "Commands::", ""] + [f"   {results[corner][0]}" for corner in CORNERS] + [""]
    REPORT.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="the power-up search on transistors at each corner")
    parser.add_argument("--report-only", action="store_true", help="write the record from the runs' logs")
    arguments = parser.parse_args()
    results = {}
    threads = [threading.Thread(target=run_corner, args=(corner, results, not arguments.report_only))
               for corner in CORNERS]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    write_report(results)
    print(f"search: wrote {REPORT.relative_to(ROOT)}")
    failed = [corner for corner in CORNERS if results[corner][2]]
    if failed:
        raise SystemExit("search: no word at " + ", ".join(failed))


if __name__ == "__main__":
    main()
