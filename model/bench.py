"""The model command bench: block simulations at signoff's corner, the model's figures, and the extracted
column's split to compare them with."""

import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from measure import pattern
from measure.waves import MeasureError, at, column, crossing, read_table

from . import read_error
from .read_error import ModelError, Parameters

DECKS = Path(__file__).parent / "decks"
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_8",
             "sky130_fd_sc_hd__buf_16", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__nor2_1")
COLUMNS = pattern.OPPOSITE_COLUMNS     # the read row's columns whose unselected cells hold the inverse
DECIDED = 0.5                          # |latchp - latchn| as a share of VDD at which the latch has decided

# Fixed seeds of the model's own mismatch runs, one for each block
CELL_SEED = 7101
OFFSET_SEED = 7102
CELL_SAMPLES = 64
OFFSET_SAMPLES = 32

# Offset search: six halvings of +-60 mV, down to 1.9 mV, fine beside a spread of about 10 mV
OFFSET_SPAN = 0.06
OFFSET_HALVINGS = 6
OFFSET_PERIOD = 7e-9                   # as the PULSE sources of the offset deck
OFFSET_READ = 6.4e-9                   # decision read this long into each period, late in the SAE pulse
OFFSET_BELOW_VDD = 0.1                 # input common mode, as in the offset bench
OFFSET_BAND = 2e-3                     # an undecided test may lie this close to its search's crossing

NOISE_FLOOR_HZ = 1e3                   # lowest frequency of the noise integral


class BenchError(Exception):
    """A simulation failed or gave nothing to measure."""


# RUN FOLDERS
def environment():
    try:
        return {"run": Path(os.environ["SIGNOFF_DIR"]), "header": Path(os.environ["SIGNOFF_HEADER"]),
                "netlist": Path(os.environ["SIGNOFF_NETLIST"]), "vdd": float(os.environ["SIGNOFF_VDD"])}
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff's environment is incomplete: {error}") from None


def header_text(path, mismatch_seed=None, solver=True):
    """The corner's header; with a seed, mismatch is switched on under that seed. KLU is dropped where
    asked, because it breaks .noise."""
    text = Path(path).read_text()
    if ".include" not in text:
        raise BenchError(f"{path} includes no models")
    if mismatch_seed is not None:
        if not re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", text):
            raise BenchError(f"{path} sets no MC_MM_SWITCH to switch on")
        text = re.sub(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
        text, count = re.subn(r"(?i)\bseed\s*=\s*\d+", f"seed={mismatch_seed}", text)
        if count == 0:
            text += f"\n.option seed={mismatch_seed}\n"
    if not solver:
        text = re.sub(r"(?im)^(\.options?\b.*?)\s+klu\b", r"\1", text)
    return text


def kit_cells():
    """The standard cells that the decks use, copied at run time from the kit's own netlist."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise BenchError(f"{library} is missing")
    found = {}
    current = None
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] in KIT_CELLS:
            current = words[1]
            found[current] = []
        if current:
            found[current].append(line)
            if words[:1] == [".ends"]:
                current = None
    missing = [name for name in KIT_CELLS if name not in found]
    if missing:
        raise BenchError(f"the kit's netlist lacks {', '.join(missing)}")
    return "\n".join("\n".join(lines) for lines in found.values()) + "\n"


def prepare(env, name, deck, header):
    folder = env["run"] / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    shutil.copyfile(env["netlist"], folder / "cells.spice")
    (folder / "kit_cells.spice").write_text(env["kit"])
    (folder / "project").symlink_to(Path.cwd().resolve())
    shutil.copyfile(DECKS / deck, folder / "deck.sp")
    return folder


def simulate(folder):
    log = folder / "ngspice.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if status != 0 or errors or "Timestep too small" in text:
        raise BenchError(f"ngspice failed in {folder.name} (exit {status}): {errors[:3]}")


def table(folder, name):
    try:
        return read_table(folder / name)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def operating_point(path):
    """{name: value} from a wrdata file of one operating point: a line of names, then one of values."""
    if not Path(path).is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise BenchError(f"{path} is not one operating point")
    try:
        return {name: float(value) for name, value in zip(lines[0], lines[1])}
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None


def pwl(scale, values):
    points = " ".join(f"{time:.5e} {value:.5f}" for time, value in zip(scale, values))
    return f"PWL({points})"


def replay(scale, values, start, length):
    """A waveform of the column run from start on, moved to begin at zero, as a PWL source's points.

    The run's own start from the .ic state is left out, so a block run can begin at its operating point."""
    if not scale[0] <= start and start + length <= scale[-1]:
        raise BenchError(f"the column run does not hold {start:g} to {start + length:g}")
    times = [0.0] + [time - start for time in scale if start < time <= start + length]
    levels = [at(scale, values, start)] + [value for time, value in zip(scale, values) if start < time <= start + length]
    return pwl(times, levels)


# COLUMN RUN
def read_cycle():
    cycles = pattern.reads(pattern.split_bench())
    if not cycles:
        raise BenchError("the split schedule holds no read")
    return cycles[0][0]


def column_run(env):
    """The extracted column's split at SAE and at the decision, with the read row's RWLB and SAE."""
    folder = prepare(env, "column", "column_read.sp", env["nominal"])
    simulate(folder)
    return column_splits(table(folder, "column.txt"), env["vdd"], pattern.rise_ns(read_cycle()) * 1e-9)


def column_splits(data, vdd, start):
    """Splits signed by the stored data, positive when the stored value's read device pulled its bitline
    down: a stored 1 pulls RBLB, so RBL - RBLB counts, and a stored 0 pulls RBL."""
    time = column(data, "time")
    strobe = crossing(time, column(data, "sae"), vdd / 2, "rise", start)
    found = {"start": start, "strobe": strobe, "time": time, "rwlb": column(data, "rwlb"),
             "sae": column(data, "sae"), "split_sae": {}, "split_decision": {}, "decision": {}}
    for bit in COLUMNS:
        sign = 1 if pattern.split_state(pattern.SPLIT_ROW, bit) else -1
        difference = [p - n for p, n in zip(column(data, f"rbl{bit}"), column(data, f"rblb{bit}"))]
        latch = [abs(p - n) for p, n in zip(column(data, f"latchp{bit}"), column(data, f"latchn{bit}"))]
        decided = crossing(time, latch, DECIDED * vdd, "rise", strobe)
        found["decision"][bit] = decided
        found["split_sae"][bit] = sign * at(time, difference, strobe)
        found["split_decision"][bit] = sign * at(time, difference, decided)
    return found


def integral(scale, values, start, stop):
    """Trapezoidal integral of values over [start, stop]."""
    if not scale[0] <= start < stop <= scale[-1]:
        raise BenchError(f"the window {start:g} to {stop:g} lies outside the run")
    points = [(start, at(scale, values, start))]
    points += [(time, value) for time, value in zip(scale, values) if start < time < stop]
    points.append((stop, at(scale, values, stop)))
    return sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))


# CELL RUNS
CELL_LEAD = 0.1e-9           # the cell run starts this long before the read's CLK edge
CELL_STOP = 5e-9             # and ends here, as its deck's transient does


def cell_run(env, name, header, samples, window):
    folder = prepare(env, name, "cell_read.sp", header)
    begin = window["start"] - CELL_LEAD
    if window["strobe"] - begin > CELL_STOP:
        raise BenchError("SAE comes later than the cell run lasts")
    rwlb = replay(window["time"], window["rwlb"], begin, window["strobe"] - begin)
    (folder / "rwlb.inc").write_text(f"VRWLB rwlb 0 {rwlb}\n")
    lines, names = [], []
    for index in range(samples):
        stored = index % 2
        lines += [f"XCELL{index} 0 rwlb bl bl rbl{index} rblb{index} vdd 0 luzel_bitcell",
                  f"VRBL{index} rbl{index} 0 {{vdd}}", f"VRBLB{index} rblb{index} 0 {{vdd}}",
                  f".ic v(xcell{index}.q)={{{stored}*vdd}} v(xcell{index}.qb)={{{1 - stored}*vdd}}"]
        names.append(f"i(vrblb{index})" if stored else f"i(vrbl{index})")
    (folder / "instances.inc").write_text("\n".join(lines) + "\n")
    (folder / "currents.inc").write_text(f"wrdata read.txt {' '.join(names)}\n")
    simulate(folder)
    data = table(folder, "read.txt")
    time = column(data, "time")
    found = {"zero": {"charges": [], "peaks": []}, "one": {"charges": [], "peaks": []}}
    for index, name in enumerate(names):
        current = [-value for value in column(data, name)]
        side = found["one" if index % 2 else "zero"]
        side["charges"].append(integral(time, current, CELL_LEAD, window["strobe"] - begin))
        side["peaks"].append(max(value for moment, value in zip(time, current) if moment <= window["strobe"] - begin))
    if min(min(side["charges"]) for side in found.values()) <= 0:
        raise BenchError("a read device took no charge from its bitline")
    return found


# BITLINE CAPACITANCE
def background(read_row=pattern.WORDS - 1):
    """Slice A reads a 0 and slice B a 1 in the read row, and every other cell holds the inverse."""
    lines = []
    for prefix, stored in (("xcola", 0), ("xcolb", 1)):
        for row in range(pattern.WORDS):
            value = stored if row == read_row else 1 - stored
            lines.append(f".ic v({prefix}.xcell{row}_q)={{{value}*vdd}} v({prefix}.xcell{row}_qb)={{{1 - value}*vdd}}")
    return "\n".join(lines) + "\n"


CAPACITANCE_FROM = 0.02      # V below VDD where the charge count starts, after the RWLB edge
CAPACITANCE_TO = 0.22        # and where it stops, about the split at SAE
CAPACITANCE_EDGE = 0.3e-9    # RWLB is low from here on


def capacitance_run(env):
    """{side: (capacitance of the falling bitline, share of its fall that the other one follows)}."""
    folder = prepare(env, "capacitance", "bitline_capacitance.sp", env["nominal"])
    (folder / "background.inc").write_text(background())
    simulate(folder)
    data = table(folder, "capacitance.txt")
    time = column(data, "time")
    vdd = env["vdd"]
    found = {}
    for side, suffix in (("zero", "a"), ("one", "b")):
        fall, other, current = column(data, f"fall_{suffix}"), column(data, f"other_{suffix}"), column(data, f"current_{suffix}")
        try:
            first = crossing(time, fall, vdd - CAPACITANCE_FROM, "fall", CAPACITANCE_EDGE)
            last = crossing(time, fall, vdd - CAPACITANCE_TO, "fall", first)
        except MeasureError as error:
            raise BenchError(f"the {side} bitline did not fall through the capacitance window: {error}") from None
        found[side] = (bitline_capacitance(time, fall, current, first, last),
                       following(time, fall, other, first, last))
    return found


def bitline_capacitance(time, fall, current, first, last):
    """C = (charge out of the bitline) / (its fall) between two moments of a steady read."""
    drop = at(time, fall, first) - at(time, fall, last)
    if drop <= 0:
        raise BenchError("the read bitline did not fall between the two moments")
    charge = integral(time, current, first, last)
    if charge <= 0:
        raise BenchError("no charge left the bitline through the read device")
    return charge / drop


def following(time, fall, other, first, last):
    """Share of the read bitline's fall that the floating one follows through their coupling."""
    drop = at(time, fall, first) - at(time, fall, last)
    if drop <= 0:
        raise BenchError("the read bitline did not fall between the two moments")
    return (at(time, other, first) - at(time, other, last)) / drop


def wire_capacitance(netlist, net="rbl", cell="luzel_column"):
    """Sum of the extracted capacitors on one net of the slice, coupling ones included, in F."""
    inside = False
    total = 0.0
    count = 0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            break
        if inside and words and words[0][0] in "Cc" and len(words) >= 4 and net in (words[1], words[2]):
            total += spice_number(words[3])
            count += 1
    if not count:
        raise BenchError(f"no capacitor on {net} in {cell} of {netlist}")
    return total


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*", word.lower())
    if not match:
        raise BenchError(f"'{word}' is not a SPICE number")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


# KICKBACK
KICKBACK_LEAD = 0.5e-9       # the kickback run starts this long before SAE reaches 50 %
KICKBACK_STOP = 2e-9         # and ends here, as its deck's transient does


def kickback_run(env, window, splits):
    """{side: shares of the split lost by SAE at 50 % and by the decision}, with the bias at the decision."""
    folder = prepare(env, "kickback", "kickback.sp", env["nominal"])
    begin = window["strobe"] - KICKBACK_LEAD
    sae = replay(window["time"], window["sae"], begin, KICKBACK_STOP)
    (folder / "sae.inc").write_text(f".param split_a={splits['zero']:.6f} split_b={splits['one']:.6f}\n"
                                    f"VSAE sae 0 {sae}\n")
    (folder / "background.inc").write_text(background())
    simulate(folder)
    data = table(folder, "kickback.txt")
    time = column(data, "time")
    vdd = env["vdd"]
    strobe = crossing(time, column(data, "sae"), vdd / 2, "rise", 0.0)
    found = {}
    for side, suffix in (("zero", "a"), ("one", "b")):
        fall, other = column(data, f"fall_{suffix}"), column(data, f"other_{suffix}")
        decided = crossing(time, column(data, f"latch_{suffix}"), DECIDED * vdd, "rise", strobe)
        start = at(time, other, 0.0) - at(time, fall, 0.0)
        if start <= 0:
            raise BenchError(f"the kickback run of the {side} side starts with no split")
        found[side] = {"sae": 1 - (at(time, other, strobe) - at(time, fall, strobe)) / start,
                       "decision": 1 - (at(time, other, decided) - at(time, fall, decided)) / start,
                       "common_mode": (at(time, other, decided) + at(time, fall, decided)) / 2,
                       "integration": decided - strobe}
    return found


# OFFSET SEARCH
def offset_fixture(index, capacitance, levels, common_mode):
    """One sample's fixture: the offset bench's sources, loads and latch, with its own four input levels."""
    points = [(0.0, levels[0])]
    for phase in range(1, len(levels)):
        moment = phase * OFFSET_PERIOD
        points += [(moment, levels[phase - 1]), (moment + 100e-12, levels[phase])]
    plus = " ".join(f"{time:.4e} {common_mode + level / 2:.6f}" for time, level in points)
    minus = " ".join(f"{time:.4e} {common_mode - level / 2:.6f}" for time, level in points)
    return "\n".join([
        f"VSRCP{index} srcp{index} 0 PWL({plus})",
        f"VSRCN{index} srcn{index} 0 PWL({minus})",
        f"RSRCP{index} srcp{index} rbl{index} 5k",
        f"RSRCN{index} srcn{index} rblb{index} 5k",
        f"CRBL{index} rbl{index} 0 {capacitance:.4e}",
        f"CRBLB{index} rblb{index} 0 {capacitance:.4e}",
        f"XPCH{index} pchb rbl{index} rblb{index} vdd luzel_precharge",
        f"XDUT{index} sae rbl{index} rblb{index} outp{index} outn{index} vdd 0 luzel_sense_amp",
        f"COUTP{index} outp{index} 0 0.5f",
        f"COUTN{index} outn{index} 0 0.5f",
        f"XNSET{index} reset{index} outn{index} 0 0 vddl vddl set{index} sky130_fd_sc_hd__nor2_1",
        f"XNRST{index} set{index} outp{index} 0 0 vddl vddl reset{index} sky130_fd_sc_hd__nor2_1",
    ])


def offset_step(env, step, capacitance, tests):
    """Decisions of every sample for its two test inputs, after a 0 and after a 1."""
    folder = prepare(env, f"offset{step}", "offset.sp", env["mismatch_offset"])
    common_mode = env["vdd"] - OFFSET_BELOW_VDD
    fixtures = [offset_fixture(index, capacitance, (-OFFSET_SPAN, low, OFFSET_SPAN, high), common_mode)
                for index, (low, high) in enumerate(tests)]
    (folder / "instances.inc").write_text("\n".join(fixtures) + "\n")
    names = " ".join(f"v(outp{index}) v(outn{index})" for index in range(len(tests)))
    (folder / "outputs.inc").write_text(f"wrdata decisions.txt {names}\n")
    simulate(folder)
    return read_decisions(table(folder, "decisions.txt"), len(tests), env["vdd"])


def read_decisions(data, samples, vdd):
    """[((lean high, decided), (lean high, decided))] of every sample's two test inputs, read at OFFSET_READ.

    The large inputs of phases 0 and 2 must be decided, and the right way."""
    time = column(data, "time")
    decisions = []
    for index in range(samples):
        outp, outn = column(data, f"v(outp{index})"), column(data, f"v(outn{index})")
        reads = []
        for phase in range(4):
            moment = phase * OFFSET_PERIOD + OFFSET_READ
            split = at(time, outp, moment) - at(time, outn, moment)
            reads.append((split > 0, abs(split) >= DECIDED * vdd))
        if not (reads[0][1] and reads[2][1]):
            raise BenchError(f"sample {index}: a large input did not resolve")
        if reads[0][0] or not reads[2][0]:
            raise BenchError(f"sample {index}: a large input was decided the wrong way")
        decisions.append((reads[1], reads[3]))
    return decisions


def offset_search(env, capacitance, samples=OFFSET_SAMPLES):
    """Bisection of every sample's offset after a 0 and after a 1; the offset is their mean, in V.

    A search that ends against either end of the range has not found its crossing, which fails. Every
    sample's crossings go to offsets.txt in the run folder before they are checked."""
    bounds = [[[-OFFSET_SPAN, OFFSET_SPAN], [-OFFSET_SPAN, OFFSET_SPAN]] for _ in range(samples)]
    undecided = [[[], []] for _ in range(samples)]
    for step in range(OFFSET_HALVINGS):
        tests = [tuple(sum(bound) / 2 for bound in sample) for sample in bounds]
        for index, (test, decision) in enumerate(zip(tests, offset_step(env, step, capacitance, tests))):
            for search in range(2):
                lean, decided = decision[search]
                bounds[index][search][1 if lean else 0] = test[search]
                if not decided:
                    undecided[index][search].append(test[search])
    crossings = [[sum(bound) / 2 for bound in sample] for sample in bounds]
    write_offsets(env["run"] / "offsets.txt", crossings, undecided)
    searched(bounds)
    settled(crossings, undecided)
    return [sum(sample) / 2 for sample in crossings]


def write_offsets(path, crossings, undecided):
    lines = ["sample after_0_mv after_1_mv offset_mv undecided"]
    for index, (sample, tests) in enumerate(zip(crossings, undecided)):
        lines.append(f"{index} {sample[0] * 1e3:.3f} {sample[1] * 1e3:.3f} {sum(sample) / 2 * 1e3:.3f} "
                     f"{len(tests[0]) + len(tests[1])}")
    Path(path).write_text("\n".join(lines) + "\n")


def searched(bounds):
    """The bounds, once no search is left against an end of the range."""
    for index, sample in enumerate(bounds):
        for low, high in sample:
            if low <= -OFFSET_SPAN or high >= OFFSET_SPAN:
                raise BenchError(f"sample {index}: the offset lies outside +-{OFFSET_SPAN * 1e3:.0f} mV")
    return bounds


def settled(crossings, undecided):
    """A latch still undecided when it was read gave only its lean. That is accepted within OFFSET_BAND of
    the crossing, where any error is below the search's resolution, and fails farther out."""
    for index, (sample, tests) in enumerate(zip(crossings, undecided)):
        for middle, inputs in zip(sample, tests):
            for test in inputs:
                if abs(test - middle) > OFFSET_BAND:
                    raise BenchError(f"sample {index}: undecided at {test * 1e3:.2f} mV, "
                                     f"{abs(test - middle) * 1e3:.2f} mV from its crossing")


# NOISE
NOISE_STEPS = 10             # halvings of the SAE level that puts SN and SP at half VDD


def noise_run(env, common_mode, integration):
    """Input-referred noise at mid-integration, where SAE holds the tail so that SN and SP sit at half VDD
    with the input pair in saturation, integrated up to 1 / (2 T), T the integration time to the decision."""
    low, high = 0.0, env["vdd"]
    for step in range(NOISE_STEPS):
        level = (low + high) / 2
        folder = prepare(env, f"noise{step}", "noise.sp", env["noise"])
        (folder / "bias.inc").write_text(f".param vcm={common_mode:.5f} sae_level={level:.5f}\n")
        simulate(folder)
        node = operating_point(folder / "bias.txt")["v(xsa.sn)"]
        if node > env["vdd"] / 2:
            low = level
        else:
            high = level
    data = table(folder, "noise.txt")
    return integrated_noise(column(data, "frequency"), column(data, "inoise_spectrum"), 1 / (2 * integration))


def integrated_noise(frequency, density, bandwidth):
    """sqrt of the integral of the density squared from NOISE_FLOOR_HZ to the bandwidth, in V."""
    if not frequency[0] <= NOISE_FLOOR_HZ < bandwidth <= frequency[-1]:
        raise BenchError(f"the noise run does not span {NOISE_FLOOR_HZ:g} to {bandwidth:g} Hz")
    if any(not math.isfinite(value) or value < 0 for value in density):
        raise BenchError("the noise density holds a value that is not a positive number")
    power = [value ** 2 for value in density]
    return math.sqrt(integral(frequency, power, NOISE_FLOOR_HZ, bandwidth))


# FIGURES
def run():
    env = environment()
    env["kit"] = kit_cells()
    env["nominal"] = header_text(env["header"])
    env["mismatch_cell"] = header_text(env["header"], CELL_SEED)
    env["mismatch_offset"] = header_text(env["header"], OFFSET_SEED)
    env["noise"] = header_text(env["header"], solver=False)

    window = column_run(env)
    nominal = cell_run(env, "cell", env["nominal"], 2, window)
    samples = cell_run(env, "cell_samples", env["mismatch_cell"], CELL_SAMPLES, window)
    capacitance = capacitance_run(env)
    wire = wire_capacitance(env["netlist"])
    released = {side: nominal[side]["charges"][0] / capacitance[side][0] * (1 - capacitance[side][1])
                for side in ("zero", "one")}
    kick = kickback_run(env, window, released)
    offsets = offset_search(env, (capacitance["zero"][0] + capacitance["one"][0]) / 2)
    noise = noise_run(env, (kick["zero"]["common_mode"] + kick["one"]["common_mode"]) / 2,
                      min(kick["zero"]["integration"], kick["one"]["integration"]))

    sides = {side: read_error.Side(read_charge=nominal[side]["charges"][0],
                                   read_charge_sigma=statistics.stdev(samples[side]["charges"]),
                                   capacitance=capacitance[side][0], coupling=capacitance[side][1],
                                   kickback_sae=kick[side]["sae"], kickback=kick[side]["decision"])
             for side in ("zero", "one")}
    parameters = Parameters(zero=sides["zero"], one=sides["one"], offset_mean=statistics.mean(offsets),
                            offset_sigma=statistics.stdev(offsets), noise_sigma=noise)
    read_error.check(parameters)

    errors = []
    for bit in COLUMNS:
        side = sides["one" if pattern.split_state(pattern.SPLIT_ROW, bit) else "zero"]
        errors.append(read_error.error_pct(read_error.split_at_sae(side), window["split_sae"][bit]))
        errors.append(read_error.error_pct(read_error.split_at_decision(side), window["split_decision"][bit]))

    figures = {
        "split_error_pct": max(errors),
        "fail_rate_per_bit": read_error.fail_rate(parameters),
        "margin_sigmas": read_error.margin_sigmas(parameters),
        "offset_mean_mv": parameters.offset_mean * 1e3,
        "offset_sigma_mv": parameters.offset_sigma * 1e3,
        "noise_estimate_uv": noise * 1e6,
        "rbl_wire_ff": wire * 1e15,
    }
    for side in ("zero", "one"):
        model, bits = sides[side], [bit for bit in COLUMNS if pattern.split_state(pattern.SPLIT_ROW, bit) == (side == "one")]
        figures.update({
            f"split_{side}_mv": read_error.split_at_decision(model) * 1e3,
            f"split_sae_{side}_mv": read_error.split_at_sae(model) * 1e3,
            f"column_split_{side}_mv": min(window["split_decision"][bit] for bit in bits) * 1e3,
            f"column_split_sae_{side}_mv": min(window["split_sae"][bit] for bit in bits) * 1e3,
            f"split_sigma_{side}_mv": read_error.split_sigma(model) * 1e3,
            f"read_current_{side}_ua": nominal[side]["peaks"][0] * 1e6,
            f"read_charge_{side}_fc": model.read_charge * 1e15,
            f"read_charge_sigma_{side}_pct": model.read_charge_sigma / statistics.mean(samples[side]["charges"]) * 100,
            f"development_{side}_ps": model.read_charge / nominal[side]["peaks"][0] * 1e12,
            f"capacitance_{side}_ff": model.capacitance * 1e15,
            f"coupling_{side}_pct": model.coupling * 100,
            f"kickback_sae_{side}_pct": model.kickback_sae * 100,
            f"kickback_{side}_pct": model.kickback * 100,
            f"common_mode_{side}_v": kick[side]["common_mode"],
            f"integration_{side}_ps": kick[side]["integration"] * 1e12,
        })
    return figures


def main():
    try:
        figures = run()
    except (BenchError, ModelError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
