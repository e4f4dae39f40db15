import pytest

from measure import bits, pattern
from measure.waves import MeasureError, read_table

VDD = 1.8
CLOCK_TO_Q_NS = 0.4


def flop_waves(path, cycles, delay_cycles=1, tamper=None, step_ns=0.25):
    """Flip-flop outputs that take each read word at the CLK edge delay_cycles after the read."""
    changes = [(pattern.rise_ns(index + delay_cycles) + CLOCK_TO_Q_NS, cycle.data) for index, cycle in pattern.reads(cycles)]
    header = "time " + " ".join(f"v(q{bit})" for bit in range(pattern.BITS))
    rows, word, steps = [], 0, int(pattern.end_ns(cycles) / step_ns)
    for step in range(steps + 1):
        time = step * step_ns
        while changes and changes[0][0] <= time:
            word = changes.pop(0)[1]
        volts = [VDD * (word >> bit & 1) for bit in range(pattern.BITS)]
        if tamper:
            volts = tamper(time, volts)
        rows.append(f"{time * 1e-9:.6e} " + " ".join(f"{volt:.4f}" for volt in volts))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_every_bit_read_back(tmp_path):
    cycles = pattern.checkerboard()
    table = read_table(flop_waves(tmp_path / "dout.txt", cycles))
    correct, misses = bits.compare(table, VDD, cycles)
    assert (correct, misses) == (512, [])


def test_one_flipped_bit_is_counted(tmp_path):
    cycles = pattern.checkerboard()
    index, _ = pattern.reads(cycles)[5]
    window = (pattern.rise_ns(index + 1), pattern.rise_ns(index + 2))

    def flip_bit_3(time, volts):
        if window[0] + 1 <= time <= window[1]:
            volts[3] = VDD - volts[3]
        return volts

    table = read_table(flop_waves(tmp_path / "dout.txt", cycles, tamper=flip_bit_3))
    correct, misses = bits.compare(table, VDD, cycles)
    assert correct == 511
    assert [(miss[0], miss[1]) for miss in misses] == [(index, 3)]


def test_capture_one_edge_late_fails(tmp_path):
    cycles = pattern.checkerboard()
    table = read_table(flop_waves(tmp_path / "dout.txt", cycles, delay_cycles=2))
    correct, _ = bits.compare(table, VDD, cycles)
    assert correct < 400


def test_half_level_is_a_miss(tmp_path):
    cycles = pattern.checkerboard()

    def half(time, volts):
        return [VDD / 2] + volts[1:]

    table = read_table(flop_waves(tmp_path / "dout.txt", cycles, tamper=half))
    correct, _ = bits.compare(table, VDD, cycles)
    assert correct == 512 - 32


def test_inverted_data_reads_nothing(tmp_path):
    cycles = pattern.checkerboard()

    def invert(time, volts):
        return [VDD - volt for volt in volts]

    table = read_table(flop_waves(tmp_path / "dout.txt", cycles, tamper=invert))
    assert bits.compare(table, VDD, cycles)[0] == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_table("tests/cases/bits_garbled_dout.txt")


def test_short_run_fails(tmp_path):
    cycles = pattern.checkerboard()
    path = flop_waves(tmp_path / "dout.txt", cycles)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        bits.compare(read_table(path), VDD, cycles)


def test_main_without_run_folder_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bits.main() == 1
    assert "bits_correct" not in capsys.readouterr().out
