#!/usr/bin/env python3
"""Power-up search on transistors"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import channel  # noqa: E402
import channel_measure as measure  # noqa: E402
from model import block_runs, tonslope_model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build/search/tonslope_sequencer_cosim.so"

# the discarded power-up conversion and one pair a bit
CONVERSIONS = 1 + 2 * tonslope_model.TRIM_BITS
TRIM_BITS = [f"trim{bit}" for bit in range(tonslope_model.TRIM_BITS)]
VECTORS = ["v(calibrated_logic)", "v(valid_logic)", "v(cal_int)"] + [f"v({name}_in)" for name in TRIM_BITS]


def word_at(table, at, threshold):
    """The trim word on the fixture's trim inputs at a time."""
    return sum((measure.sample(table["time"], table[f"v({name}_in)"], at) > threshold) << bit
               for bit, name in enumerate(TRIM_BITS))


def search_result(table, threshold):
    """Time at which calibrated rises, the word then, and the trial word of each pair."""
    time = table["time"]
    calibrated = table["v(calibrated_logic)"] > threshold
    rises = time[1:][calibrated[1:] & ~calibrated[:-1]]
    if len(rises) != 1:
        raise measure.MeasureError(f"calibrated rose {len(rises)} times")
    if (table["v(valid_logic)"] > threshold).any():
        raise measure.MeasureError("the search delivered a code")

    # each pair's word, read in the middle of its conversion A
    trials = []
    for pair in range(tonslope_model.TRIM_BITS):
        start = (channel.FIRST_CONVERSION_US + (1 + 2 * pair) * channel.STEPS) * 1e-6
        if measure.sample(time, table["v(cal_int)"], start + 50e-6) < threshold:
            raise measure.MeasureError(f"cal_int is low in pair {pair + 1}'s conversion A")
        trials.append(word_at(table, start + 300e-6, threshold))
    return rises[0], word_at(table, rises[0] + 2e-6, threshold), trials


def model_trials(parameters):
    """The trial word of each step in the model's noise-free search, whose repeats all read alike."""
    trials = []

    def pair(word):
        if not trials or trials[-1] != word:
            trials.append(word)
        return tonslope_model.calibration_difference(parameters, word)
    tonslope_model.search_trim(pair)
    return trials


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    if not COSIM.exists():
        raise SystemExit(f"search: {COSIM} is missing, run make search")

    # the model's noise-free pick at this corner
    try:
        parameters = block_runs.fit(workdir / "model", temp_c)
    except block_runs.BlockRunError as error:
        raise SystemExit(f"search: block runs: {error}")
    pick = tonslope_model.pick_trim(parameters)
    print(f"model_trim_word = {pick}")
    for pair, word in enumerate(model_trials(parameters)):
        print(f"model_trial_{pair + 1} = {word}")
        print(f"model_difference_{pair + 1} = {tonslope_model.calibration_difference(parameters, word)}")

    # the channel with trim_load and convert low, so that the sequencer searches
    stop = channel.FIRST_CONVERSION_US + CONVERSIONS * channel.STEPS + 10
    folder = workdir / "run_search"
    folder.mkdir(exist_ok=True)
    (folder / "channel.sp").write_text(channel.deck([], 0, load=False, cosim=COSIM, stop=stop, vectors=VECTORS))
    print(f"search: the whole search on transistors at {os.environ.get('SIGNOFF_CORNER')}, {stop:.0f} us",
          file=sys.stderr)
    with open(folder / "ngspice.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=folder, env=dict(os.environ, ROOT=str(ROOT)),
                             stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise SystemExit(f"search: ngspice failed, see {folder / 'ngspice.log'}")

    table = measure.read_table(folder / "channel.dat")
    at, word, trials = search_result(table, vddd / 2)
    for pair, trial in enumerate(trials):
        print(f"search_trial_{pair + 1} = {trial}")
    print(f"calibrated_us = {at * 1e6:.1f}")
    print(f"search_trim_word = {word}")
    print(f"search_less_model_words = {word - pick}")
    print(f"cpu_s = {block_runs.children_cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"search: {error}")
