# tonslope sequencer smoke tests

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "tonslope_sequencer_cosim.so"
DECK = ROOT / "tests" / "cases" / "sequencer_smoke.sp"
SEARCH_DECK = ROOT / "tests" / "cases" / "sequencer_search_smoke.sp"

# expected figures and tolerances
EXPECTED = {
    "first_rst_fall_us": (90.5, 0.02),
    "pd_int_high_us": (123.0, 0.01),
    "integration_us": (100.0, 0.01),
    "signal_read_us": (384.0, 0.01),
    "first_valid_us": (1399.5, 0.02),
    "valid_width_us": (1.0, 0.01),
    "valid_clocks": (2.0, 0.05),
    "first_code": (30.0, 0.01),
    "second_code": (0.0, 0.01),
    "trim_word": (21.0, 0.01),
    "cal_int_high": (0.0, 0.01),
    "calibrated_high": (1.0, 0.01),
}

# the search's trial words, 64 settle clocks and 11 conversions to calibrated
SEARCH_EXPECTED = {
    "trim_pair0": (16.0, 0.01),
    "trim_pair1": (24.0, 0.01),
    "trim_pair2": (20.0, 0.01),
    "trim_pair3": (22.0, 0.01),
    "trim_pair4": (21.0, 0.01),
    "calibrated_us": (7402.5, 0.02),
    "search_trim_word": (21.0, 0.01),
    "search_valid_clocks": (0.0, 0.01),
    "cal_int_clocks": (620.0, 0.5),
}

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def run(command, timeout):
    print("running:", " ".join(str(part) for part in command), flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          timeout=timeout)


@pytest.fixture(scope="module")
def library():
    result = run(["make", "cosim"], timeout=900)
    if result.returncode != 0:
        print(result.stdout[-4000:])
        print(result.stderr[-4000:])
    assert result.returncode == 0, "make cosim failed"
    assert LIBRARY.is_file(), f"{LIBRARY} is missing after make cosim"
    print("library:", LIBRARY, flush=True)
    return LIBRARY


def check_deck(deck, expected):
    result = run(["ngspice", "-b", str(deck.relative_to(ROOT))], timeout=600)
    assert result.returncode == 0, f"ngspice failed:\n{result.stderr[-4000:]}"

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in expected:
            figures[match.group(1)] = match.group(2)

    failures = []
    for name, (wanted, tolerance) in expected.items():
        text = figures.get(name)
        if text is None:
            failures.append(f"{name} missing")
            continue
        try:
            value = float(text)
        except ValueError:
            failures.append(f"{name} unparseable: {text!r}")
            continue
        verdict = "ok" if abs(value - wanted) <= tolerance else "WRONG"
        print(f"{name} = {value:g} (expected {wanted:g}) {verdict}", flush=True)
        if verdict != "ok":
            failures.append(f"{name} = {value:g}, expected {wanted:g}")

    if failures:
        print(result.stdout[-4000:])
    assert not failures, "; ".join(failures)


def test_smoke_deck(library):
    check_deck(DECK, EXPECTED)


def test_search_deck(library):
    check_deck(SEARCH_DECK, SEARCH_EXPECTED)
