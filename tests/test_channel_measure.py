"""Channel measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import channel_measure as measure  # noqa: E402

VDDD = 1.2


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def pulse_train(time, rises, width, high=VDDD, edge=5e-9):
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - width) / edge, 0, 1)
        wave += high * (up - down)
    return wave


def results_table(codes, rises):
    time = np.linspace(0, rises[-1] + 5e-6, 20001)
    table = {"time": time, "valid": pulse_train(time, rises, 1e-6)}
    for bit in range(8):
        # hold each code for 100 us around its valid pulse
        wave = np.zeros_like(time)
        for code, rise in zip(codes, rises):
            if code >> bit & 1:
                wave += pulse_train(time, [rise - 50e-6], 100e-6)
        table[f"code{bit}"] = wave
    return table


def test_dark_current_halves_every_ten_degrees():
    print("checking dark current at 70, 60 and 27 C")
    assert measure.dark_current_pa(70) == pytest.approx(2.0)
    assert measure.dark_current_pa(60) == pytest.approx(1.0)
    assert measure.dark_current_pa(27) == pytest.approx(2.0 * 2 ** -4.3)


def test_ideal_code_of_known_currents():
    print("checking ideal codes at 70 C")
    assert measure.ideal_code(500, 70) == pytest.approx(502 / 3.90625)
    assert measure.ideal_code(0, 70) == pytest.approx(0.512)
    assert measure.ideal_code(950, 70) == pytest.approx(243.712)


def test_read_table_round_trip(tmp_path):
    print("reading a written table back")
    path = write_table(tmp_path / "t.dat", {"time": [0, 1, 2], "valid": [0.0, 1.2, 0.0]})
    table = measure.read_table(path)
    assert list(table) == ["time", "valid"]
    assert table["valid"][1] == pytest.approx(1.2)


def test_read_table_missing_fails(tmp_path):
    print("reading a missing table")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.dat")


def test_read_table_garbled_fails(tmp_path):
    print("reading a garbled table")
    path = tmp_path / "bad.dat"
    path.write_text("time valid\n0 0\n1 nonsense\n2 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)
    path.write_text("time valid\n0 0\n1\n2 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_crossings_pick_the_right_edge():
    print("finding rising and falling crossings of a known ramp")
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, values, 0.25) == [pytest.approx(0.25)]
    assert measure.crossings(time, values, 0.25, rising=False) == [pytest.approx(2.75)]


def test_results_decode_codes_in_order():
    print("decoding 12, 128 and 243 from a valid pulse train")
    rises = [200e-6, 867e-6, 1534e-6]
    table = results_table([12, 128, 243], rises)
    delivered = measure.results(table, VDDD)
    assert [code for _, code in delivered] == [12, 128, 243]
    assert delivered[0][0] == pytest.approx(rises[0], abs=1e-7)


def test_results_missing_vector_fails():
    print("decoding with a code bit missing")
    table = results_table([5], [100e-6])
    del table["code3"]
    with pytest.raises(measure.MeasureError):
        measure.results(table, VDDD)


def test_code_errors_sign_and_size():
    print("checking code error signs at 27 C")
    dark = measure.dark_current_pa(27) / 3.90625
    errors = measure.code_errors([13, 125], [50, 500], 27)
    assert errors[0] == pytest.approx(13 - 50 / 3.90625 - dark)
    assert errors[1] == pytest.approx(125 - 128 - dark)
    assert errors[1] < 0 < errors[0]


def test_code_errors_count_mismatch_fails():
    with pytest.raises(measure.MeasureError):
        measure.code_errors([1, 2], [50], 27)


def test_worst_ratio_picks_worst_in_both_orders():
    print("picking the worst error ratio in either order")
    photos = [50, 950]
    # 2.0 LSB at 50 pA is 0.862 of its tolerance, 4.0 LSB at 950 pA is 0.495
    assert measure.worst_error_ratio([2.0, 4.0], photos) == pytest.approx(2.0 / 2.32)
    assert measure.worst_error_ratio([4.0, 2.0], photos[::-1]) == pytest.approx(2.0 / 2.32)
    assert measure.worst_error_ratio([-3.0, 0.5], photos) == pytest.approx(3.0 / 2.32)


def test_worst_ratio_empty_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_error_ratio([], [])


def test_worst_signed_keeps_sign_in_both_orders():
    print("keeping the sign of the largest magnitude")
    assert measure.worst_signed([0.5, -1.5]) == -1.5
    assert measure.worst_signed([-1.5, 0.5]) == -1.5
    assert measure.worst_signed([1.25, -0.25]) == 1.25
    with pytest.raises(measure.MeasureError):
        measure.worst_signed([])


def test_average_power_of_known_current():
    print("averaging 750 nA at 1.2 V")
    time = np.linspace(0, 1e-3, 1001)
    current = np.full_like(time, 750e-9)
    assert measure.average_power_uw(time, current, 1.2, 0.2e-3, 0.8e-3) == pytest.approx(0.9)


def test_average_power_of_pulsed_current():
    print("averaging a 50 % duty current")
    time = np.linspace(0, 1e-3, 100001)
    current = np.where(time < 0.5e-3, 1e-6, 0.0)
    assert measure.average_power_uw(time, current, 1.0, 0.0, 1e-3) == pytest.approx(0.5, rel=1e-3)


def test_average_power_rejects_bad_windows_and_signs():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power_uw(time, np.full_like(time, 1e-6), 1.2, 0.5e-3, 0.5e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power_uw(time, np.full_like(time, 1e-6), 1.2, 0.5e-3, 2e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power_uw(time, np.full_like(time, -1e-6), 1.2, 0.0, 1e-3)


def read_waves(time, reads, slope_v_per_s, before_v_per_s=0.0):
    """A run pulse per read, cmp falling at each read's crossing, a node moving at set rates."""
    run = np.zeros_like(time)
    cmp = np.full_like(time, VDDD)
    node = np.zeros_like(time)
    for start, crossing, stop in reads:
        run += pulse_train(time, [start], stop - start)
        cmp -= pulse_train(time, [crossing], stop - crossing)
        inside = (time > start) & (time < stop)
        node[inside] += slope_v_per_s * (time[inside] - start)
    node += before_v_per_s * time
    return run, cmp, node


def test_read_displacement_of_a_known_slope():
    print("measuring a node that falls 3 uV a step during two reads")
    time = np.linspace(0, 700e-6, 70001)
    reads = [(10e-6, 310e-6, 394e-6), (420e-6, 484e-6, 548e-6)]
    run, cmp, node = read_waves(time, reads, -3.0)
    found = measure.read_displacements(time, run, cmp, node, VDDD / 2, 0, 700e-6)
    assert len(found) == 2
    assert found[0][1] == pytest.approx(310e-6 + 2.5e-9, abs=5e-9)
    assert found[0][2] == pytest.approx(-900e-6, rel=0.01)
    assert found[1][2] == pytest.approx(-192e-6, rel=0.01)


def test_read_displacement_keeps_the_window():
    print("keeping only the reads that start inside the window")
    time = np.linspace(0, 700e-6, 70001)
    reads = [(10e-6, 310e-6, 394e-6), (420e-6, 484e-6, 548e-6)]
    run, cmp, node = read_waves(time, reads, 2.0)
    found = measure.read_displacements(time, run, cmp, node, VDDD / 2, 400e-6, 700e-6)
    assert len(found) == 1
    assert found[0][2] == pytest.approx(128e-6, rel=0.01)


def test_read_displacement_without_a_crossing_fails():
    print("a read whose comparator never falls")
    time = np.linspace(0, 500e-6, 50001)
    run, _, node = read_waves(time, [(10e-6, 310e-6, 394e-6)], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.read_displacements(time, run, np.full_like(time, VDDD), node, VDDD / 2, 0, 500e-6)
    with pytest.raises(measure.MeasureError):
        measure.read_displacements(time, run, np.full_like(time, VDDD), node, VDDD / 2, 5e-4, 5e-4)


def test_nonproportional_part_of_a_line_and_a_bow():
    print("splitting a displacement into its line and its bow")
    assert measure.nonproportional((0, -10.0), (128, -138.0), (243, -253.0)) == pytest.approx(0.0)
    assert measure.nonproportional((0, -10.0), (128, -118.0), (243, -253.0)) == pytest.approx(20.0)
    assert measure.nonproportional((0, 10.0), (128, 138.0), (243, 253.0)) == pytest.approx(0.0)
    assert measure.nonproportional((0, 0.0), (100, 40.0), (200, 0.0)) == pytest.approx(40.0)
    with pytest.raises(measure.MeasureError):
        measure.nonproportional((5, 0.0), (6, 1.0), (5, 2.0))


def reset_waves(time, falls, first, second, tau):
    """rst high for 24 us before each fall; the node settles on vrst with tau toward a residue."""
    rst = np.zeros_like(time)
    node = np.full_like(time, 0.38)
    for fall, residue in zip(falls, (first, second)):
        rst += pulse_train(time, [fall - 24e-6], 24e-6)
        inside = (time >= fall - 24e-6) & (time < fall)
        # 10 mV away at the reset's start, then an exponential onto vrst plus the residue
        node[inside] = 0.38 + residue + 10e-3 * np.exp(-(time[inside] - fall + 24e-6) / tau)
    return rst, node, np.full_like(time, 0.38)


def test_reset_residues_of_known_levels():
    print("node settled 15 uV above vrst at the first fall and 4 uV below at the second")
    time = np.linspace(0, 700e-6, 140001)
    rst, node, vrst = reset_waves(time, [30e-6, 540e-6], 15e-6, -4e-6, 0.5e-6)
    found = measure.reset_residues(time, rst, node, vrst, VDDD / 2, 0, 700e-6)
    assert [fall for fall, _, _ in found] == pytest.approx([30e-6 + 2.5e-9, 540e-6 + 2.5e-9], abs=2e-9)
    assert found[0][1] == pytest.approx(15e-6, abs=0.1e-6)
    assert found[1][1] == pytest.approx(-4e-6, abs=0.1e-6)
    assert found[0][2] == pytest.approx(0.0, abs=0.1e-6)


def test_reset_residues_show_a_node_still_settling():
    print("a slow node: 10 mV e^(-t/4 us) is 27 uV at 23.9 us and 35 uV one step earlier")
    time = np.linspace(0, 700e-6, 140001)
    rst, node, vrst = reset_waves(time, [30e-6, 540e-6], 0.0, 0.0, 4e-6)
    first = measure.reset_residues(time, rst, node, vrst, VDDD / 2, 0, 700e-6)[0]
    expected = 10e-3 * np.exp(-23.9 / 4)
    assert first[1] == pytest.approx(expected, rel=0.02)
    assert first[2] == pytest.approx(expected - 10e-3 * np.exp(-22.9 / 4), rel=0.02)
    assert first[2] < 0


def test_reset_residues_need_two_falls():
    print("one rst fall in the window, an empty window, a node below vrst read with its sign")
    time = np.linspace(0, 700e-6, 140001)
    rst, node, vrst = reset_waves(time, [30e-6, 540e-6], -20e-6, 0.0, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.reset_residues(time, rst, node, vrst, VDDD / 2, 0, 300e-6)
    with pytest.raises(measure.MeasureError):
        measure.reset_residues(time, rst, node, vrst, VDDD / 2, 300e-6, 300e-6)
    assert measure.reset_residues(time, rst, node, vrst, VDDD / 2, 0, 700e-6)[0][1] < -19e-6
