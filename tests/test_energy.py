import pytest

from measure import bits, energy, pattern
from measure.waves import MeasureError, read_table

VDD = 1.8
STEP_NS = 0.5


def times(cycles):
    return [index * STEP_NS * 1e-9 for index in range(int(pattern.end_ns(cycles) / STEP_NS) + 1)]


def cycle_of(moment):
    return int((moment * 1e9 - pattern.FIRST_RISE_NS) // pattern.PERIOD_NS)


PULSE_NS = (2.0, 20.0)      # the current flows from 2 to 20 ns after each CLK rise, negative as delivered
CHARGE_NS = 18.5            # the pulse's width plus half a step of ramp at each end


def supply_table(cycles, read_ua, write_ua):
    time = times(cycles)
    current = []
    for moment in time:
        index = cycle_of(moment)
        cycle = cycles[index] if 0 <= index < len(cycles) else None
        level = 0.0 if cycle is None or not cycle.select else write_ua if cycle.write else read_ua
        into = moment * 1e9 - pattern.rise_ns(index)
        current.append(-level * 1e-6 if PULSE_NS[0] - 1e-6 <= into <= PULSE_NS[1] + 1e-6 else 0.0)
    return {"time": time, "isupply": current}


def bitline_table(cycles, bumps):
    """Every read bitline at VDD, except bumps[(name, bit, cycle)] volts added through that cycle's middle."""
    time = times(cycles)
    table = {"time": time}
    for bit in range(pattern.BITS):
        for name in ("rbl", "rblb"):
            table[f"{name}{bit}"] = [VDD + sum(volts for (line, column, index), volts in bumps.items()
                                               if (line, column) == (name, bit) and cycle_of(moment) == index
                                               and abs(moment * 1e9 - pattern.rise_ns(index) - 12.5) < 3)
                                     for moment in time]
    return table


# KNOWN ANSWERS

@pytest.mark.parametrize("read_ua, write_ua", [(80.0, 200.0), (200.0, 80.0)])
def test_energy_of_each_access(read_ua, write_ua):
    cycles = pattern.checkerboard()
    found = energy.energies(supply_table(cycles, read_ua, write_ua), VDD, cycles)
    assert found["read"] == pytest.approx(VDD * read_ua * 1e-6 * CHARGE_NS * 1e-9, rel=1e-6)
    assert found["write"] == pytest.approx(VDD * write_ua * 1e-6 * CHARGE_NS * 1e-9, rel=1e-6)


def test_energy_only_from_the_alternating_section():
    cycles = pattern.checkerboard()
    table = supply_table(cycles, 100.0, 100.0)
    for index, moment in enumerate(table["time"]):
        if cycle_of(moment) < pattern.WORDS:
            table["isupply"][index] = -1e-3            # the fill writes are not in the figure
    assert energy.energies(table, VDD, cycles)["write"] == pytest.approx(VDD * 100e-6 * CHARGE_NS * 1e-9, rel=1e-6)


@pytest.mark.parametrize("line, bit", [("rbl", 0), ("rblb", 15)])
def test_highest_bitline_in_a_write(line, bit):
    cycles = pattern.checkerboard()
    writes = [index for index, cycle in enumerate(cycles) if cycle.select and cycle.write]
    reads = [index for index, _ in pattern.reads(cycles)]
    bumps = {(line, bit, writes[20]): 0.15, ("rblb" if line == "rbl" else "rbl", 7, writes[3]): 0.05,
             (line, bit, reads[4]): 0.4}                # a read is not in the figure
    peak = energy.write_bitline_peak(bitline_table(cycles, bumps), cycles)
    assert peak == pytest.approx(VDD + 0.15, abs=1e-6)


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    from test_bits import flop_waves
    cycles = pattern.checkerboard()
    flop_waves(tmp_path / "dout.txt", cycles)
    write(tmp_path / "supply.txt", supply_table(cycles, 50.0, 150.0))
    writes = [index for index, cycle in enumerate(cycles) if cycle.select and cycle.write]
    write(tmp_path / "rbl.txt", bitline_table(cycles, {("rbl", 4, writes[30]): 0.06}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert bits.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["bits_correct"]) == 512
    assert float(printed["read_energy_pj"]) == pytest.approx(1.665, abs=0.001)
    assert float(printed["write_energy_pj"]) == pytest.approx(4.995, abs=0.001)
    assert float(printed["rbl_write_over_mv"]) == pytest.approx(60, abs=0.01)


# INPUTS THAT CANNOT GIVE A FIGURE

def write(path, table):
    names = list(table)
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*(table[name] for name in names))]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def test_missing_current_fails():
    cycles = pattern.checkerboard()
    table = supply_table(cycles, 80.0, 200.0)
    del table["isupply"]
    with pytest.raises(MeasureError):
        energy.energies(table, VDD, cycles)


def test_short_supply_run_fails():
    cycles = pattern.checkerboard()
    table = supply_table(cycles, 80.0, 200.0)
    half = len(table["time"]) // 2
    table = {name: values[:half] for name, values in table.items()}
    with pytest.raises(MeasureError):
        energy.energies(table, VDD, cycles)


def test_missing_bitline_fails():
    cycles = pattern.checkerboard()
    table = bitline_table(cycles, {})
    del table["rblb9"]
    with pytest.raises(MeasureError):
        energy.write_bitline_peak(table, cycles)


def test_schedule_without_writes_fails():
    cycles = pattern.checkerboard()
    reads_only = [cycle for cycle in cycles if not cycle.write]
    with pytest.raises(MeasureError):
        energy.write_bitline_peak(bitline_table(cycles, {}), reads_only)


def test_garbled_supply_file_fails(tmp_path):
    cycles = pattern.checkerboard()
    path = write(tmp_path / "supply.txt", supply_table(cycles, 80.0, 200.0))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "q-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_main_without_supply_file_prints_nothing(tmp_path, monkeypatch, capsys):
    from test_bits import flop_waves
    flop_waves(tmp_path / "dout.txt", pattern.checkerboard())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert bits.main() == 1
    assert capsys.readouterr().out == ""
