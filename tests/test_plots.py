import importlib.util
import statistics
import sys
from pathlib import Path

import pytest

from measure import pattern, snm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

specification = importlib.util.spec_from_file_location("split_cases", CASES / "split_cases.py")
split_cases = importlib.util.module_from_spec(specification)
specification.loader.exec_module(split_cases)

FS_VDD = 1.62
FAILED = plots.FAILURES


def finished_run(folder, values):
    """A run folder with an exit record of 0 and a values.csv holding the given (row, where, value) lines."""
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "exit.txt").write_text("0 2026-12-26 03:40 UTC signoff sim signoff/luzel.toml bench --corner tt\n")
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},mV,schematic" for row, where, value in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


# RUN POINTS

def test_folder_points():
    assert plots.folder_point("ss_temp_-40.0_vdd_1.62") == {"corner": "ss", "temp": -40.0, "vdd": 1.62}
    assert plots.folder_point("sf_sample_1") == {"corner": "sf", "sample": 1}
    assert plots.folder_point("fs") == {"corner": "fs"}


def test_values_points_match_folders():
    assert plots.where_point("ss temp=-40.0 vdd=1.62") == plots.folder_point("ss_temp_-40.0_vdd_1.62")
    assert plots.where_point("tt sample 7") == {"corner": "tt", "sample": 7}
    assert plots.where_point("sf temp=85.0 vdd=1.8 sample 2") == {"corner": "sf", "temp": 85.0, "vdd": 1.8,
                                                                   "sample": 2}


@pytest.mark.parametrize("name", ["ss_temp", "ss_seed_3", "ss_temp_cold", "_temp_85.0"])
def test_garbled_folder_name_fails(name):
    with pytest.raises(plots.PlotError):
        plots.folder_point(name)


def test_garbled_values_point_fails():
    with pytest.raises(plots.PlotError):
        plots.where_point("tt sample x")


def test_pick_takes_the_corner_run_alone():
    folders = [(plots.folder_point(name), name) for name in ("fs", "fs_temp_85.0", "ss")]
    assert plots.pick(folders, corner="fs") == "fs"
    assert plots.pick(folders, corner="fs", temp=85.0) == "fs_temp_85.0"
    with pytest.raises(plots.PlotError):
        plots.pick(folders, corner="ff")
    with pytest.raises(plots.PlotError):
        plots.pick(folders + [(plots.folder_point("fs"), "again")], corner="fs")


# EXIT RECORD

def test_finished_run_gives_its_end(tmp_path):
    finished_run(tmp_path, [])
    assert plots.finished(tmp_path)[0] == "2026-12-26 03:40 UTC"


def test_failed_run_fails(tmp_path):
    (tmp_path / "exit.txt").write_text("1 2026-12-26 03:40 UTC signoff sim signoff/luzel.toml read_access\n")
    (tmp_path / "stdout.txt").write_text("row read_access, not measured: no value\n")
    with pytest.raises(plots.PlotError, match="not measured"):
        plots.finished(tmp_path)


@pytest.mark.parametrize("text", [None, "done\n", "0 yesterday signoff sim x\n"])
def test_missing_or_garbled_exit_record_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "exit.txt").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.finished(tmp_path)


# READ

def falls_with(least_bit, least=0.15):
    """Opposite columns fall by 250 mV but one by less; same-background columns fall least of all, and must
    not be chosen."""
    falls = {bit: 0.25 if bit in pattern.OPPOSITE_COLUMNS else 0.10 for bit in range(pattern.BITS)}
    falls[least_bit] = least
    return falls


@pytest.mark.parametrize("least_bit", [1, 6])
def test_read_picks_least_opposite_column_and_window(least_bit):
    table = split_cases.waves(falls_with(least_bit), split_cases.uniform(0.08))
    cycle, bit, found, strobe, window = plots.read_selection(table, split_cases.VDD)
    assert (cycle, bit) == (0, least_bit)
    assert found[bit] == pytest.approx(0.15, abs=1e-6)
    # SAE through half VDD 1.225 ns after the CLK edge at 5 ns
    assert strobe == pytest.approx(6.225e-9, abs=1e-13)
    assert window == pytest.approx((5.0e-9, 7.225e-9), abs=1e-13)


def test_read_window_past_the_run_fails():
    table = split_cases.waves(falls_with(3), split_cases.uniform(0.08))
    kept = [index for index, moment in enumerate(table["time"]) if moment <= 6.8e-9]
    short = {name: [wave[index] for index in kept] for name, wave in table.items()}
    with pytest.raises(plots.PlotError, match="does not cover"):
        plots.read_selection(short, split_cases.VDD)


def read_run(folder, table, figure):
    finished_run(folder, [("bitline_split", "fs", figure)])
    run = folder / "spec" / "bitline_split" / "fs"
    run.mkdir(parents=True)
    (run / "split.txt").write_text(split_cases.text(table))
    return folder


def test_read_missing_column_fails_without_png(tmp_path):
    table = split_cases.waves(falls_with(3), split_cases.uniform(0.08))
    del table["rblb3"]
    read_run(tmp_path / "run", table, 150.0)
    with pytest.raises(FAILED, match="rblb3"):
        plots.draw_read(tmp_path / "run", tmp_path / "curve_read.png")
    assert not (tmp_path / "curve_read.png").exists()


def test_read_split_against_the_run_figure_fails(tmp_path):
    # the split_cases waves are drawn at 1.8 V, and the split is flat from the release, so fs at 1.62 V
    # still strobes 150 mV; a printed 160 mV means the wrong column or file was read
    read_run(tmp_path / "run", split_cases.waves(falls_with(3), split_cases.uniform(0.08)), 160.0)
    with pytest.raises(plots.PlotError, match="printed 160"):
        plots.draw_read(tmp_path / "run", tmp_path / "curve_read.png")
    assert not (tmp_path / "curve_read.png").exists()


# BUTTERFLY

def curves(case):
    folder = CASES / case
    return snm.read_curve(folder / snm.FORCED_Q_FILE), snm.read_curve(folder / snm.FORCED_QB_FILE)


@pytest.mark.parametrize("case, above", [("snm_low_first", True), ("snm_low_second", False)])
def test_square_lies_in_the_smaller_lobe(case, above):
    # the 0.54 V lobe has q low (above the diagonal) in the first case and q high in the second
    q, qb, side = plots.square(*curves(case))
    assert side == pytest.approx(0.54, abs=1e-6)
    assert side == pytest.approx(snm.hold_snm(*curves(case)), abs=1e-9)
    assert (qb > q) == above


def test_square_of_symmetric_cell():
    q, qb, side = plots.square(*curves("snm_symmetric"))
    assert side == pytest.approx(0.81, abs=1e-6)


def test_monostable_cell_has_no_square():
    with pytest.raises(FAILED):
        plots.square(*curves("snm_monostable"))


def test_butterfly_missing_file_fails_without_png(tmp_path):
    finished_run(tmp_path / "run", [("hold_snm", "sf sample 1", 540.0), ("hold_snm", "sf sample 2", 600.0)])
    sample = tmp_path / "run" / "spec" / "hold_snm" / "sf_sample_1"
    sample.mkdir(parents=True)
    (sample / snm.FORCED_Q_FILE).write_text((CASES / "snm_missing" / snm.FORCED_Q_FILE).read_text())
    with pytest.raises(FAILED, match="missing"):
        plots.draw_butterfly(tmp_path / "run", tmp_path / "curve_butterfly.png")
    assert not (tmp_path / "curve_butterfly.png").exists()


# OFFSET

def offset_run(folder, offsets, sigma=None, logs=None):
    """A sense_offset run whose sample N printed offsets[N - 1], with the sigma that signoff judged."""
    if sigma is None:
        sigma = statistics.stdev(offsets)
    finished_run(folder, [("sense_offset", f'"tt, sigma of {len(offsets)} samples"', sigma)])
    for number, value in enumerate(offsets, start=1):
        sample = folder / "spec" / "sense_offset" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        text = f"after a 0 {value} mV, after a 1 {value} mV\noffset_mv = {value}\n"
        (sample / "post.log").write_text((logs or {}).get(number, text))
    return folder


ALTERNATE = [10.0 if number % 2 else -8.0 for number in range(1, 101)]


def test_offsets_in_sample_order(tmp_path):
    # folder order puts sample 10 before sample 2
    found = plots.offsets(offset_run(tmp_path, ALTERNATE[:9] + [25.0] + ALTERNATE[10:]))
    assert found[:4] == [10.0, -8.0, 10.0, -8.0]
    assert found[9] == 25.0
    assert len(found) == 100


def test_offset_sigma_agrees_with_the_run(tmp_path):
    folder = offset_run(tmp_path, ALTERNATE)
    # +10 and -8 alternating: mean 1, sigma 9 * sqrt(100 / 99)
    assert plots.printed_sigma(folder) == pytest.approx(9.0453, abs=1e-4)


@pytest.mark.parametrize("logs", [
    {7: "after a 0 1.0 mV, after a 1 1.0 mV\n"},
    {7: "offset_mv = 1.0\noffset_mv = 1.2\n"},
    {7: "offset_mv = 1.0x\n"},
    {7: "offset_mv = nan\n"},
])
def test_offset_logs_that_fail(tmp_path, logs):
    with pytest.raises(plots.PlotError):
        plots.offsets(offset_run(tmp_path, ALTERNATE, logs=logs))


def test_offset_missing_sample_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="99 samples"):
        plots.offsets(offset_run(tmp_path, ALTERNATE[:99]))


def test_offset_missing_log_fails(tmp_path):
    folder = offset_run(tmp_path, ALTERNATE)
    (folder / "spec" / "sense_offset" / "tt_sample_40" / "post.log").unlink()
    with pytest.raises(plots.PlotError, match="missing"):
        plots.offsets(folder)


def test_offset_at_another_corner_fails(tmp_path):
    folder = offset_run(tmp_path, ALTERNATE)
    (folder / "spec" / "sense_offset" / "tt_sample_40").rename(folder / "spec" / "sense_offset" / "ss_sample_40")
    with pytest.raises(plots.PlotError, match="not at a tt sample"):
        plots.offsets(folder)


def test_offset_sigma_against_the_run_fails_without_png(tmp_path):
    offset_run(tmp_path / "run", ALTERNATE, sigma=18.09)
    with pytest.raises(plots.PlotError, match="printed 18.09"):
        plots.draw_offset(tmp_path / "run", tmp_path / "curve_offset.png")
    assert not (tmp_path / "curve_offset.png").exists()


def test_offset_without_values_fails(tmp_path):
    folder = offset_run(tmp_path, ALTERNATE)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(plots.PlotError, match="values.csv is missing"):
        plots.draw_offset(folder, tmp_path / "curve_offset.png")
    assert not (tmp_path / "curve_offset.png").exists()


# ACCESS

def access_text(vdd, worst_ns):
    """CLK rising at each timed read and every DOUT moving 2 ns after it, DOUT7 falling worst_ns after it."""
    edges = {"clk": [(pattern.rise_ns(index), 0.0, vdd) for index, _ in pattern.timed_reads()]}
    for bit in range(pattern.BITS):
        edges[f"dout{bit}"] = []
        for index, direction in pattern.timed_reads():
            delay = worst_ns if (bit, direction) == (7, "fall") else 2.0
            before, after = (vdd, 0.0) if direction == "fall" else (0.0, vdd)
            edges[f"dout{bit}"].append((pattern.rise_ns(index) + delay, before, after))
    moments = sorted({0.0, 200.0} | {moment + shift for wave in edges.values() for moment, _, _ in wave
                                     for shift in (-0.01, 0.01)})
    lines = [" time " + " ".join(edges)]
    for moment in moments:
        levels = []
        for wave in edges.values():
            level = wave[0][1]
            for edge, before, after in wave:
                if moment >= edge - 0.01:
                    level = before + (after - before) * min((moment - edge + 0.01) / 0.02, 1.0)
            levels.append(level)
        lines.append(" " + " ".join(f"{value:.9e}" for value in [moment * 1e-9] + levels))
    return "\n".join(lines) + "\n"


def worst_at(temp, vdd):
    return 3.0 + 0.001 * (temp + 40) - 1.0 * (vdd - 1.62) / 0.36


def access_run(folder, points, printed=None):
    rows = [("read_access", f"ss temp={float(temp)} vdd={vdd}", (printed or worst_at)(temp, vdd)) for temp, vdd in points]
    finished_run(folder, rows)
    for temp, vdd in points:
        run = folder / "spec" / "read_access" / f"ss_temp_{float(temp)}_vdd_{vdd}"
        run.mkdir(parents=True)
        (run / "access.txt").write_text(access_text(vdd, worst_at(temp, vdd)))
    return folder


GRID = [(temp, vdd) for temp in plots.ACCESS_TEMPERATURES for vdd in plots.ACCESS_SUPPLIES]


def test_access_grid_takes_each_runs_slowest_edge(tmp_path):
    grid = plots.access_grid(access_run(tmp_path, GRID))
    assert grid[(-40.0, 1.62)] == pytest.approx(3.0, abs=1e-6)
    assert grid[(85.0, 1.98)] == pytest.approx(2.125, abs=1e-6)
    assert grid[(27.0, 1.8)] == pytest.approx(2.567, abs=1e-6)


def test_access_missing_point_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.access_grid(access_run(tmp_path, GRID[:-1]))


def test_access_extra_point_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.access_grid(access_run(tmp_path, GRID + [(0, 1.8)]))


def test_access_against_the_run_figure_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="printed"):
        plots.access_grid(access_run(tmp_path, GRID, printed=lambda temp, vdd: 4.0))


def test_access_missing_dout_fails(tmp_path):
    folder = access_run(tmp_path, GRID)
    wave = folder / "spec" / "read_access" / "ss_temp_27.0_vdd_1.8" / "access.txt"
    lines = [line.split() for line in wave.read_text().splitlines()]
    wave.write_text("\n".join(" ".join(words[:-1]) for words in lines) + "\n")
    with pytest.raises(FAILED, match="dout15"):
        plots.access_grid(folder)


# FAILURE RATE

def test_model_table_by_corner_in_supply_order():
    found, ended = plots.model_table(CASES / "plots_model_sweep.md")
    assert found["ss"] == [(1.62, 2.5e-9), (1.80, 7.3e-14), (1.98, 4.1e-21)]
    assert found["sf"][2] == (1.98, 2.2e-24)
    assert ended == []


def test_model_table_columns_by_name(tmp_path):
    lines = (CASES / "plots_model_sweep.md").read_text().splitlines()
    table = [line.strip("|").split("|") for line in lines if line.startswith("|")]
    swapped = ["|" + "|".join([cells[2], cells[1], cells[0]] + cells[3:]) + "|" for cells in table]
    (tmp_path / "model_sweep.md").write_text("\n".join(swapped) + "\n")
    found, _ = plots.model_table(tmp_path / "model_sweep.md")
    assert found["fs"][0] == (1.62, 8.8e-08)


def test_model_table_gives_first_and_last_end(tmp_path):
    lines = (CASES / "plots_model_sweep.md").read_text().splitlines()
    hours = iter(["03:40", "03:12", "03:55"] * 3)
    ended = [line + (" ended |" if "corner" in line else "---|" if "---" in line else f" 2026-12-26 {next(hours)} UTC |")
             if line.startswith("|") else line for line in lines]
    (tmp_path / "model_sweep.md").write_text("\n".join(ended) + "\n")
    _, found = plots.model_table(tmp_path / "model_sweep.md")
    assert (found[0], found[-1]) == ("2026-12-26 03:12 UTC", "2026-12-26 03:55 UTC")


@pytest.mark.parametrize("old, new", [
    ("fail_rate_per_bit", "fail_rate"),
    ("| sf | 1.80 | 3.4e-16 |", "| sf | 1.80 | not run |"),
    ("| sf | 1.80 | 3.4e-16 |", "| sf | 1.80 | 0 |"),
    ("| fs | 1.98 | 1.9e-17 | 8.43 |", "| fs | 1.98 | 1.9e-17 |"),
    ("| fs | 1.98 |", "| fs | 1.80 |"),
    ("| sf |", "| ff |"),
])
def test_model_table_that_fails(tmp_path, old, new):
    text = (CASES / "plots_model_sweep.md").read_text()
    assert old in text
    (tmp_path / "model_sweep.md").write_text(text.replace(old, new))
    with pytest.raises(plots.PlotError):
        plots.model_table(tmp_path / "model_sweep.md")


def test_missing_model_table_fails_without_png(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.draw_fail_rate(tmp_path / "model_sweep.md", tmp_path / "curve_fail_rate.png")
    assert not (tmp_path / "curve_fail_rate.png").exists()


# WHOLE SCRIPT

def test_collect_without_runs_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "OUT", tmp_path / "plots")
    monkeypatch.setattr(plots, "DOC", tmp_path)
    monkeypatch.setattr(plots, "MODEL_TABLE", tmp_path / "model_sweep.md")
    assert plots.main(["--collect"]) == 1
    assert not list(tmp_path.glob("*.png"))
