#!/usr/bin/env python3
"""Sequencer reset test"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/tonslope_sequencer.sv"
TESTBENCH = ROOT / "tests/cases/tonslope_sequencer_reset_tb.sv"

FIGURE = re.compile(r"^unknown_outputs = (\d+)$")
WRONG = re.compile(r"^wrong_reset_values = (\d+)$")


class ResetTestError(Exception):
    """The reset test could not run, or its output could not be read."""


def figure(pattern, text):
    values = [int(match.group(1)) for match in map(pattern.match, text.splitlines()) if match]
    if len(values) != 1:
        raise ResetTestError(f"expected one line matching {pattern.pattern}, found {len(values)}")
    return values[0]


def unknown_outputs(text):
    """The count of output bits left unknown, from the testbench's output."""
    if "the search did not finish" in text:
        raise ResetTestError("the search did not finish within the test")
    if "did not read 255" in text:
        raise ResetTestError("the conversion after the search did not read 255")
    return figure(FIGURE, text)


def wrong_reset_values(text):
    """Samples with rst_n low at which the outputs were not the port table's reset values."""
    return figure(WRONG, text)


def simulate(workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    image = workdir / "tonslope_sequencer_reset_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(TESTBENCH)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (workdir / "sequencer_reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"vvp failed with status {result.returncode}:\n{result.stderr[-2000:]}")
    return result.stdout


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="sequencer_reset_"))
    workdir.mkdir(parents=True, exist_ok=True)
    print("sequencer_reset: compiling and running in Icarus", flush=True)
    try:
        text = simulate(workdir)
        for line in text.splitlines():
            if line.startswith("reset:"):
                print(line, flush=True)
        count = unknown_outputs(text)
        wrong = wrong_reset_values(text)
    except ResetTestError as error:
        print(f"sequencer_reset: {error}", file=sys.stderr)
        return 1
    print(f"wrong_reset_values = {wrong}")
    print(f"unknown_outputs = {count}")
    return 1 if count or wrong else 0


if __name__ == "__main__":
    sys.exit(main())
