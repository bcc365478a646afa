#!/usr/bin/env python3
"""Crossing runs"""

import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/crossings/crossings.toml"
REPORT = ROOT / "doc/crossings.rst"

CROSSINGS = [
    ("slow_cold", "slow process, 0 C, 1.08 V, slow passives"),
    ("slow_cold_high", "slow process, 0 C, 1.32 V, slow passives"),
    ("fast_hot_low", "fast process, 70 C, 1.08 V, fast passives"),
    ("slow_fast_passives", "slow process, 0 C, 1.08 V, fast passives"),
    ("fast_slow_passives", "fast process, 70 C, 1.32 V, slow passives"),
]
# each block's shortest bench, with the row's mismatch samples where it has them
BENCHES = [
    ("reset_crossing", ["--samples", "20"], "bias levels, comparator offset and delay"),
    ("hold_leakage", [], "node, steering and comparator input"),
    ("comparator_noise", [], "comparator"),
]


def run_bench(bench, options, results):
    """Run one bench at every crossing in turn, since runs of a bench share a folder."""
    for corner, _ in CROSSINGS:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner] + options
        print("crossings: running", " ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        # keep the bench's figures and row lines as printed
        kept = [line.rstrip() for line in done.stdout.splitlines()
                if line.startswith(("row ", f"{bench} "))]
        if done.returncode != 0 or not kept:
            kept.append(f"signoff sim exited with {done.returncode}: {done.stderr.strip()[-500:]}")
        print(f"crossings: {corner} {bench}:", *kept, sep="\n  ", flush=True)
        results[(bench, corner)] = (" ".join(command), kept, done.returncode != 0 or not kept)


def write_report(results):
    lines = [
        "Crossings of the specification's ranges",
        "=======================================",
        "",
        "This file is written by ``benches/crossings.py`` (``make crossings``) from the",
        "runs it lists, with each run's figures and rows as ``signoff sim`` printed them.",
        "Each block's shortest bench runs once at each crossing, with the row's mismatch",
        "samples where it has them.",
        "",
        "The crossings are:",
        "",
    ]
    for corner, words in CROSSINGS:
        lines.append(f"- ``{corner}``: {words}")
    lines += [""]
    for bench, _, blocks in BENCHES:
        title = f"{bench} ({blocks})"
        lines += [title, "-" * len(title), ""]
        for corner, _ in CROSSINGS:
            command, kept, _ = results[(bench, corner)]
            lines += [f"``{command}``::", ""] + [f"   {line}" for line in kept] + [""]
    REPORT.write_text("\n".join(lines))


def main():
    results = {}
    threads = [threading.Thread(target=run_bench, args=(bench, options, results))
               for bench, options, _ in BENCHES]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    write_report(results)
    failed = [f"{bench} at {corner}" for (bench, corner), (_, _, broken) in results.items() if broken]
    print(f"crossings: wrote {REPORT.relative_to(ROOT)} from {len(results)} runs")
    if failed:
        raise SystemExit("crossings: no figures from " + ", ".join(failed))


if __name__ == "__main__":
    main()
