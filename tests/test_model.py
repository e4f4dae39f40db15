import math
import os
import re

import pytest

from model import bench, read_error
from measure.waves import MeasureError
from model.bench import BenchError
from model.read_error import ModelError, Parameters, Side


def side(**changes):
    values = dict(read_charge=6e-15, read_charge_sigma=0.3e-15, capacitance=24e-15, coupling=0.05,
                  kickback_sae=0.02, kickback=0.2)
    values.update(changes)
    return Side(**values)


def parameters(**changes):
    values = dict(zero=side(), one=side(), offset_mean=0.0, offset_sigma=0.012, noise_sigma=0.0005)
    values.update(changes)
    return Parameters(**values)


# SPLIT
def test_split_from_charge_capacitance_coupling_and_kickback():
    # 6 fC on 24 fF is 250 mV, of which the floating bitline follows 5 %
    assert read_error.split_released(side()) == pytest.approx(0.2375, rel=1e-9)
    assert read_error.split_at_sae(side()) == pytest.approx(0.2375 * 0.98, rel=1e-9)
    assert read_error.split_at_decision(side()) == pytest.approx(0.19, rel=1e-9)


def test_kickback_that_helps_the_split_raises_it():
    assert read_error.split_at_decision(side(kickback=-0.05)) == pytest.approx(0.2375 * 1.05, rel=1e-9)


def test_split_spread_follows_the_charge_spread():
    assert read_error.split_sigma(side()) == pytest.approx(0.19 * 0.05, rel=1e-9)


def test_total_spread_adds_in_quadrature():
    expected = math.sqrt((0.19 * 0.05) ** 2 + 0.012 ** 2 + 0.0005 ** 2)
    assert read_error.total_sigma(parameters(), side()) == pytest.approx(expected, rel=1e-9)


# FAILURE RATE
def test_failure_rate_at_five_sigma():
    # 100 mV of split against 20 mV of spread is five sigma: 2.8665e-7 for either stored value
    quiet = side(read_charge=0.1 * 24e-15, read_charge_sigma=0.0, coupling=0.0, kickback=0.0)
    found = read_error.fail_rate(parameters(zero=quiet, one=quiet, offset_sigma=0.02, noise_sigma=0.0))
    assert found == pytest.approx(2.866515719e-7, rel=1e-6)


def test_offset_mean_helps_one_value_and_hurts_the_other():
    quiet = side(read_charge=0.1 * 24e-15, read_charge_sigma=0.0, coupling=0.0, kickback=0.0)
    for mean in (0.01, -0.01):
        found = parameters(zero=quiet, one=quiet, offset_mean=mean, offset_sigma=0.02, noise_sigma=0.0)
        margins = read_error.margins(found)
        assert sorted(margins.values()) == pytest.approx([0.09, 0.11])
        assert margins["one"] == pytest.approx(0.1 - mean)
        assert read_error.margin_sigmas(found) == pytest.approx(4.5)
        expected = 0.5 * (0.5 * math.erfc(4.5 / math.sqrt(2)) + 0.5 * math.erfc(5.5 / math.sqrt(2)))
        assert read_error.fail_rate(found) == pytest.approx(expected, rel=1e-9)


def test_worse_side_sets_the_margin_in_either_order():
    weak, strong = side(read_charge=4e-15), side(read_charge=8e-15)
    first = read_error.margin_sigmas(parameters(zero=weak, one=strong))
    second = read_error.margin_sigmas(parameters(zero=strong, one=weak))
    assert first == pytest.approx(second)
    expected = read_error.split_at_decision(weak) / read_error.total_sigma(parameters(), weak)
    assert first == pytest.approx(expected)


@pytest.mark.parametrize("changes", [
    {"capacitance": 0.0}, {"capacitance": -24e-15}, {"read_charge": float("nan")}, {"coupling": 1.0},
    {"kickback": 1.0}, {"read_charge_sigma": -1e-16}, {"read_charge": "6e-15"}, {"capacitance": True},
])
def test_garbled_side_fails(changes):
    with pytest.raises(ModelError):
        read_error.fail_rate(parameters(zero=side(**changes)))


def test_missing_spread_fails():
    quiet = side(read_charge_sigma=0.0)
    with pytest.raises(ModelError):
        read_error.fail_rate(parameters(zero=quiet, one=quiet, offset_sigma=0.0, noise_sigma=0.0))


# AGREEMENT
def test_error_in_both_directions():
    assert read_error.error_pct(0.22, 0.2) == pytest.approx(10)
    assert read_error.error_pct(0.18, 0.2) == pytest.approx(10)


@pytest.mark.parametrize("transistor", [0.0, -0.2, float("nan")])
def test_wrong_way_split_cannot_be_compared(transistor):
    with pytest.raises(ModelError):
        read_error.error_pct(0.2, transistor)


# MEASUREMENTS OF THE BENCH
def test_integral_of_a_ramp():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    assert bench.integral(time, [0.0, 1.0, 2.0, 3.0], 0.5e-9, 2.5e-9) == pytest.approx(3e-9)


def test_integral_outside_the_run_fails():
    with pytest.raises(BenchError):
        bench.integral([0.0, 1e-9], [1.0, 1.0], 0.0, 2e-9)


def test_capacitance_of_a_steady_discharge():
    # 10 uA for 1 ns takes 10 fC; a 100 mV fall makes that 100 fF, and the other line follows 5 mV
    time = [0.0, 1e-9, 2e-9]
    fall = [1.8, 1.7, 1.6]
    other = [1.8, 1.795, 1.79]
    current = [10e-6] * 3
    assert bench.bitline_capacitance(time, fall, current, 0.0, 1e-9) == pytest.approx(100e-15)
    assert bench.following(time, fall, other, 0.0, 1e-9) == pytest.approx(0.05)


def test_capacitance_of_a_rising_line_fails():
    with pytest.raises(BenchError):
        bench.bitline_capacitance([0.0, 1e-9], [1.6, 1.7], [10e-6] * 2, 0.0, 1e-9)


def test_replay_starts_at_zero():
    text = bench.replay([0.0, 1e-9, 2e-9, 3e-9], [0.0, 1.0, 2.0, 3.0], 1.5e-9, 1e-9)
    assert text == "PWL(0.00000e+00 1.50000 5.00000e-10 2.00000)"


def test_splits_are_signed_by_the_stored_data():
    time = [index * 1e-10 for index in range(21)]
    sae = [0.0] * 10 + [1.8] * 11
    data = {"time": time, "sae": sae, "rwlb": [1.8] * 21}
    for bit in bench.COLUMNS:
        low = [1.8 - 0.02 * min(index, 10) for index in range(21)]
        high = [1.8] * 21
        stored = bench.pattern.split_state(bench.pattern.SPLIT_ROW, bit)
        data[f"rbl{bit}"], data[f"rblb{bit}"] = (high, low) if stored else (low, high)
        data[f"latchp{bit}"] = [1.8] * 21
        data[f"latchn{bit}"] = [1.8] * 12 + [0.0] * 9
    found = bench.column_splits(data, 1.8, 0.0)
    assert all(value == pytest.approx(0.19) for value in found["split_sae"].values())
    # the same bitlines read as the other stored value give a negative split
    for bit in bench.COLUMNS:
        data[f"rbl{bit}"], data[f"rblb{bit}"] = data[f"rblb{bit}"], data[f"rbl{bit}"]
    swapped = bench.column_splits(data, 1.8, 0.0)
    assert all(value == pytest.approx(-0.19) for value in swapped["split_sae"].values())


def test_operating_point(tmp_path):
    path = tmp_path / "bias.txt"
    path.write_text(" vdd v(xsa.sn)\n 1.8 0.9\n")
    assert bench.operating_point(path)["v(xsa.sn)"] == pytest.approx(0.9)
    path.write_text(" vdd v(xsa.sn)\n 1.8 nonsense\n")
    with pytest.raises(BenchError):
        bench.operating_point(path)
    with pytest.raises(BenchError):
        bench.operating_point(tmp_path / "missing.txt")


def test_flat_noise_density():
    frequency = [1e2, 1e3, 1e6, 1e9, 1e10]
    density = [1e-8] * 5
    expected = 1e-8 * math.sqrt(1e9 - 1e3)
    assert bench.integrated_noise(frequency, density, 1e9) == pytest.approx(expected, rel=1e-9)


def test_noise_band_outside_the_run_fails():
    with pytest.raises(BenchError):
        bench.integrated_noise([1e3, 1e6], [1e-8, 1e-8], 1e9)


def test_wire_capacitance_counts_every_capacitor_on_the_net(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt luzel_column rbl rblb\nC1 rbl 0 10f\nC2 rblb rbl 2.5e-15\nC3 rblb 0 7f\n.ends\n")
    assert bench.wire_capacitance(path) == pytest.approx(12.5e-15)
    path.write_text(".subckt luzel_column rbl rblb\nC3 rblb 0 7f\n.ends\n")
    with pytest.raises(BenchError):
        bench.wire_capacitance(path)


@pytest.mark.parametrize("word, value", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("10meg", 1e7), ("3p", 3e-12)])
def test_spice_numbers(word, value):
    assert bench.spice_number(word) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(BenchError):
        bench.spice_number("f1.5")


def test_mismatch_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param MC_MM_SWITCH=0\n.include models.spice\n.option seed=1 klu\n")
    text = bench.header_text(path, mismatch_seed=7101)
    assert ".param MC_MM_SWITCH=1" in text and "seed=7101" in text and "seed=1 " not in text
    assert "klu" not in bench.header_text(path, solver=False)
    path.write_text(".include models.spice\n")
    with pytest.raises(BenchError):
        bench.header_text(path, mismatch_seed=7101)


def test_search_against_the_range_fails():
    inside = [[[-0.01, -0.008], [0.002, 0.004]]]
    assert bench.searched(inside) == inside
    with pytest.raises(BenchError):
        bench.searched([[[-0.01, -0.008], [0.058, bench.OFFSET_SPAN]]])


def fake_steps(monkeypatch, crossings, undecided_within=0.0):
    """offset_step replaced by ideal samples with known crossings after a 0 and after a 1, left undecided
    within undecided_within of them."""
    def step(env, number, capacitance, tests):
        return [tuple((test > middle, abs(test - middle) >= undecided_within) for test, middle in zip(pair, sample))
                for pair, sample in zip(tests, crossings)]
    monkeypatch.setattr(bench, "offset_step", step)


def test_search_finds_known_offsets(tmp_path, monkeypatch):
    crossings = [(-0.0213, -0.0187), (0.0071, 0.0093), (0.0334, 0.0302)]
    fake_steps(monkeypatch, crossings)
    found = bench.offset_search({"run": tmp_path}, 25e-15, samples=3)
    for offset, sample in zip(found, crossings):
        assert offset == pytest.approx(sum(sample) / 2, abs=0.001)
    rows = [line.split() for line in (tmp_path / "offsets.txt").read_text().splitlines()[1:]]
    assert len(rows) == 3
    for row, sample in zip(rows, crossings):
        assert float(row[1]) == pytest.approx(sample[0] * 1e3, abs=1.0)
        assert float(row[2]) == pytest.approx(sample[1] * 1e3, abs=1.0)


def test_undecided_test_far_from_its_crossing_fails(tmp_path, monkeypatch):
    fake_steps(monkeypatch, [(0.0213, 0.0093)], undecided_within=0.0005)
    bench.offset_search({"run": tmp_path}, 25e-15, samples=1)
    fake_steps(monkeypatch, [(0.0213, 0.0093)], undecided_within=0.025)
    with pytest.raises(BenchError):
        bench.offset_search({"run": tmp_path}, 25e-15, samples=1)
    assert (tmp_path / "offsets.txt").is_file()


def decision_table(splits, vdd=1.8):
    """One sample's outputs, held at the given OUTP - OUTN through each of the four phases."""
    time, outp, outn = [], [], []
    for phase, split in enumerate(splits):
        for moment in (0.1e-9, bench.OFFSET_PERIOD - 0.1e-9):
            time.append(phase * bench.OFFSET_PERIOD + moment)
            outp.append(max(split, 0.0))
            outn.append(max(-split, 0.0))
    return {"time": time, "v(outp0)": outp, "v(outn0)": outn}


def test_decisions_are_read_with_their_resolution():
    found = bench.read_decisions(decision_table([-1.8, -1.7, 1.8, 0.05]), 1, 1.8)
    assert found == [((False, True), (True, False))]
    for splits in ([1.8, -1.7, 1.8, 1.7], [-1.8, -1.7, 0.3, 1.7]):
        with pytest.raises(BenchError):
            bench.read_decisions(decision_table(splits), 1, 1.8)
    with pytest.raises(MeasureError):
        bench.read_decisions({"time": [0.0, 30e-9], "v(outp0)": [0.0, 0.0]}, 1, 1.8)


def test_garbled_decisions_fail(tmp_path):
    (tmp_path / "decisions.txt").write_text("time v(outp0) v(outn0)\n0 0 1.8\n1e-9 x 1.8\n2e-9 0 1.8\n")
    with pytest.raises(BenchError):
        bench.table(tmp_path, "decisions.txt")
    with pytest.raises(BenchError):
        bench.table(tmp_path, "missing.txt")


def test_offset_deck_keeps_the_search_timing():
    deck = (bench.DECKS / "offset.sp").read_text()
    pulses = dict(re.findall(r"(?m)^V(PCHIN|SAEIN) \S+ 0 PULSE\(([^)]*)\)", deck))
    for name, text in pulses.items():
        assert bench.spice_number(text.split()[-1]) == pytest.approx(bench.OFFSET_PERIOD)
    words = pulses["SAEIN"].split()
    delay, rise, width = (bench.spice_number(words[index]) for index in (2, 3, 5))
    assert delay + rise < bench.OFFSET_READ < delay + rise + width
    stop = bench.spice_number(re.search(r"(?m)^tran \S+ (\S+)", deck).group(1))
    assert stop >= 4 * bench.OFFSET_PERIOD


def test_kit_cells_of_a_missing_kit_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError):
        bench.kit_cells()


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError):
        bench.environment()
