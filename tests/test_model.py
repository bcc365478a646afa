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
        start_difference=0.0,
        first_reset_step=0.0,
        second_reset_step=0.0,
        ramp_slope_factor=1.0,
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


def test_read_start_terms():
    print("checking the ramp start difference and the two reset steps")
    p = parameters()
    # a signal read starting 1 mV higher counts 5.12 steps more: 197.63 counts 197
    assert model.code(parameters(start_difference=1e-3), 498e-12, 16) == 133
    assert model.code(parameters(start_difference=-1e-3), 498e-12, 16) == 123
    # the first reset's step lowers the signal read's node only
    assert model.code(parameters(first_reset_step=1e-3), 498e-12, 16) == 133
    # the second reset's step lowers the reset read's node: 69.63 counts 69
    assert model.code(parameters(second_reset_step=1e-3), 498e-12, 16) == 123
    # equal steps at both resets cancel, as far as quantization allows
    both = parameters(first_reset_step=0.5e-3, second_reset_step=0.5e-3)
    assert model.code(both, 498e-12, 16) == 128
    # the offset without quantization, in LSB of the step at trim 16
    assert model.offset_lsb(parameters(start_difference=1e-3), 16) == pytest.approx(5.12)
    assert model.offset_lsb(parameters(second_reset_step=0.39e-3), 16) == pytest.approx(-1.9968)
    assert model.offset_lsb(p, 16) == pytest.approx(0.0, abs=1e-9)
    # a ramp 1 % faster than its current and capacitance give reads 1 % fewer codes
    assert model.exact_code(parameters(ramp_slope_factor=1.01), 498e-12, 16) == pytest.approx(128.0 / 1.01)
    assert model.gain_pct(parameters(ramp_slope_factor=1.01), 16) == pytest.approx(100.0 / 1.01 - 100.0)
    # the follow scales the exact code as 1 / (1 - f)
    assert model.exact_code(p, 498e-12, 16) == pytest.approx(128.0)
    assert model.exact_code(parameters(node_follow=0.02), 498e-12, 16) == pytest.approx(128.0 / 0.98)
    assert model.exact_code(parameters(node_follow=-0.02), 498e-12, 16) == pytest.approx(128.0 / 1.02)
    # none of these moves the gain, which is a slope
    assert model.gain_pct(parameters(start_difference=1e-3, second_reset_step=1e-3), 16) == pytest.approx(0.0)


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


def write_logs(folder, drop=None, garble=None, garbled="node_follow"):
    """Logs with every figure at 1.0, less one figure, or with one figure garbled."""
    for name, figures in block_runs.FIGURES.items():
        lines = []
        for figure in figures:
            if figure == drop:
                continue
            text = garble if garble is not None and figure == garbled else "1.0"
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
            "signal_node_drop_v": 0.0, "signal_ramp_travel_v": 0.0375, "signal_crossing_steps": 192,
            "reset_node_drop_v": 0.0, "reset_ramp_travel_v": 0.0125, "reset_crossing_steps": 64,
            "signal_node_below_vrst_v": 0.025, "node_follow": 0.01, "start_difference_v": 0.3e-3,
            "reset_start_offset_v": 12.6e-3, "second_reset_step_v": 0.2e-3, "first_node_below_vrst_v": 0.8e-3,
            "trim_word": 16, "ramp_slope_v": 197.265625e-6,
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
    assert p.start_difference == pytest.approx(0.3e-3)
    assert p.second_reset_step == pytest.approx(0.2e-3)
    assert p.node_follow == pytest.approx(0.01)
    # 1 nA into 5.12 pF is 195.3125 uV a step, and the deck's ramp ran 1 % faster
    assert p.ramp_slope_factor == pytest.approx(1.01)
    # 0.5 mV between the starts, less 0.5 us of 500 pA on 2 pF (0.125 mV), is 0.75 MOhm
    assert p.reset_resistance == pytest.approx(0.75e6)
    # 0.8 mV below vrst, less 500 pA through 0.75 MOhm and for 0.5 us on 2 pF
    assert p.first_reset_step == pytest.approx(0.3e-3)
    assert model.ramp_current(p, 16) == pytest.approx(1e-9)

    # a probe away from vrst - 25 mV means the operating point went astray
    values = dict(figures["ramp_current"], probe_v=-0.02)
    (tmp_path / "ramp_current.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
    with pytest.raises(block_runs.BlockRunError, match="probe"):
        block_runs.refit(tmp_path, COLD)
    (tmp_path / "ramp_current.log").write_text(
        "".join(f"{key} = {value}\n" for key, value in figures["ramp_current"].items()))

    # a slope far from the ramp current's means a run gone astray
    values = dict(figures["core_displacement"], ramp_slope_v=215e-6)
    (tmp_path / "core_displacement.log").write_text(
        "".join(f"{key} = {value}\n" for key, value in values.items()))
    with pytest.raises(block_runs.BlockRunError, match="slope"):
        block_runs.refit(tmp_path, COLD)

    # reads that cross close together give no follow
    values = dict(figures["core_displacement"], signal_ramp_travel_v=0.0126)
    (tmp_path / "core_displacement.log").write_text(
        "".join(f"{key} = {value}\n" for key, value in values.items()))
    with pytest.raises(block_runs.BlockRunError, match="travels"):
        block_runs.refit(tmp_path, COLD)


def test_fit_takes_out_the_dark_start(tmp_path):
    print("fitting the first reset step with dark current at 70 C")
    write_logs(tmp_path)
    figures = {name: block_runs.parse_log(tmp_path / f"{name}.log", names)
               for name, names in block_runs.FIGURES.items()}
    figures["ramp_current"].update(probe_v=0.345, vrst_v=0.37)
    figures["node_capacitance"].update(probe_v=0.345, vrst_v=0.37)
    figures["node_integration"].update(
        dark_start_v=0.3718, photo_start_v=0.3713,
        dark_drop_v=0.0, photo_drop_v=0.024875, cal_drop_v=0.0199, cal_photo_drop_v=0.0398)
    figures["core_displacement"].update(
        signal_ramp_travel_v=0.0375, reset_ramp_travel_v=0.0125, first_node_below_vrst_v=0.8e-3,
        ramp_slope_v=1e-6)
    p = block_runs.parameters_from(figures, 70.0)
    # 502 pA through 0.75 MOhm and for 0.5 us on 2 pF fall 0.5020 mV
    assert p.first_reset_step == pytest.approx(0.8e-3 - 0.502e-3)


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


@pytest.mark.parametrize("figure", ["start_difference_v", "first_node_below_vrst_v", "second_reset_step_v",
                                    "ramp_slope_v", "trim_word"])
def test_garbled_read_figure_fails(tmp_path, figure):
    print(f"checking that a garbled {figure} fails the fit")
    write_logs(tmp_path, garble="inf", garbled=figure)
    with pytest.raises(block_runs.BlockRunError, match=figure):
        block_runs.refit(tmp_path, 27.0)


def test_missing_read_figure_fails(tmp_path):
    print("checking that a log without the first reset's level fails the fit")
    write_logs(tmp_path, drop="first_node_below_vrst_v")
    with pytest.raises(block_runs.BlockRunError, match="first_node_below_vrst_v"):
        block_runs.refit(tmp_path, 27.0)


def test_first_pick_without_the_reads(tmp_path):
    print("fitting without core_displacement for the first pick")
    write_logs(tmp_path)
    figures = {name: block_runs.parse_log(tmp_path / f"{name}.log", names)
               for name, names in block_runs.FIGURES.items() if name != "core_displacement"}
    figures["ramp_current"].update(probe_v=0.345, vrst_v=0.37, vstart_v=0.3826)
    figures["node_capacitance"].update(probe_v=0.345, vrst_v=0.37)
    figures["node_integration"].update(
        dark_start_v=0.3718, photo_start_v=0.3713,
        dark_drop_v=0.0, photo_drop_v=0.024875, cal_drop_v=0.0199, cal_photo_drop_v=0.0398)
    p = block_runs.parameters_from(figures, COLD)
    assert p.start_offset == pytest.approx(12.6e-3)
    assert (p.node_follow, p.start_difference, p.first_reset_step, p.second_reset_step) == (0, 0, 0, 0)


class FakeRun:
    def __init__(self, text):
        self.returncode = 0
        self.stdout = text
        self.stderr = ""


def test_deck_runs_at_the_asked_word(tmp_path, monkeypatch):
    print("checking that core_displacement runs at the word asked")
    decks = []

    def fake_run(command, cwd, **options):
        text = (Path(cwd) / command[-1]).read_text()
        decks.append(text)
        figures = {name: 1.0 for name in block_runs.FIGURES["core_displacement"]}
        figures["trim_word"] = 7
        return FakeRun("".join(f"{name} = {value}\n" for name, value in figures.items()))

    monkeypatch.setattr(block_runs.subprocess, "run", fake_run)
    figures = block_runs.run_deck("core_displacement", tmp_path, trim=7)
    assert ".param trim=7\n" in decks[0]
    assert ".param trim=16\n" not in decks[0]
    assert figures["trim_word"] == 7
    with pytest.raises(block_runs.BlockRunError, match="no trim word"):
        block_runs.run_deck("node_integration", tmp_path, trim=7)


def test_search_repeats_close_steps():
    print("checking the search's repeats on close steps")

    def scripted(differences):
        queue = list(differences)
        words = []

        def pair(word):
            words.append(word)
            return queue.pop(0)
        return pair, words, queue

    # far steps decide on one pair: keep 16, drop 24, keep 20, drop 22, keep 21
    pair, words, queue = scripted([140, 100, 135, 120, 200])
    assert model.search_trim(pair) == 21
    assert words == [16, 24, 20, 22, 21] and not queue

    # a close first pair (126) is decided on 32 pairs, which sum above 4096 here
    close = [126] + [129] * 31
    pair, words, queue = scripted(close + [100, 100, 100, 100])
    assert model.search_trim(pair) == 16
    assert words == [16] * 32 + [24, 20, 18, 17] and not queue

    # and below it here, so the bit is dropped
    pair, words, queue = scripted([131] + [127] * 31 + [100] * 4)
    assert model.search_trim(pair) == 0

    # 125 and 131 are close, 124 and 132 are not
    for difference, pairs in ((124, 1), (125, 32), (131, 32), (132, 1)):
        pair, words, queue = scripted([difference] * pairs + [0] * 4)
        model.search_trim(pair)
        assert words.count(16) == pairs and not queue
