#!/usr/bin/env python3
"""Channel bench"""

import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel_measure as measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
COSIM = ROOT / "build/cosim/tonslope_sequencer_cosim.so"

# conversions after the discarded power-up one
PHOTOCURRENTS_PA = [0, 50, 500, 950, 0]
TRIM = 16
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


def photocurrent_source(temp_c):
    """PWL of the photodiode current: dark current plus one step each conversion."""
    dark = measure.dark_current_pa(temp_c) * 1e-12
    points = [(0.0, dark)]
    level = dark
    for index, photo in enumerate([0] + PHOTOCURRENTS_PA):
        # change the current while the node is held in reset
        at = (FIRST_CONVERSION_US + index * STEPS + 4.0) * 1e-6
        new = dark + photo * 1e-12
        points += [(at, level), (at + 100e-9, new)]
        level = new
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def deck(temp_c, stop_us):
    # d_cosim lists each vector from its most significant bit down
    inputs = ["cmp_logic"] + [f"trim_in{bit}" for bit in reversed(range(5))] + ["trim_load", "convert", "rst_n", "clk"]
    outputs = (["calibrated", "valid"] + list(reversed(CODE_BITS)) + list(reversed(TRIM_BITS))
               + ["ramp_run", "ramp_pre", "cal_dump", "cal_int", "pd_clamp", "pd_int", "rst"])
    trim_in = [(TRIM >> bit) & 1 for bit in range(5)]
    lines = [
        "* tonslope channel with the sequencer in d_cosim",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {STDCELLS}",
        f".include {ROOT}/spice/tonslope_core.spice",
        f".include {ROOT}/spice/tonslope_channel.spice",
        "",
        "* supplies",
        f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP_US}u {{vdd}})",
        f"vlogic vddd 0 pwl(0 0 {SUPPLY_RAMP_US}u {{vddd}})",
        "",
        "* bench sources",
        f"iref vdd iref pwl(0 0 {SUPPLY_RAMP_US}u 50n)",
        "rref iref 0 1g",
        "cref iref 0 1p",
        f"ipd pd 0 pwl({photocurrent_source(temp_c)})",
        "cpd pd 0 1p",
        "ical ical 0 500p",
        "rcal ical 0 1t",
        "ccal ical 0 1p",
        "vclock clock_source 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)",
        "rclock clock_source clk 1k",
        "cclock clk 0 5f",
        f"vrelease rst_n 0 pwl(0 0 {RELEASE_US}u 0 {RELEASE_US + 0.005}u {{vddd}})",
        f"vconvert convert 0 pwl(0 0 {RELEASE_US}u 0 {RELEASE_US + 0.005}u {{vddd}})",
        f"vtrimload trim_load 0 pwl(0 0 {SUPPLY_RAMP_US}u {{vddd}})",
    ]
    for bit, value in enumerate(trim_in):
        level = f"pwl(0 0 {SUPPLY_RAMP_US}u {{vddd}})" if value else "0"
        lines.append(f"vtrimin{bit} trim_in{bit} 0 {level}")
    lines += [
        "",
        "* sequencer",
        ".model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n",
        ".model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} "
        "input_load=1f t_rise=1n t_fall=1n",
        f".model sequencer d_cosim simulation=\"{COSIM}\" delay=100p",
        "abridge_in [" + " ".join(inputs) + "] [" + " ".join(f"d_{name}" for name in inputs) + "] to_logic",
        "asequencer [" + " ".join(f"d_{name}" for name in inputs) + "] ["
        + " ".join(f"d_{name}" for name in outputs) + "] sequencer",
        "abridge_out [" + " ".join(f"d_{name}" for name in outputs) + "] ["
        + " ".join(f"{name}_logic" for name in outputs) + "] to_analog",
        "",
        "* control buffers and comparator output buffer",
    ]
    for name in CONTROLS + TRIM_BITS:
        lines.append(f"xbuffer_{name} {name} {name}_logic vddd 0 sg13g2_buf_1")
    lines += [
        "xbuffer_cmp cmp_logic cmp vddd 0 sg13g2_buf_1",
        "",
        "* channel",
        "xchannel vdd 0 iref pd ical " + " ".join(CONTROLS + TRIM_BITS) + " cmp tonslope_channel",
        "",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        f"save v(valid_logic) {' '.join(f'v({name}_logic)' for name in CODE_BITS)} i(vsupply) "
        + " ".join(f"v({name})" for name in CONTROLS)
        + " " + " ".join(f"v({node})" for node in PROBES.values()),
        f"tran 1u {stop_us}u",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata channel.dat v(valid_logic) "
        + " ".join(f"v({name}_logic)" for name in CODE_BITS)
        + " i(vsupply) " + " ".join(f"v({name})" for name in CONTROLS)
        + " " + " ".join(f"v({node})" for node in PROBES.values()),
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


def window_edges(times, start, stop):
    return [time for time in times if start <= time < stop]


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    if not COSIM.exists():
        raise SystemExit(f"channel: {COSIM} is missing, run make cosim")

    stop_us = FIRST_CONVERSION_US + (len(PHOTOCURRENTS_PA) + 1) * STEPS + 4
    (workdir / "channel.sp").write_text(deck(temp_c, stop_us))
    print(f"channel: simulating {stop_us:.0f} us at {os.environ.get('SIGNOFF_CORNER')}", file=sys.stderr)
    run = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=workdir, capture_output=True, text=True)
    (workdir / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SystemExit(f"channel: ngspice exited with {run.returncode}, see {workdir}/ngspice.log")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    raw = measure.read_table(workdir / "channel.dat")
    table = {vector_name(name): values for name, values in raw.items()}
    time = table["time"]
    delivered = measure.results(table, vddd)
    if len(delivered) != len(PHOTOCURRENTS_PA):
        raise SystemExit(f"channel: {len(delivered)} results delivered, {len(PHOTOCURRENTS_PA)} expected")
    codes = [code for _, code in delivered]
    for (at, code), photo in zip(delivered, PHOTOCURRENTS_PA):
        print(f"channel: {photo} pA read {code} at {at * 1e6:.1f} us", file=sys.stderr)

    # code rows
    errors = measure.code_errors(codes, PHOTOCURRENTS_PA, temp_c)
    signal = [1, 2, 3]
    print(f"code_dark_first = {codes[0]}")
    print(f"code_50pA = {codes[1]}")
    print(f"code_500pA = {codes[2]}")
    print(f"code_950pA = {codes[3]}")
    print(f"code_dark_last = {codes[4]}")
    print(f"code_error_50pA_lsb = {errors[1]:.4f}")
    print(f"code_error_500pA_lsb = {errors[2]:.4f}")
    print(f"code_error_950pA_lsb = {errors[3]:.4f}")
    print(f"dark_code_error_lsb = {measure.worst_signed([errors[0], errors[4]]):.4f}")
    print(f"dark_repeat_lsb = {codes[4] - codes[0]}")
    worst = measure.worst_error_ratio([errors[i] for i in signal], [PHOTOCURRENTS_PA[i] for i in signal])
    print(f"worst_code_error_ratio = {worst:.4f}")

    # power over the 500 pA conversion
    start, stop = delivered[1][0], delivered[2][0]
    power = measure.average_power_uw(time, -table["supply_current"], vdd, start, stop)
    print(f"analog_power_uw = {power:.4f}")

    # levels at the resets and read starts of the 500 pA conversion
    begin = stop - (STEPS - 1) * measure.STEP_S
    rst_falls = window_edges(measure.crossings(time, table["rst"], vdd / 2, rising=False), begin, stop)
    run_rises = window_edges(measure.crossings(time, table["ramp_run"], vdd / 2), begin, stop)
    if len(rst_falls) != 2 or len(run_rises) != 2:
        raise SystemExit(f"channel: {len(rst_falls)} rst falls and {len(run_rises)} read starts in one conversion")
    for label, fall in zip(["first", "second"], rst_falls):
        before = fall - 0.1e-6
        print(f"vrst_{label}_reset_v = {measure.sample(time, table['vrst'], before):.5f}")
        settle = measure.sample(time, table["int"], before) - measure.sample(time, table["vrst"], before)
        print(f"int_minus_vrst_{label}_reset_uv = {settle * 1e6:.2f}")
    starts = []
    for label, rise in zip(["signal", "reset"], run_rises):
        before = rise - 0.1e-6
        offset = measure.sample(time, table["ramp"], before) - measure.sample(time, table["vstart"], before)
        starts.append(offset)
        print(f"ramp_start_{label}_read_uv = {offset * 1e6:.2f}")
        print(f"ramp_start_minus_vrst_{label}_read_mv = "
              f"{(measure.sample(time, table['ramp'], before) - measure.sample(time, table['vrst'], before)) * 1e3:.3f}")

    # only the difference of the two read starts reaches the code
    print(f"ramp_start_difference_uv = {(starts[0] - starts[1]) * 1e6:.2f}")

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

    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"channel: {error}")
