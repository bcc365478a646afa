"""Search bench tests"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import channel  # noqa: E402
import channel_measure as measure  # noqa: E402
import search  # noqa: E402

VDDD = 1.2
STEP = 1e-6


def table(words, final, calibrated_at, valid_at=None, cal_low_pair=None):
    """Vectors of a search run: each pair's trial word, then the final word once calibrated."""
    time = numpy.arange(0.0, (channel.FIRST_CONVERSION_US + 11 * channel.STEPS + 10) * 1e-6, STEP)
    microseconds = time * 1e6
    word = numpy.full(len(time), 16)
    cal_int = numpy.zeros(len(time))
    for pair, trial in enumerate(words):
        start = channel.FIRST_CONVERSION_US + (1 + 2 * pair) * channel.STEPS
        inside = (microseconds >= start) & (microseconds < start + 2 * channel.STEPS)
        word[inside] = trial
        if pair != cal_low_pair:
            cal_int[(microseconds >= start) & (microseconds < start + 124)] = VDDD
    word[microseconds >= calibrated_at * 1e6] = final
    vectors = {"time": time, "v(calibrated_logic)": numpy.where(time >= calibrated_at, VDDD, 0.0),
               "v(valid_logic)": numpy.zeros(len(time)), "v(cal_int)": cal_int}
    if valid_at is not None:
        vectors["v(valid_logic)"][(time >= valid_at) & (time < valid_at + STEP)] = VDDD
    for bit in range(5):
        vectors[f"v(trim{bit}_in)"] = ((word >> bit) & 1) * VDDD
    return vectors


def test_word_and_trials():
    print("checking a search's word, trials and time")
    at = 7400e-6
    result = search.search_result(table([16, 8, 12, 14, 13], 13, at), VDDD / 2)
    assert result[0] == pytest.approx(at, abs=STEP)
    assert result[1] == 13
    assert result[2] == [16, 8, 12, 14, 13]
    # an unequal pair in the other order reads back as played
    result = search.search_result(table([16, 24, 28, 26, 27], 26, at), VDDD / 2)
    assert result[1:] == (26, [16, 24, 28, 26, 27])


def test_broken_runs_fail():
    print("checking that a run without one calibrated rise, with a code or without ICAL fails")
    words = [16, 8, 12, 14, 13]
    never = table(words, 13, 1.0)
    with pytest.raises(measure.MeasureError):
        search.search_result(never, VDDD / 2)
    with pytest.raises(measure.MeasureError):
        search.search_result(table(words, 13, 7400e-6, valid_at=3000e-6), VDDD / 2)
    with pytest.raises(measure.MeasureError):
        search.search_result(table(words, 13, 7400e-6, cal_low_pair=2), VDDD / 2)
    twice = table(words, 13, 7400e-6)
    twice["v(calibrated_logic)"][(twice["time"] > 7410e-6) & (twice["time"] < 7412e-6)] = 0.0
    with pytest.raises(measure.MeasureError):
        search.search_result(twice, VDDD / 2)
    missing = table(words, 13, 7400e-6)
    del missing["v(trim3_in)"]
    with pytest.raises(KeyError):
        search.search_result(missing, VDDD / 2)


def test_model_trials_follow_the_search():
    print("checking the model's trial words")
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_model import parameters
    trials = search.model_trials(parameters())
    assert trials[0] == 16
    assert len(trials) >= 5


def test_search_record_reads_one_pair_a_step():
    print("checking the search record's steps and a missing log")
    import search_runs
    figures = {"model_trial_1": "16", "model_difference_1": "127", "model_trial_2": "8",
               "model_difference_2": "137"}
    figures.update({f"model_trial_{pair}": "12" for pair in range(3, 35)})
    figures.update({f"model_difference_{pair}": "129" for pair in range(3, 35)})
    figures.update({"model_trial_35": "14", "model_difference_35": "126"})
    assert search_runs.model_steps(figures) == [("16", "127"), ("8", "137"), ("12", "129"), ("14", "126")]
    assert search_runs.model_steps({}) == []
    results = {}
    search_runs.run_corner("no_such_corner", results, simulate=False)
    assert results["no_such_corner"][2]
