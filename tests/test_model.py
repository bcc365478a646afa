"""Model tests"""

import dataclasses
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import block_runs  # noqa: E402
from model import tonslope_model as model  # noqa: E402

COLD = -200.0


def parameters(**changes):
    """The ideal channel at 70 C, so with 2 pA of dark current."""
    return model.ideal_parameters(**{"temp_c": 70.0, **changes})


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


def test_dark_reading_and_its_terms():
    print("splitting the dark reading into its terms")
    p = parameters()
    assert model.dark_reading_less_ideal(p, 16) == pytest.approx(0.0, abs=1e-9)
    assert all(share == pytest.approx(0.0, abs=1e-9) for share in model.dark_terms(p, 16).values())
    # 1 mV more below vrst after the first reset reads 5.12 LSB high, 0.39 mV after the second 2.00 low
    both = parameters(first_reset_step=1e-3, second_reset_step=0.39e-3)
    assert model.dark_reading_less_ideal(both, 16) == pytest.approx(5.12 - 1.9968)
    terms = model.dark_terms(both, 16)
    assert terms["first_reset"] == pytest.approx(5.12)
    assert terms["second_reset"] == pytest.approx(-1.9968)
    assert sum(abs(share) for name, share in terms.items()
               if name not in ("first_reset", "second_reset")) == pytest.approx(0.0, abs=1e-9)
    # a node drifting 0.1 mV down in the integration reads 0.512 LSB high
    assert model.dark_terms(parameters(integration_offset=0.1e-3), 16)["integration"] == pytest.approx(0.512)
    assert model.dark_terms(parameters(integration_offset=-0.1e-3), 16)["integration"] == pytest.approx(-0.512)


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


def known_figures():
    """Block-run figures whose fit is worked by hand below."""
    return {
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
        # 500 pA over 99.5 us falls 24.875 mV on 2 pF and 19.9 mV on 2.5 pF; the cal_int
        # fall adds 20 uV, and 0.1 us of 500 pA on 2.5 pF before it (20 uV) is taken out
        "node_integration": {
            "dark_drop_v": 0.0, "photo_drop_v": 0.024875, "cal_drop_v": 0.01992, "cal_photo_drop_v": 0.03982,
            "dark_start_v": 0.3718, "photo_start_v": 0.3713, "cal_start_v": 0.3713,
            "background_drop_v": 0.0199, "background_cal_drop_v": 0.03982,
            "background_start_v": 0.3714, "background_cal_start_v": 0.3709,
            "dark_pd_int_edge_raw_v": -0.1e-3, "cal_pd_int_edge_raw_v": -0.1e-3 - 0.02e-3 - 0.021e-3,
        },
        "core_displacement": {
            "signal_node_drop_v": 0.0, "signal_ramp_travel_v": 0.0375, "signal_crossing_steps": 192,
            "reset_node_drop_v": 0.0, "reset_ramp_travel_v": 0.0125, "reset_crossing_steps": 64,
            "signal_node_below_vrst_v": 0.025, "node_follow": 0.01, "start_difference_v": 0.3e-3,
            "reset_start_offset_v": 12.6e-3, "second_reset_step_v": 0.2e-3, "first_node_below_vrst_v": 0.8e-3,
            "trim_word": 16, "ramp_slope_v": 197.265625e-6,
            "first_reset_residue_v": -3e-6, "first_reset_edge_raw_v": -0.2e-3, "pd_int_edge_raw_v": -0.1e-3,
            "second_reset_residue_v": 1e-6, "second_reset_edge_v": -0.2e-3,
            "signal_ramp_below_vstart_v": 2e-5, "reset_ramp_below_vstart_v": 2e-5,
        },
        "ramp_travel": travel_figures(step=197.265625e-6),
        "node_leakage": {"leak_level_at_vrst_v": 0.0, "leak_at_vrst": 0.0, "leak_reset_at_vrst": 0.0,
                         "leak_rest_at_vrst": 0.0, "leak_level_below_v": 0.05, "leak_below_vrst": 0.0,
                         "leak_reset_below_vrst": 0.0, "leak_rest_below_vrst": 0.0},
    }


def write_known_logs(folder):
    paths = {}
    for name, values in known_figures().items():
        paths[name] = folder / f"{name}.log"
        paths[name].write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
    return paths


def test_fit_from_known_logs(tmp_path):
    print("fitting from logs with known figures")
    figures = known_figures()
    for name, values in figures.items():
        (tmp_path / f"{name}.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
    p = block_runs.refit(tmp_path, COLD)
    assert p.integration_cap == pytest.approx(2e-12)
    assert p.integration_cal_cap == pytest.approx(2.5e-12)
    # 500.5 pA for 0.105 us on 2.5 pF is 21.02 uV, so the cal_int fall leaves 19.98 uV
    assert p.cal_edge == pytest.approx(19.98e-6, abs=0.02e-6)
    assert p.cal_current == pytest.approx(500e-12, rel=1e-4)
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
    # the measured travel gives the step, 1 % faster than the current's
    assert model.ramp_step(p, 16) == pytest.approx(197.265625e-6 * 0.99)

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
    figures["node_leakage"].update(leak_level_at_vrst_v=0.0, leak_level_below_v=0.05)
    figures["ramp_travel"] = travel_figures(word=1, step=1e-6)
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
               for name, names in block_runs.FIGURES.items() if name not in block_runs.WORD_DECKS}
    figures["node_leakage"].update(leak_level_at_vrst_v=0.0, leak_level_below_v=0.05)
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

    # the sum is held against 4096 less half a step, 20: 4076 keeps the bit, 4075 drops it
    assert model.CAL_TARGET * model.CLOSE_PAIRS - model.HALF_STEP_SUM == 4076
    for high_pairs, word in ((12, 16), (11, 0)):
        pair, words, queue = scripted([128] * high_pairs + [127] * (32 - high_pairs) + [0] * 4)
        assert model.search_trim(pair) == word and not queue

    # 125 and 131 are close, 124 and 132 are not
    for difference, pairs in ((124, 1), (125, 32), (131, 32), (132, 1)):
        pair, words, queue = scripted([difference] * pairs + [0] * 4)
        model.search_trim(pair)
        assert words.count(16) == pairs and not queue


# terms of the whole model

LSB_VOLTS = 195.3125e-6


def straight_travel(step=LSB_VOLTS, current=1e-9):
    return tuple(edge * step / current for edge in range(model.SIGNAL_READ_STEPS + 1))


def bowed_travel(peak, step=LSB_VOLTS, current=1e-9):
    """A ramp that runs ahead of its line by a parabola, peak volts at edge 192."""
    middle = model.SIGNAL_READ_STEPS / 2
    return tuple((edge * step + peak * edge * (model.SIGNAL_READ_STEPS - edge) / middle ** 2) / current
                 for edge in range(model.SIGNAL_READ_STEPS + 1))


def test_ktc_known_values():
    print("checking kTC against hand-worked values")
    # kT at 27 C on 1 pF is 64.37 uV rms, and on 2 pF at 70 C 48.70 uV
    assert model.ktc_volts(27.0, 1e-12) == pytest.approx(64.37e-6, rel=1e-3)
    assert model.ktc_volts(70.0, 2e-12) == pytest.approx(48.70e-6, rel=1e-3)
    terms = model.noise_terms(parameters(comparator_noise=50e-6))
    assert terms["ktc_first_reset"] == (pytest.approx(48.70e-6, rel=1e-3), "signal")
    assert terms["ktc_pd_int"] == (pytest.approx(48.70e-6, rel=1e-3), "signal")
    assert terms["ktc_second_reset"] == (pytest.approx(68.87e-6, rel=1e-3), "reset")
    assert terms["comparator_reset_read"] == (50e-6, "reset")
    # three kTC terms at 70 C are 0.50 LSB rms, as the noise budget has them
    p = parameters()
    assert model.conversion_noise_rms(p) / LSB_VOLTS == pytest.approx(0.4987, abs=1e-3)


def test_noise_draws_are_seeded_and_sized():
    print("checking the noise draws' seed and size")
    p = parameters(comparator_noise=97.66e-6)
    first = [model.conversion_noise(p, numpy.random.default_rng(7)) for _ in range(2)]
    assert first[0] == first[1]
    generator = numpy.random.default_rng(3)
    draws = numpy.array([model.conversion_noise(p, generator) for _ in range(20000)])
    # signal read: two kTC terms on 2 pF and a comparator read, reset read: 1 pF and a read
    signal_rms = (2 * 48.70e-6 ** 2 + 97.66e-6 ** 2) ** 0.5
    reset_rms = (68.87e-6 ** 2 + 97.66e-6 ** 2) ** 0.5
    assert numpy.std(draws[:, 0]) == pytest.approx(signal_rms, rel=0.03)
    assert numpy.std(draws[:, 1]) == pytest.approx(reset_rms, rel=0.03)
    # a draw in volts moves the read's count by that many steps
    assert model.read_counts(p, 498e-12, 16, noise=(10 * LSB_VOLTS, 0.0))[0] == 203
    assert model.read_counts(p, 498e-12, 16, noise=(0.0, -10 * LSB_VOLTS))[1] == 55


def test_straight_travel_matches_the_line():
    print("checking that a measured straight ramp reads as the line")
    line = parameters()
    measured = parameters(ramp_travel_per_amp=straight_travel())
    for current in (0.0, 48e-12, 498e-12, 948e-12):
        assert model.code(measured, current, 16) == model.code(line, current, 16)
        assert model.exact_code(measured, current, 16) == pytest.approx(model.exact_code(line, current, 16))
    # the travel scales with each word's current: trim 0 is 0.84 nA
    assert model.ramp_travel(measured, 0)[384] == pytest.approx(384 * LSB_VOLTS * 0.84)
    assert model.inl_lsb(measured, 16) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("peak_lsb, inl", [(1.0, 0.444), (2.0, 0.889), (-1.0, 0.444)])
def test_bowed_ramp_gives_known_inl(peak_lsb, inl):
    print(f"checking the INL of a ramp bowed by {peak_lsb} LSB")
    # Reads cross from edge 64.5 at 0 pA to 320.5 at 1 nA, so a parabola of peak B
    # at edge 192 bows the codes by B (128 / 192)^2 between the curve's ends.
    p = parameters(temp_c=COLD, ramp_travel_per_amp=bowed_travel(peak_lsb * LSB_VOLTS))
    assert model.inl_lsb(p, 16) == pytest.approx(inl, rel=0.03)
    # a ramp that runs ahead reads low in the middle
    currents, codes = model.transfer_curve(p, 16)
    middle = codes[50] - (codes[0] + codes[-1]) / 2
    assert middle * peak_lsb < 0


def test_leakage_gives_known_drift():
    print("checking the held node's drift by its leakage")
    p = parameters(temp_c=COLD, leak_at_vrst=0.5e-12, leak_below_vrst=0.5e-12)
    # 0.5 pA on 1 pF is 0.5 uV a step
    assert model.leak_drift_per_step(p, 0.0) == pytest.approx(0.5e-6)
    # the node falls 3 steps before the read, then 0.5 uV a step against the ramp's 195.3125 uV
    expected = (25e-3 + 1.5e-6) / (LSB_VOLTS - 0.5e-6)
    assert model.exact_code(p, 500e-12, 16) == pytest.approx(expected, rel=1e-6)
    assert model.exact_code(parameters(temp_c=COLD), 500e-12, 16) == pytest.approx(128.0)
    # a leakage that lifts the node reads low
    lifted = parameters(temp_c=COLD, leak_at_vrst=-0.5e-12, leak_below_vrst=-0.5e-12)
    assert model.exact_code(lifted, 500e-12, 16) < 128.0
    # the leakage goes straight between vrst and 50 mV below it
    sloped = parameters(leak_at_vrst=0.0, leak_below_vrst=1e-12)
    assert model.hold_leakage(sloped, 0.025) == pytest.approx(0.5e-12)
    assert model.hold_leakage(sloped, 0.050) == pytest.approx(1e-12)


def test_edges_give_known_offsets():
    print("checking edge terms against their offsets")
    # 100 uV more fall after the first reset is 0.512 LSB, after the second -0.512 LSB
    assert model.offset_lsb(parameters(first_reset_step=100e-6), 16) == pytest.approx(0.512)
    assert model.offset_lsb(parameters(second_reset_step=100e-6), 16) == pytest.approx(-0.512)
    # the cal_int fall's own step moves conversion A alone, by one LSB here
    p = parameters(temp_c=COLD)
    shifted = parameters(temp_c=COLD, cal_edge=LSB_VOLTS)
    assert model.exact_calibration_difference(shifted, 16) == pytest.approx(
        model.exact_calibration_difference(p, 16) + 1.0)
    assert model.exact_code(shifted, 500e-12, 16) == pytest.approx(model.exact_code(p, 500e-12, 16))


def test_edge_runs_take_out_the_integration():
    print("checking the edges taken from the block runs")
    figures = {
        "core_displacement": {"first_reset_edge_raw_v": -100e-6 - 500e-12 * 0.495e-6 / 2e-12,
                              "pd_int_edge_raw_v": -50e-6 - 500e-12 * 0.105e-6 / 2e-12,
                              "second_reset_edge_v": -150e-6},
        "node_integration": {"dark_drop_v": 0.0, "cal_drop_v": 0.0199,
                             "dark_pd_int_edge_raw_v": -60e-6,
                             "cal_pd_int_edge_raw_v": -70e-6 - 500e-12 * 0.105e-6 / 2.5e-12},
    }
    edges = block_runs.edges(figures, COLD, 2e-12, 2.5e-12)
    assert edges["first_reset"] == pytest.approx(-100e-6, abs=0.01e-6)
    assert edges["pd_int"] == pytest.approx(-50e-6, abs=0.01e-6)
    assert edges["second_reset"] == pytest.approx(-150e-6)
    assert edges["cal_int"] == pytest.approx(-10e-6, abs=0.01e-6)


def test_comparator_delay_moves_the_phase():
    print("checking the comparator's delay against each read's quantization")
    p = parameters(temp_c=COLD)
    delayed = parameters(temp_c=COLD, comparator_delay=0.5)
    # 12.6 mV is 64.51 steps and 37.6 mV 192.51, each with the sample taken as the read starts:
    # half a step later each read counts one more
    assert model.read_counts(p, 500e-12, 16) == (193, 65)
    assert model.read_counts(delayed, 500e-12, 16) == (194, 66)
    # the read's length still bounds the count
    assert model.read_counts(p, 3e-9, 16)[0] == 384
    assert model.exact_code(delayed, 500e-12, 16) == pytest.approx(model.exact_code(p, 500e-12, 16))
    # a node already above the ramp at the start counts nothing, however late cmp falls
    assert model.edges_above(-1e-3, model.ramp_travel(delayed, 16), 128, delay=30.0) == 0


def noisy_centred_on(word):
    """centred_on at 70 C with a comparator read of 0.5 LSB, so A - B has 1.2 LSB rms."""
    return dataclasses.replace(centred_on(word), temp_c=70.0, comparator_noise=0.5 * LSB_VOLTS)


@pytest.mark.parametrize("step", [16, 1, 2, 3])
def test_noisy_search_either_side_of_a_step(step):
    # Noise dithers each read's quantization away, so the mean of 32 pairs
    # picks the word nearer the part's centre. A first pair that the noise
    # takes out of the close window still decides alone, a few in 100 here.
    print(f"searching with noise either side of the step to trim {step}")
    for centre, expected in ((step - 0.9, step - 1), (step - 0.1, step)):
        p = noisy_centred_on(centre)
        cases = model.search_over_backgrounds(p, range(100))
        words = [word for _, word, _ in cases]
        assert words.count(expected) >= 90
        assert set(words) <= {expected - 1, expected, expected + 1}
        assert abs(model.worst_case(cases)[2]) < 2.0
        print(f"  centred on {centre}: {words.count(expected)} of 100 at {expected}, words {sorted(set(words))}, "
              f"worst {model.worst_case(cases)[2]:+.3f} %")


def test_search_gain_centred_across_a_step():
    print("sweeping the untrimmed gain across the step from trim 15 to 16 in 0.1 % steps")
    means = []
    for tenth in range(11):
        # A - B is 128 at the fractional word 15 + tenth / 10; the gain at trim 16 runs -1.0 % to 0.0 %
        p = noisy_centred_on(15.0 + tenth / 10)
        gains = [gain for _, _, gain in model.search_over_backgrounds(p, range(100))]
        means.append(sum(gains) / len(gains))
        print(f"  untrimmed {model.untrimmed_gain_pct(p):+.2f} %: mean after the search {means[-1]:+.3f} %, "
              f"worst {model.worst_case([(0, 0, gain) for gain in gains])[2]:+.3f} %")
        # a search lands a whole step away only in the noise's tail
        assert sum(1 for gain in gains if abs(gain) > 1.0) <= 2
    # rounding up to the last word at or above 128 would give a mean near +0.5 %
    assert sum(means) / len(means) == pytest.approx(0.0, abs=0.1)
    assert max(abs(mean) for mean in means) < 0.6


def test_noisy_search_centred_on_a_bit():
    print("searching with 0.9 LSB noise on a part centred exactly on trim 16")
    p = dataclasses.replace(centred_on(16.0), temp_c=70.0, comparator_noise=0.28 * LSB_VOLTS)
    assert model.conversion_noise_rms(p) * 2 ** 0.5 / LSB_VOLTS == pytest.approx(0.9, abs=0.02)
    cases = model.search_over_backgrounds(p)
    assert len(cases) == 400
    assert abs(model.worst_case(cases)[2]) <= 2.0


def test_search_over_backgrounds_noise_free():
    print("checking the noise-free search over backgrounds against pick_trim")
    p = centred_on(15.5)
    cases = model.search_over_backgrounds(p, range(0, 400, 40), noisy=False)
    assert [word for _, word, _ in cases] == [model.pick_trim(p, background) for background in range(0, 400, 40)]


@pytest.mark.parametrize("cases, worst", [
    ([(0, 15, 1.0), (1, 14, -1.5)], (1, 14, -1.5)),
    ([(1, 14, -1.5), (0, 15, 1.0)], (1, 14, -1.5)),
    ([(0, 15, 1.5), (1, 14, -1.0)], (0, 15, 1.5)),
    ([(1, 14, -1.0), (0, 15, 1.5)], (0, 15, 1.5)),
])
def test_worst_background_either_order(cases, worst):
    assert model.worst_case(cases) == worst


def test_worst_background_empty():
    with pytest.raises(ValueError):
        model.worst_case([])


def travel_figures(word=16, clearance=0.04, low=1.0, step=LSB_VOLTS):
    figures = {"trim_word": word, "clearance_v": clearance, "cmp_low_share": low}
    figures.update({f"ramp_travel_{edge}": edge * step for edge in range(1, 385)})
    return figures


def test_travel_fit_per_amp():
    print("fitting the ramp's travel per ampere")
    currents = (0.84e-9,) + tuple(10e-12 * 2 ** bit for bit in range(5))
    per_amp = block_runs.travel_per_amp({"ramp_travel": travel_figures()}, currents)
    assert per_amp[0] == 0.0
    assert per_amp[192] == pytest.approx(192 * LSB_VOLTS / 1e-9)
    # the same travel at trim 0 means a larger travel per ampere
    per_amp = block_runs.travel_per_amp({"ramp_travel": travel_figures(word=0)}, currents)
    assert per_amp[192] == pytest.approx(192 * LSB_VOLTS / 0.84e-9)


@pytest.mark.parametrize("change, match", [
    ({"clearance_v": 0.001}, "came within"),
    ({"cmp_low_share": 0.0}, "came within"),
    ({"ramp_travel_200": 0.0}, "does not fall"),
])
def test_travel_run_gone_astray_fails(change, match):
    print(f"checking that a travel run with {change} fails")
    figures = travel_figures()
    figures.update(change)
    with pytest.raises(block_runs.BlockRunError, match=match):
        block_runs.travel_per_amp({"ramp_travel": figures}, (0.84e-9,) + (10e-12,) * 5)


@pytest.mark.parametrize("name, figure", [
    ("ramp_travel", "ramp_travel_384"), ("node_leakage", "leak_below_vrst"),
    ("comparator_noise", "input_noise_uv"), ("node_integration", "background_cal_drop_v"),
    ("core_displacement", "second_reset_edge_v"),
])
def test_new_block_logs_missing_or_garbled_fail(tmp_path, name, figure):
    print(f"checking that {name} without {figure}, or with it garbled, fails")
    write_logs(tmp_path, drop=figure)
    with pytest.raises(block_runs.BlockRunError, match=figure):
        block_runs.read_logs(tmp_path)
    write_logs(tmp_path, garble="nan", garbled=figure)
    with pytest.raises(block_runs.BlockRunError, match=figure):
        block_runs.read_logs(tmp_path)


def test_missing_noise_log_is_optional_only_when_asked(tmp_path):
    print("checking that a missing travel or leakage log fails and a missing noise log is left out")
    write_logs(tmp_path)
    (tmp_path / "comparator_noise.log").unlink()
    assert "comparator_noise" not in block_runs.read_logs(tmp_path)
    with pytest.raises(block_runs.BlockRunError, match="comparator_noise"):
        block_runs.read_logs(tmp_path, optional=())
    for name in ("ramp_travel", "node_leakage"):
        write_logs(tmp_path)
        (tmp_path / f"{name}.log").unlink()
        with pytest.raises(block_runs.BlockRunError, match=name):
            block_runs.read_logs(tmp_path)


def test_follow_takes_out_the_leakage():
    print("checking that the leakage's share of the node's fall leaves the follow")
    figures = {
        "ramp_current": {"vrst_v": 0.37, "vstart_v": 0.3826, "probe_v": 0.345, "ramp_current_trim0": 0.84e-9,
                         "ramp_current_bit0": 0.85e-9, "ramp_current_bit1": 0.86e-9,
                         "ramp_current_bit2": 0.88e-9, "ramp_current_bit3": 0.92e-9,
                         "ramp_current_bit4": 1.0e-9, "ramp_current_trim31": 1.15e-9, "ramp_cap": 5.12e-12},
        "node_capacitance": {"probe_v": 0.345, "vrst_v": 0.37, "hold_current": 0.0, "hold_cap": 1e-12},
        "node_integration": {"dark_drop_v": 0.0, "photo_drop_v": 0.024875, "cal_drop_v": 0.0199,
                             "cal_photo_drop_v": 0.0398, "dark_start_v": 0.3718, "photo_start_v": 0.3713,
                             "dark_pd_int_edge_raw_v": 0.0, "cal_pd_int_edge_raw_v": 0.0},
        # 1 pA on 1 pF: 1 uV a step, 200 steps in the signal read and 70 in the reset read
        "node_leakage": {"leak_level_at_vrst_v": 0.0, "leak_level_below_v": 0.05,
                         "leak_at_vrst": 1e-12, "leak_below_vrst": 1e-12},
        "core_displacement": {
            "signal_ramp_travel_v": 0.0375, "reset_ramp_travel_v": 0.0125, "signal_crossing_steps": 200,
            "reset_crossing_steps": 70, "signal_node_below_vrst_v": 0.025, "node_follow": 0.01,
            "start_difference_v": 0.0, "reset_start_offset_v": 12.6e-3, "second_reset_step_v": 0.0,
            "first_node_below_vrst_v": 0.0, "trim_word": 16, "ramp_slope_v": 195.3125e-6,
            "first_reset_edge_raw_v": 0.0, "pd_int_edge_raw_v": 0.0, "second_reset_edge_v": 0.0,
        },
    }
    p = block_runs.parameters_from(figures, COLD)
    # 130 uV of the reads' 250 uV difference of fall is leakage: 0.01 less 130 uV over 25 mV
    assert p.node_follow == pytest.approx(0.01 - 130e-6 / 0.025)
    assert p.leak_at_vrst == 1e-12
    # and the delay is the reset read's crossing less the model's, 70 less 64.51 steps
    travel = model.relative_travel(p, 16, 0.0)
    assert p.comparator_delay == pytest.approx(70 - model.crossing(12.6e-3, travel))
    assert 4 < p.comparator_delay < 6


def test_read_slope_scales_the_travel(tmp_path):
    print("scaling the travel run's ramp to the read's own slope")
    figures = {name: block_runs.parse_log(path, block_runs.FIGURES[name])
               for name, path in write_known_logs(tmp_path).items()}
    # the travel run falls 195.3125 uV a step and the read 1 % faster
    figures["ramp_travel"] = travel_figures(step=LSB_VOLTS)
    figures["core_displacement"]["ramp_slope_v"] = LSB_VOLTS * 1.01
    p = block_runs.parameters_from(figures, COLD)
    assert p.ramp_approach_factor == pytest.approx(1.01)
    assert model.ramp_travel(p, 16)[100] == pytest.approx(100 * LSB_VOLTS * 1.01)
    # a travel run at another word than the reads' fails
    figures["ramp_travel"] = travel_figures(word=15)
    with pytest.raises(block_runs.BlockRunError, match="trim"):
        block_runs.parameters_from(figures, COLD)
