"""The sweeps: the time-step copy caps every transient at 20 ps and leaves a finer one alone, and each case's section."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sweeps  # noqa: E402


def test_coarse_cap_becomes_20ps():
    assert sweeps.fine_tran("tran 0.5n 1610n 0 0.1n") == "tran 0.5n 1610n 0 20p"


def test_default_cap_is_the_print_step():
    # ngspice caps a 0.1 ns print step over 160 ns at 0.1 ns, which is coarser than 20 ps.
    assert sweeps.fine_tran("tran 0.1n 160n") == "tran 0.1n 160n 0 20p"


def test_finer_step_and_uic_kept():
    assert sweeps.fine_tran("tran 10p 12n uic") == "tran 10p 12n uic"


def test_indent_and_uic_carried():
    assert sweeps.fine_tran("    tran 50p 11n uic") == "    tran 50p 11n 0 20p uic"


def test_seconds_known_answers():
    assert sweeps.seconds("0.5n") == pytest.approx(0.5e-9)
    assert sweeps.seconds("20p") == pytest.approx(20e-12)
    assert sweeps.seconds("1610n") == pytest.approx(1.61e-6)


def test_garbled_time_fails():
    with pytest.raises(ValueError):
        sweeps.fine_tran("tran 0.5x 1610n")


CASE = ("bitline_split at ss, 85 C", "bitline_split", "ss", ["--at", "temp=85"])


def test_section_of_a_case_not_run(tmp_path):
    assert "Not run." in sweeps.section(tmp_path, CASE)


def test_section_carries_table_exit_and_misses(tmp_path):
    folder = sweeps.folder_of(tmp_path, CASE)
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text("| Row | Worst |\n|---|---|\n| split | 201.5 |\n")
    (folder / "stdout.txt").write_text("bitline_split ss: split_mv=201.5\nrow dip, not measured: no value\n")
    (folder / "exit.txt").write_text("1 2026-12-25 18:00 UTC signoff sim signoff/luzel.toml bitline_split --corner ss\n")
    text = sweeps.section(tmp_path, CASE)
    assert "exited with 1 (2026-12-25 18:00 UTC)" in text
    assert "| split | 201.5 |" in text
    assert "- row dip, not measured: no value" in text


def test_garbled_exit_record_fails(tmp_path):
    folder = sweeps.folder_of(tmp_path, CASE)
    folder.mkdir(parents=True)
    (folder / "exit.txt").write_text("done\n")
    with pytest.raises(ValueError):
        sweeps.section(tmp_path, CASE)


def write_sample(folder, number, text):
    log = folder / "spec" / "bitline_split" / f"ss_sample_{number}" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_sample_table_in_sample_order(tmp_path):
    write_sample(tmp_path, 10, "split_mv = 190.5\nrwlb_window_ps = 301.0\n")
    write_sample(tmp_path, 2, "split_mv = 210.25\nrwlb_window_ps = 320.5\n")
    lines = sweeps.sample_table(tmp_path, "bitline_split")
    assert lines[0] == "| sample | rwlb_window_ps | split_mv |"
    assert lines[2] == "| 2 | 320.5 | 210.25 |"
    assert lines[3] == "| 10 | 301 | 190.5 |"
    assert lines[4] == "| mean | 310.8 | 200.4 |"
    assert lines[5] == "| sigma | 13.79 | 13.97 |"
    assert lines[6] == "| least | 301 | 190.5 |"
    assert lines[7] == "| greatest | 320.5 | 210.2 |"


def test_garbled_or_empty_sample_log_is_listed_without_figures(tmp_path):
    write_sample(tmp_path, 1, "split: the run ends inside the read window\n")
    write_sample(tmp_path, 2, "")
    write_sample(tmp_path, 3, "split_mv = 200.0\n")
    lines = sweeps.sample_table(tmp_path, "bitline_split")
    assert lines[2] == "| 1 | no figure, see its post.log |"
    assert lines[3] == "| 2 | no figure, see its post.log |"
    assert lines[4] == "| 3 | 200 |"


def test_samples_at_two_points_fail(tmp_path):
    write_sample(tmp_path, 1, "split_mv = 200.0\n")
    log = tmp_path / "spec" / "bitline_split" / "ss_temp_-40_sample_1" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("split_mv = 190.0\n")
    with pytest.raises(ValueError):
        sweeps.sample_table(tmp_path, "bitline_split")


def case_run(tmp_path, code, stdout):
    folder = sweeps.folder_of(tmp_path, CASE)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stdout.txt").write_text(stdout)
    (folder / "exit.txt").write_text(f"{code} 2026-12-26 23:00 UTC signoff sim signoff/luzel.toml bitline_split\n")


def test_clean_run_has_no_problem(tmp_path):
    case_run(tmp_path, 0, "bitline_split ss: split_mv=201.5\nrow bitline_split, met: 201.5 mV\n")
    assert sweeps.problems(tmp_path, CASE) == []


def test_missed_row_alone_is_a_figure(tmp_path):
    case_run(tmp_path, 1, "checkerboard ss: idd_avg_ua=125.4\nrow supply_current, missed on the schematic: 125.4 uA\n")
    assert sweeps.problems(tmp_path, CASE) == []


def test_run_without_figure_is_a_problem(tmp_path):
    case_run(tmp_path, 1, "row dip, not measured: no value\nrow supply_current, missed: 125.4 uA\n")
    assert any("not measured" in line for line in sweeps.problems(tmp_path, CASE))


def test_crash_without_missed_row_is_a_problem(tmp_path):
    case_run(tmp_path, -9, "bitline_split ss: split_mv=201.5\n")
    assert any("exited with -9" in line for line in sweeps.problems(tmp_path, CASE))


def test_case_not_run_is_a_problem(tmp_path):
    assert sweeps.problems(tmp_path, CASE) == [f"{CASE[0]}: not run"]


def test_sample_without_figure_is_a_problem(tmp_path):
    case_run(tmp_path, 0, "")
    for number, text in ((0, "split_mv = 201.5\n"), (1, "Traceback (most recent call last)\n")):
        log = sweeps.folder_of(tmp_path, CASE) / "spec" / "bitline_split" / f"ss_sample_{number}" / "post.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)
    assert sweeps.problems(tmp_path, CASE, samples=True) == [f"{CASE[0]}: sample 1 gave no figure"]
