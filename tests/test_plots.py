"""Datasheet plot script tests"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import plots  # noqa: E402


def test_figures_read_named_numbers(tmp_path):
    print("checking the log reader")
    log = tmp_path / "command.log"
    log.write_text("block runs: done\ncode_500pA = 129\ncode_950pA = 245\ntrim_word = x\n")
    assert plots.figures(log) == {"code_500pA": 129.0, "code_950pA": 245.0}
    with pytest.raises(OSError):
        plots.figures(tmp_path / "missing.log")


def test_garbled_table_fails(tmp_path):
    print("checking that a table with a missing column or no valid pulse fails")
    table = tmp_path / "channel.dat"
    table.write_text(" time v(rst) v(valid_logic)\n 0 1.2 0\n 1e-6 1.2\n")
    with pytest.raises((SystemExit, ValueError)):
        plots.read_table(table)
    spec = tmp_path / "spec"
    folder = spec / "channel" / "tt" / "run"
    folder.mkdir(parents=True)
    rows = [f" {index * 1e-6:.6e} 0 1.2 0 0 0 0 0 0 0.37 0.38 0.37" for index in range(800)]
    names = " time v(valid_logic) v(rst) v(pd_int) v(pd_clamp) v(cal_int) v(ramp_pre) v(ramp_run) v(cmp)"
    (folder / "channel.dat").write_text(names + " v(xchannel.vrst) v(xchannel.ramp) v(xchannel.xcore.int)\n"
                                        + "\n".join(rows) + "\n")
    with pytest.raises(SystemExit):
        plots.conversion(spec, tmp_path / "conversion.png")


def valid_table(pulses):
    """A time and valid_logic table, 1 us a point, valid high for one point at each pulse."""
    time = numpy.arange(3000) * 1e-6
    valid = numpy.where(numpy.isin(numpy.arange(3000), pulses), 1.2, 0.0)
    return {"time": time, "v(valid_logic)": valid}


def test_conversion_window_takes_the_500pA_conversion():
    print("checking that the window ends at the third valid pulse, not the first or the last")
    start, stop = plots.conversion_window(valid_table([700, 1367, 2034, 2701]), 1.2)
    # the rise crosses 0.6 V half way between the points before and at the pulse
    assert stop == pytest.approx(2033.5e-6 + 2e-6)
    assert start == pytest.approx(stop - 669e-6)


def test_conversion_window_needs_the_third_valid_pulse():
    print("checking that a run with two valid pulses, short of the 500 pA conversion, fails")
    with pytest.raises(SystemExit, match="2 valid pulses"):
        plots.conversion_window(valid_table([700, 1367]), 1.2)
