"""Model tests"""

import dataclasses
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import block_runs  # noqa: E402
from model import tonslope_model as model  # noqa: E402

COLD = -200.0


def parameters(**changes):
    """1 nA into 5.12 pF at trim 16, 2 pF node, 12.6 mV start offset, 2 pA dark current."""
    base = model.Parameters(
        temp_c=70.0,
        integration_cap=2e-12,
        integration_cal_cap=2e-12,
        hold_cap=1e-12,
        cal_current=500e-12,
        integration_offset=0.0,
        reset_resistance=0.0,
        hold_current=0.0,
        ramp_cap=5.12e-12,
        ramp_fixed_current=0.84e-9,
        ramp_bit_currents=tuple(10e-12 * 2 ** bit for bit in range(5)),
        start_offset=12.6e-3,
        node_follow=0.0,
    )
    return dataclasses.replace(base, **changes)


def test_known_codes():
    print("checking hand-worked codes")
    p = parameters()
    # 195.3125 uV a step: reset 64.51 steps counts 64, 500 pA adds 25 mV, 192.51 counts 192
    assert model.code(p, 498e-12, 16) == 128
    # 950 pA: 60.1 mV is 307.71 steps
    assert model.code(p, 948e-12, 16) == 243
    # trim 0, 164.0625 uV a step: 229.18 and 76.80 steps
    assert model.code(p, 498e-12, 0) == 153
    # the node following 2 % of the ramp slows it to 191.40625 uV a step
    assert model.code(parameters(node_follow=0.02), 498e-12, 16) == 131
    # 1 MOhm at the reset lowers the start by 0.5 mV, 195.07 steps
    assert model.code(parameters(reset_resistance=1e6), 498e-12, 16) == 131
    # half the node capacitance runs past full scale
    assert model.code(parameters(integration_cap=1e-12), 498e-12, 16) == 255
    assert model.untrimmed_gain_pct(p) == pytest.approx(0.0, abs=1e-9)
    assert model.untrimmed_gain_pct(parameters(integration_cap=1e-12)) == pytest.approx(100.0)


def test_calibration_difference_sign():
    print("checking A - B against ICAL on a larger node")
    p = parameters(temp_c=COLD)
    assert model.calibration_difference(p, 16) == 128
    # ICAL on 3 pF reads 85 codes, as the pin's capacitance did before the common gate
    assert model.calibration_difference(parameters(temp_c=COLD, integration_cal_cap=3e-12), 16) == 85


def centred_on(word):
    """Parameters whose A - B is 128 at a fractional trim word, 1 % a unit."""
    unit = 10e-12
    step = 25e-3 / 128
    return parameters(
        temp_c=COLD,
        ramp_fixed_current=84 * unit,
        ramp_bit_currents=tuple(unit * 2 ** bit for bit in range(5)),
        ramp_cap=(84 + word) * unit * model.CLOCK_PERIOD / step,
    )


def reference_word(p):
    """Largest word whose A - B, counted step by step, is at least 128."""
    def count(distance, step, steps):
        crossed = 0
        for edge in range(1, steps + 1):
            if distance - edge * step > 0:
                crossed += 1
            else:
                break
        return crossed

    best = 0
    for word in range(32):
        step = model.ramp_step(p, word)
        drop = p.cal_current * model.INTEGRATION_TIME / p.integration_cal_cap
        difference = count(p.start_offset + drop, step, 384) - count(p.start_offset, step, 128)
        if difference >= 128:
            best = word
    return best


@pytest.mark.parametrize("boundary", [15.5, 1.5, 0.5, 2.5])
def test_search_either_side_of_a_step(boundary):
    print(f"searching either side of trim {boundary}")
    below = centred_on(boundary - 0.45)
    above = centred_on(boundary + 0.45)
    low, high = model.pick_trim(below), model.pick_trim(above)
    assert low == reference_word(below)
    assert high == reference_word(above)
    assert high == low + 1
    # the picked word lands within one trim step and one code of quantization
    for p, word in ((below, low), (above, high)):
        assert abs(model.gain_pct(p, word)) < 1.2 + 0.8


def test_search_ends():
    print("checking the search at both ends of the range")
    assert model.pick_trim(centred_on(-5.0)) == 0
    assert model.pick_trim(centred_on(40.0)) == 31


def test_search_with_background():
    print("checking the search with a steady background")
    # the background moves the quantization phase of A and B, by one word at most
    p = centred_on(15.5)
    words = {model.pick_trim(p, background_pa=background) for background in range(0, 400, 7)}
    assert words <= {15, 16}


@pytest.mark.parametrize("values, worst", [
    ([1.0, -3.0], -3.0), ([-3.0, 1.0], -3.0), ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0),
])
def test_worst_signed_either_order(values, worst):
    assert model.worst_signed(values) == worst


def test_worst_signed_empty():
    with pytest.raises(ValueError):
        model.worst_signed([])


def write_logs(folder, drop=None, garble=None):
    """Logs with every figure at 1.0, less one figure, or with node_follow garbled."""
    for name, figures in block_runs.FIGURES.items():
        lines = []
        for figure in figures:
            if figure == drop:
                continue
            text = garble if garble is not None and figure == "node_follow" else "1.0"
            lines.append(f"{figure} = {text}")
        (folder / f"{name}.log").write_text("\n".join(lines) + "\n")


def test_fit_from_known_logs(tmp_path):
    print("fitting from logs with known figures")
    figures = {
        "ramp_current": {
            "vrst_v": 0.37, "vstart_v": 0.3826, "probe_v": 0.345, "ramp_current_trim0": 0.84e-9,
            "ramp_current_bit0": 0.85e-9, "ramp_current_bit1": 0.86e-9, "ramp_current_bit2": 0.88e-9,
            "ramp_current_bit3": 0.92e-9, "ramp_current_bit4": 1.0e-9, "ramp_current_trim31": 1.15e-9,
            "ramp_cap": 5.12e-12,
        },
        "node_capacitance": {
            "probe_v": 0.345, "vrst_v": 0.37, "hold_current": 0.0, "cal_current": 5e-10,
            "hold_cal_cap": 1.1e-12,
            "dark_path_current": 0.0, "photo_path_gain": 1.0, "integration_cap": 2e-12,
            "integration_cal_cap": 2e-12, "hold_cap": 1e-12,
        },
        # 500 pA over 99.5 us falls 24.875 mV on 2 pF and 19.9 mV on 2.5 pF
        "node_integration": {
            "dark_drop_v": 0.0, "photo_drop_v": 0.024875, "cal_drop_v": 0.0199, "cal_photo_drop_v": 0.0398,
            "dark_start_v": 0.3718, "photo_start_v": 0.3713,
        },
        "core_displacement": {
            "first_node_drop_v": 0.0, "first_ramp_travel_v": 0.0125, "first_crossing_steps": 64,
            "second_node_drop_v": 0.0, "second_ramp_travel_v": 0.0325, "second_crossing_steps": 166,
            "node_follow": 0.01,
        },
    }
    for name, values in figures.items():
        (tmp_path / f"{name}.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
    p = block_runs.refit(tmp_path, COLD)
    assert p.integration_cap == pytest.approx(2e-12)
    assert p.integration_cal_cap == pytest.approx(2.5e-12)
    assert p.cal_current == pytest.approx(500e-12)
    assert p.ramp_bit_currents == pytest.approx((10e-12, 20e-12, 40e-12, 80e-12, 160e-12))
    assert p.start_offset == pytest.approx(12.6e-3)
    assert p.reset_resistance == pytest.approx(1e6)
    assert model.ramp_current(p, 16) == pytest.approx(1e-9)

    # a probe away from vrst - 25 mV means the operating point went astray
    values = dict(figures["ramp_current"], probe_v=-0.02)
    (tmp_path / "ramp_current.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
    with pytest.raises(block_runs.BlockRunError, match="probe"):
        block_runs.refit(tmp_path, COLD)


def test_missing_log_fails(tmp_path):
    print("checking that a missing log fails")
    with pytest.raises(block_runs.BlockRunError):
        block_runs.parse_log(tmp_path / "ramp_current.log", block_runs.FIGURES["ramp_current"])
    with pytest.raises(block_runs.BlockRunError):
        block_runs.refit(tmp_path, 27.0)


def test_missing_figure_fails(tmp_path):
    print("checking that a log without one figure fails")
    write_logs(tmp_path, drop="ramp_cap")
    with pytest.raises(block_runs.BlockRunError, match="ramp_cap"):
        block_runs.parse_log(tmp_path / "ramp_current.log", block_runs.FIGURES["ramp_current"])


@pytest.mark.parametrize("garble", ["nan", "abc", "1.2.3"])
def test_garbled_figure_fails(tmp_path, garble):
    print(f"checking that node_follow = {garble} fails")
    write_logs(tmp_path, garble=garble)
    with pytest.raises(block_runs.BlockRunError, match="node_follow"):
        block_runs.parse_log(tmp_path / "core_displacement.log", block_runs.FIGURES["core_displacement"])


def test_block_runs_need_the_header(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(block_runs.BlockRunError):
        block_runs.fit(tmp_path, 27.0)
