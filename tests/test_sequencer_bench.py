# tonslope sequencer bench and reset test

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sequencer  # noqa: E402
import sequencer_reset  # noqa: E402


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    """The loaded-word cases and the close pair of raw 126 and -2, simulated once."""
    parameters = sequencer.model_parameters()
    cases = [sequencer.code_case(parameters), sequencer.pulse_case(parameters),
             sequencer.reload_case(parameters), sequencer.counter_case()]
    workdir = tmp_path_factory.mktemp("sequencer")
    print("simulating", len(cases), "cases in", workdir, flush=True)
    return cases, sequencer.simulate(cases, workdir)


def replace_line(text, test, change):
    """Apply change to the first line for which test holds."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if test(line):
            lines[index] = change(line)
            return "\n".join(lines) + "\n"
    raise AssertionError("no line to change")


def state_fields(line):
    return line.split()


def test_phase_table():
    print("checking the bench's own phase table against the architecture's step counts")
    for calibrating in (False, True):
        steps = sequencer.EXPECTED[calibrating]
        column = {name: "".join(step[index] for step in steps) for index, name in enumerate(sequencer.CONTROLS)}
        assert column["ramp_run"].count("1") == 384 + 128
        assert column["ramp_run"].index("1") == 128 and column["ramp_run"].rindex("1") == 665
        assert column["rst"].index("0") == 24 and column["pd_int"].rindex("1") == 123
        assert column["rst"][512:536] == "1" * 24 and column["rst"][536] == "0"
        assert column["pd_clamp"][0] == "1" and column["pd_clamp"][1:124] == "0" * 123
        assert column["pd_clamp"][124] == "0" and column["pd_clamp"][125] == "1"
        # both precharges end two steps before their read, the second with rst
        assert column["ramp_pre"][126:128] == "00" and column["ramp_pre"][125] == "1"
        assert column["ramp_pre"][536:538] == "00" and column["ramp_pre"][535] == "1"
        assert column["ramp_pre"][666] == "1"
        wanted_cal = "1" * 124 if calibrating else "0" * 124
        assert column["cal_int"][:124] == wanted_cal and column["cal_int"][124:] == "0" * 543
        assert column["cal_dump"][124] == "0"
    for step in range(sequencer.STEPS):
        for calibrating in (False, True):
            levels = dict(zip(sequencer.CONTROLS, sequencer.EXPECTED[calibrating][step]))
            assert not (levels["pd_int"] == "1" and levels["pd_clamp"] == "1")
            assert not (levels["cal_int"] == "1" and levels["cal_dump"] == "1")


def test_short_run_passes(short_run):
    cases, text = short_run
    failures = sequencer.check(cases, text)
    print("\n".join(failures))
    assert failures == []
    runs = sequencer.parse_output(text, len(cases))
    print("checking that the code case delivered its 15 codes")
    valids = [state for state in runs[0].states if state.valid]
    assert len(valids) == 15


def test_wrong_code_is_caught(short_run):
    cases, text = short_run
    print("planting a wrong code on the first valid")

    def wrong(line):
        fields = line.split()
        fields[6] = str(int(fields[6]) ^ 1)
        return " ".join(fields)
    planted = replace_line(text, lambda line: line.startswith("s ") and line.split()[4] == "1", wrong)
    failures = sequencer.check(cases, planted)
    print("\n".join(failures))
    assert any("code" in failure for failure in failures)


def test_overlap_is_caught(short_run):
    cases, text = short_run
    print("planting pd_int with pd_clamp at the first pd_int rise")

    def overlap(line):
        fields = line.split()
        fields[2] = fields[2][:2] + "1" + fields[2][3:]
        return " ".join(fields)
    planted = replace_line(text, lambda line: line.startswith("s ") and line.split()[2][1] == "1", overlap)
    failures = sequencer.check(cases, planted)
    print("\n".join(failures[:3]))
    assert any("pd_int and pd_clamp both high, first at edge 66, 1 times in all" in failure for failure in failures)

    print("planting cal_int with cal_dump")

    def short(line):
        fields = line.split()
        fields[2] = fields[2][:3] + "11" + fields[2][5:]
        return " ".join(fields)
    planted = replace_line(text, lambda line: line.startswith("s ") and line.split()[2][1] == "1", short)
    failures = sequencer.check(cases, planted)
    assert any("cal_int and cal_dump both high, first at edge" in failure for failure in failures)


def test_late_edge_is_caught(short_run):
    cases, text = short_run
    print("moving the first ramp_run rise one edge later")

    def late(line):
        fields = line.split()
        fields[1] = str(int(fields[1]) + 1)
        return " ".join(fields)
    planted = replace_line(text, lambda line: line.startswith("s ") and line.split()[2] == "0010101", late)
    failures = sequencer.check(cases, planted)
    print("\n".join(failures[:3]))
    assert any("at step 128" in failure for failure in failures)


def test_wrong_word_is_caught(short_run):
    cases, text = short_run
    print("planting a final trim word of 17 in the close pair's search")
    lines = text.splitlines()
    start = lines.index("c 3")
    end = next(index for index, line in enumerate(lines) if line.startswith("e 3 "))
    for index in range(end - 1, start, -1):
        fields = lines[index].split()
        if fields[0] == "s" and fields[3] == "16":
            fields[3] = "17"
            lines[index] = " ".join(fields)
            break
    failures = sequencer.check(cases, "\n".join(lines) + "\n")
    print("\n".join(failures[:3]))
    assert any("final trim word 17, the model's pick 16" in failure for failure in failures)


def test_unknown_output_is_caught(short_run):
    cases, text = short_run
    print("planting an unknown trim word")

    def unknown(line):
        fields = line.split()
        fields[3] = "x"
        return " ".join(fields)
    planted = replace_line(text, lambda line: line.startswith("s 89 "), unknown)
    failures = sequencer.check(cases, planted)
    assert any("unknown output at edge 89" in failure for failure in failures)


@pytest.mark.parametrize("damage", ["garbled", "truncated", "missing case", "empty"])
def test_bad_output_fails(short_run, damage):
    cases, text = short_run
    print(f"feeding the checker {damage} output")
    if damage == "garbled":
        text = replace_line(text, lambda line: line.startswith("s 89 "), lambda line: line[:9])
    elif damage == "truncated":
        text = text[: len(text) // 2]
    elif damage == "missing case":
        text = text.replace("c 1\n", "c 9\n", 1)
    else:
        text = ""
    with pytest.raises(sequencer.BenchError):
        sequencer.check(cases, text)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    print("hiding iverilog")
    monkeypatch.setattr(sequencer.shutil, "which", lambda tool: None)
    with pytest.raises(sequencer.BenchError, match="iverilog"):
        sequencer.simulate([sequencer.pulse_case(sequencer.model_parameters())], tmp_path)
    monkeypatch.setattr(sequencer_reset.shutil, "which", lambda tool: None)
    with pytest.raises(sequencer_reset.ResetTestError, match="iverilog"):
        sequencer_reset.simulate(tmp_path)


def test_bad_plan_fails(tmp_path, monkeypatch):
    print("feeding the testbench a plan with a broken table")
    monkeypatch.setattr(sequencer, "plan_text", lambda cases, indices: "0 100 0 0 0 0 0 0\n1 2 3\n")
    with pytest.raises(sequencer.BenchError, match="vvp failed"):
        sequencer.simulate([sequencer.pulse_case(sequencer.model_parameters())], tmp_path)


def test_reset_run(tmp_path):
    print("running the reset test")
    text = sequencer_reset.simulate(tmp_path)
    assert sequencer_reset.unknown_outputs(text) == 0
    assert sequencer_reset.wrong_reset_values(text) == 0


def test_reset_values_figure():
    print("reading wrong_reset_values")
    assert sequencer_reset.wrong_reset_values("wrong_reset_values = 2\nunknown_outputs = 0\n") == 2
    for text in ("", "wrong_reset_values = \n", "wrong_reset_values = 1\nwrong_reset_values = 1\n"):
        with pytest.raises(sequencer_reset.ResetTestError):
            sequencer_reset.wrong_reset_values(text)


@pytest.mark.parametrize("text, wanted", [
    ("reset: something\nunknown_outputs = 0\n", 0),
    ("unknown_outputs = 3\n", 3),
    ("unknown_outputs = 2\nunknown_outputs = 2\n", None),
    ("unknown_outputs = x\n", None),
    ("", None),
    ("reset: the search did not finish\nunknown_outputs = 0\n", None),
    ("reset: the conversion after the search did not read 255\nunknown_outputs = 0\n", None),
])
def test_reset_figure(text, wanted):
    print(f"reading {text!r}")
    if wanted is None:
        with pytest.raises(sequencer_reset.ResetTestError):
            sequencer_reset.unknown_outputs(text)
    else:
        assert sequencer_reset.unknown_outputs(text) == wanted


def test_search_cases_straddle_every_step():
    print("checking that the planned searches pick each word on both sides of every step")
    parameters = sequencer.model_parameters()
    boundaries = sequencer.factor_boundaries(parameters)
    assert [word for word, _, _ in boundaries] == list(range(31))
    for word, below, above in boundaries:
        assert 0 < above - below < 1e-6
        assert sequencer.model.pick_trim(sequencer.model.scaled_ramp(parameters, below)) == word + 1
        assert sequencer.model.pick_trim(sequencer.model.scaled_ramp(parameters, above)) == word
    # a slower ramp reads more codes and needs a larger word
    middle = [(below + above) / 2 for _, below, above in boundaries]
    assert middle == sorted(middle, reverse=True)
