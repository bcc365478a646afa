#!/usr/bin/env python3
"""Channel bench"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import channel_measure as measure  # noqa: E402
from model import block_runs, tonslope_model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches/channel_fixture.sp"
COSIM = ROOT / "build/cosim/tonslope_sequencer_cosim.so"

# One run on the one core that the bench is given: the discarded power-up
# conversion, then every photocurrent in turn, the last dark one after full scale.
LABELS = ["dark_first", "50pA", "500pA", "950pA", "dark_last"]
PHOTOCURRENTS_PA = [0, 50, 500, 950, 0]
DARK, MIDDLE = 0, 2
STEPS = 667
SUPPLY_RAMP_US = 10.0
RELEASE_US = SUPPLY_RAMP_US + 2.0
FIRST_CONVERSION_US = RELEASE_US + 0.5 + 64

CONTROLS = ["rst", "pd_int", "pd_clamp", "cal_int", "cal_dump", "ramp_pre", "ramp_run"]
TRIM_BITS = [f"trim{bit}" for bit in range(5)]
CODE_BITS = [f"code{bit}" for bit in range(8)]
PROBES = {
    "vrst": "xchannel.vrst",
    "vstart": "xchannel.vstart",
    "ramp": "xchannel.ramp",
    "int": "xchannel.xcore.int",
}


def photocurrent_source(photocurrents):
    """PWL of the photocurrent above dark, one step a conversion after the discarded one."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, photo in enumerate([0] + photocurrents):
        # change the current while the node is held in reset
        at = (FIRST_CONVERSION_US + index * STEPS + 4.0) * 1e-6
        new = photo * 1e-12
        points += [(at, level), (at + 100e-9, new)]
        level = new
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def stop_us(photocurrents):
    return FIRST_CONVERSION_US + (len(photocurrents) + 1) * STEPS + 4


def deck(photocurrents, trim, load=True, cosim=COSIM, stop=None, vectors=None):
    """The channel with the sequencer in d_cosim, which takes trim through trim_load unless load is false."""
    # d_cosim lists each vector from its most significant bit down
    inputs = ["cmp_out"] + [f"trim_in{bit}" for bit in reversed(range(5))] + ["trim_load", "convert", "rst_n", "clk"]
    outputs = (["calibrated", "valid"] + list(reversed(CODE_BITS)) + list(reversed(TRIM_BITS))
               + ["ramp_run", "ramp_pre", "cal_dump", "cal_int", "pd_clamp", "pd_int", "rst"])
    digital = {name: f"{name}_in" for name in CONTROLS + TRIM_BITS}
    if vectors is None:
        vectors = (["v(valid_logic)"] + [f"v({name}_logic)" for name in CODE_BITS] + ["i(vsupply)", "v(cmp)"]
                   + [f"v({name})" for name in CONTROLS] + [f"v({node})" for node in PROBES.values()])
    convert = f"pwl(0 0 {RELEASE_US}u 0 {RELEASE_US + 0.005}u {{vddd}})" if load else "0"
    trim_load = f"pwl(0 0 {SUPPLY_RAMP_US}u {{vddd}})" if load else "0"
    lines = [
        "* tonslope channel with the sequencer in d_cosim",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {FIXTURE}",
        "",
        "* photocurrent above dark",
        f"iphoto pd 0 pwl({photocurrent_source(photocurrents)})",
        "",
        "* clock, reset release and host inputs",
        "vclock clock_source 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)",
        "rclock clock_source clk 1k",
        "cclock clk 0 5f",
        f"vrelease rst_n 0 pwl(0 0 {RELEASE_US}u 0 {RELEASE_US + 0.005}u {{vddd}})",
        f"vconvert convert 0 {convert}",
        f"vtrimload trim_load 0 {trim_load}",
    ]
    for bit in range(5):
        level = f"pwl(0 0 {SUPPLY_RAMP_US}u {{vddd}})" if (trim >> bit) & 1 else "0"
        lines.append(f"vtrimin{bit} trim_in{bit} 0 {level}")
    lines += [
        "",
        "* sequencer, driving the fixture's control buffers",
        ".model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n",
        ".model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} "
        "input_load=1f t_rise=1n t_fall=1n",
        f".model sequencer d_cosim simulation=\"{cosim}\" delay=100p",
        "abridge_in [" + " ".join(inputs) + "] [" + " ".join(f"d_{name}" for name in inputs) + "] to_logic",
        "asequencer [" + " ".join(f"d_{name}" for name in inputs) + "] ["
        + " ".join(f"d_{name}" for name in outputs) + "] sequencer",
        "abridge_out [" + " ".join(f"d_{name}" for name in outputs) + "] ["
        + " ".join(digital.get(name, f"{name}_logic") for name in outputs) + "] to_analog",
        "",
        "* KLU solves this circuit about an eighth faster than the default sparse solver",
        ".options method=gear klu",
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        f"tran 1u {stop or stop_us(photocurrents)}u",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata channel.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vector_name(raw):
    name = raw
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    name = name.removesuffix("_logic")
    for key, node in PROBES.items():
        if name == node:
            return key
    if raw.lower() in ("i(vsupply)", "vsupply#branch"):
        return "supply_current"
    return name


def simulate(folder):
    """Run the deck in folder with one ngspice thread; its CPU seconds."""
    env = dict(os.environ, ROOT=str(ROOT))
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "channel.sp"], cwd=folder, env=env,
                                   stdout=log, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise SystemExit(f"channel: ngspice failed, see {folder / 'ngspice.log'}")
    return usage.ru_utime + usage.ru_stime


def window_edges(times, start, stop):
    return [time for time in times if start <= time < stop]


def reset_residues(table, vdd, valid_at):
    """Node less vrst at each rst fall of the conversion that ends at valid_at, and its change over the last step."""
    begin = valid_at - (STEPS - 1) * measure.STEP_S
    return measure.reset_residues(table["time"], table["rst"], table["int"], table["vrst"], vdd / 2,
                                  begin, valid_at)


def conversion_levels(table, vdd, valid_at):
    """Second reset, ramp start and gate levels within the conversion that ends at valid_at."""
    time = table["time"]
    begin = valid_at - (STEPS - 1) * measure.STEP_S
    run_rises = window_edges(measure.crossings(time, table["ramp_run"], vdd / 2), begin, valid_at)
    if len(run_rises) != 2:
        raise SystemExit(f"channel: {len(run_rises)} read starts in one conversion")
    residues = reset_residues(table, vdd, valid_at)
    for label, (fall, _, _) in zip(["first", "second"], residues):
        print(f"vrst_{label}_reset_v = {measure.sample(time, table['vrst'], fall - 0.1e-6):.5f}")

    # the photodiode sits at the clamp in the second reset, so its residue is settling alone
    print(f"int_minus_vrst_second_reset_uv = {residues[1][1] * 1e6:.2f}")
    starts = []
    levels = []
    for label, rise in zip(["signal", "reset"], run_rises):
        before = rise - 0.1e-6
        offset = measure.sample(time, table["ramp"], before) - measure.sample(time, table["vstart"], before)
        starts.append(offset)
        levels.append(measure.sample(time, table["ramp"], before))
        print(f"ramp_start_{label}_read_uv = {offset * 1e6:.2f}")
        print(f"ramp_start_minus_vrst_{label}_read_mv = "
              f"{(measure.sample(time, table['ramp'], before) - measure.sample(time, table['vrst'], before)) * 1e3:.3f}")

    # only the difference of the two read starts reaches the code
    print(f"ramp_start_difference_uv = {(starts[0] - starts[1]) * 1e6:.2f}")
    print(f"ramp_start_level_difference_uv = {(levels[0] - levels[1]) * 1e6:.2f}")

    # switch gate levels at their pins, as a share of vdd
    mid_reset = begin + 12 * measure.STEP_S
    mid_integration = begin + 74 * measure.STEP_S
    for name, at, label in [
        ("rst", mid_reset, "mid_reset"),
        ("ramp_pre", mid_reset, "mid_reset"),
        ("pd_int", mid_reset, "mid_reset"),
        ("pd_clamp", mid_reset, "mid_reset"),
        ("rst", mid_integration, "mid_integration"),
        ("pd_int", mid_integration, "mid_integration"),
        ("ramp_run", mid_integration, "mid_integration"),
    ]:
        print(f"gate_{name}_{label} = {measure.sample(time, table[name], at) / vdd:.3f}")


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    if not COSIM.exists():
        raise SystemExit(f"channel: {COSIM} is missing, run make cosim")

    # block runs and the model's noise-free trim pick
    try:
        parameters = block_runs.fit(workdir / "model", temp_c)
    except block_runs.BlockRunError as error:
        raise SystemExit(f"channel: block runs: {error}")
    block_cpu = block_runs.children_cpu_s()
    trim = tonslope_model.pick_trim(parameters)
    print(f"trim_word = {trim}")
    print(f"gain_untrimmed_pct = {tonslope_model.untrimmed_gain_pct(parameters):.4f}")
    print(f"gain_trimmed_pct = {tonslope_model.gain_pct(parameters, trim):.4f}")
    print(f"model_inl_lsb = {tonslope_model.inl_lsb(parameters, trim):.4f}")
    print(f"model_comparator_delay_steps = {parameters.comparator_delay:.3f}")
    print(f"block_runs_cpu_s = {block_cpu:.1f}")

    # conversions
    folder = workdir / "run"
    folder.mkdir(exist_ok=True)
    (folder / "channel.sp").write_text(deck(PHOTOCURRENTS_PA, trim))
    print(f"channel: converting {len(PHOTOCURRENTS_PA)} photocurrents at {os.environ.get('SIGNOFF_CORNER')}, "
          f"trim {trim}", file=sys.stderr)
    run_cpu = simulate(folder)

    raw = measure.read_table(folder / "channel.dat")
    table = {vector_name(vector): values for vector, values in raw.items()}
    delivered = measure.results(table, vddd)
    if len(delivered) != len(PHOTOCURRENTS_PA):
        raise SystemExit(f"channel: {len(delivered)} results delivered, {len(PHOTOCURRENTS_PA)} expected")
    codes = []
    displacements = []
    for (at, code), photo in zip(delivered, PHOTOCURRENTS_PA):
        print(f"channel: {photo} pA read {code} at {at * 1e6:.1f} us", file=sys.stderr)
        codes.append(code)
        # a read that never crosses has no displacement, but the codes still stand
        begin = at - (STEPS - 1) * measure.STEP_S
        try:
            reads = measure.read_displacements(table["time"], table["ramp_run"], table["cmp"],
                                               table["int"], vdd / 2, begin, at)
        except measure.MeasureError as error:
            print(f"channel: {photo} pA: {error}", file=sys.stderr)
            reads = []
        if len(reads) == 2:
            displacements.append((reads[0][2], reads[1][2]))
        else:
            print(f"channel: {len(reads)} reads crossed in the conversion ending at {at * 1e6:.1f} us",
                  file=sys.stderr)
            displacements.append(None)

    # power and levels over the 500 pA conversion
    at = delivered[MIDDLE][0]
    power = measure.average_power_uw(table["time"], -table["supply_current"], vdd,
                                     at - STEPS * measure.STEP_S, at)
    print(f"analog_power_uw = {power:.4f}")
    conversion_levels(table, vdd, at)

    # First reset: with no photocurrent the node less vrst is the settling
    # residue; with light it also holds the reset switch's drop, a gain.
    _, dark_residue, dark_change = reset_residues(table, vdd, delivered[DARK][0])[0]
    _, lit_residue, _ = reset_residues(table, vdd, at)[0]
    print(f"first_reset_residue_dark_uv = {dark_residue * 1e6:.2f}")
    print(f"first_reset_residue_change_uv = {dark_change * 1e6:.2f}")
    print(f"first_reset_switch_drop_500pA_uv = {(lit_residue - dark_residue) * 1e6:.2f}")

    # code rows
    errors = measure.code_errors(codes, PHOTOCURRENTS_PA, temp_c)
    signal = [1, 2, 3]
    for label, code in zip(LABELS, codes):
        print(f"code_{label} = {code}")
    for index in signal:
        print(f"code_error_{LABELS[index]}_lsb = {errors[index]:.4f}")
    print(f"dark_code_error_lsb = {measure.worst_signed([errors[0], errors[4]]):.4f}")
    print(f"dark_repeat_lsb = {codes[4] - codes[0]}")
    worst = measure.worst_error_ratio([errors[i] for i in signal], [PHOTOCURRENTS_PA[i] for i in signal])
    print(f"worst_code_error_ratio = {worst:.4f}")

    # node displacement from each read's start to its crossing
    differences = []
    for label, reads in zip(LABELS, displacements):
        if reads is None:
            differences.append(None)
            continue
        signal_read, reset_read = reads
        print(f"displacement_signal_{label}_uv = {signal_read * 1e6:.2f}")
        print(f"displacement_reset_{label}_uv = {reset_read * 1e6:.2f}")
        differences.append((signal_read - reset_read) * 1e6)
        print(f"displacement_difference_{label}_uv = {differences[-1]:.2f}")
    if None in (differences[0], differences[2], differences[3]):
        print("channel: no displacement_nonproportional_uv, since a read never crossed", file=sys.stderr)
    else:
        bow = measure.nonproportional((codes[0], differences[0]), (codes[2], differences[2]),
                                      (codes[3], differences[3]))
        print(f"displacement_nonproportional_uv = {bow:.2f}")

    # the model's codes at the same corner and word, mid-scale and near full scale
    model_code = tonslope_model.code(parameters, 500e-12, trim)
    print(f"model_code_500pA = {model_code}")
    print(f"model_exact_code_500pA = {tonslope_model.exact_code(parameters, 500e-12, trim):.3f}")
    print(f"model_midscale_error_lsb = {model_code - codes[2]}")
    model_code = tonslope_model.code(parameters, 950e-12, trim)
    print(f"model_code_950pA = {model_code}")
    print(f"model_exact_code_950pA = {tonslope_model.exact_code(parameters, 950e-12, trim):.3f}")
    print(f"model_error_950pA_lsb = {model_code - codes[3]}")

    print(f"conversion_run_cpu_s = {run_cpu:.1f}")
    print(f"cpu_s = {block_cpu + run_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"channel: {error}")
