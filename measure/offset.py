import math
import os
import sys

FILE_NAME = "decisions.txt"
COLUMNS = ("v(sae)", "v(outp)", "v(outn)", "v(vdiff)")
SAE_HIGH = 0.9           # share of the SAE high level that counts as evaluating
RESOLVED = 0.5           # share of the SAE high level that |OUTP - OUTN| must reach
# Near the crossing the simulated decisions flip over up to 1.5 mV, even at reltol=1e-4.
NOISE_BAND_MV = 2.0      # decisions may disagree within this much input of the crossing
DIRECTION_GAP_MV = 2.0   # most that the rising and falling sweeps may differ


class OffsetError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise OffsetError(f"cannot read {path}: {error}")
    if len(lines) < 2:
        raise OffsetError(f"{path} holds no data")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise OffsetError(f"{path} lacks columns {', '.join(missing)}")

    table = {name: [] for name in COLUMNS}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise OffsetError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise OffsetError(f"{path} line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise OffsetError(f"{path} line {number}: not finite")
        for name in COLUMNS:
            table[name].append(values[header.index(name)])
    return table


def decisions(table):
    """One (input in mV, decision) a SAE pulse; the decision is None where the outputs did not split."""
    sae = table["v(sae)"]
    sae_high = max(sae)
    if sae_high <= 0:
        raise OffsetError("SAE never rises")
    threshold = SAE_HIGH * sae_high

    result = []
    for index in range(len(sae) - 1):
        if sae[index] >= threshold and sae[index + 1] < threshold:
            split = table["v(outp)"][index] - table["v(outn)"][index]
            decision = None
            if abs(split) >= RESOLVED * sae_high:
                decision = 1 if split > 0 else 0
            result.append((1000.0 * table["v(vdiff)"][index], decision))
    if len(result) < 4:
        raise OffsetError(f"only {len(result)} decisions found")
    return result


def split_sweeps(points):
    """The rising and the falling sweep, each a list of (input, decision)."""
    inputs = [point[0] for point in points]
    turn = inputs.index(max(inputs))
    rising = points[:turn + 1]
    falling = points[turn:]
    for sweep, sign in ((rising, 1), (falling, -1)):
        steps = [sign * (after[0] - before[0]) for before, after in zip(sweep, sweep[1:])]
        if len(sweep) < 2 or any(step < 0 for step in steps):
            raise OffsetError("the input is not one rising sweep followed by one falling sweep")
    return rising, falling


def crossing(sweep):
    """Input in mV at which the decision goes from 0 (OUTP low) to 1 (OUTN low)."""
    lowest = min(point[0] for point in sweep)
    highest = max(point[0] for point in sweep)
    zeros = [value for value, decision in sweep if decision == 0]
    ones = [value for value, decision in sweep if decision == 1]
    if not zeros or not ones:
        raise OffsetError("the decision never changes over the range")

    highest_zero = max(zeros)
    lowest_one = min(ones)
    if highest_zero - lowest_one > NOISE_BAND_MV:
        raise OffsetError(
            f"the decision changes back and forth from {lowest_one:.2f} to {highest_zero:.2f} mV")
    middle = 0.5 * (highest_zero + lowest_one)

    unresolved = [value for value, decision in sweep if decision is None]
    if any(abs(value - middle) > NOISE_BAND_MV for value in unresolved):
        raise OffsetError("an unresolved decision lies away from the crossing")
    if lowest_one - lowest <= NOISE_BAND_MV or highest - highest_zero <= NOISE_BAND_MV:
        raise OffsetError(f"the crossing at {middle:.2f} mV lies at the end of the range")
    return middle


def offset(table):
    rising, falling = split_sweeps(decisions(table))
    up = crossing(rising)
    down = crossing(falling)
    if abs(up - down) > DIRECTION_GAP_MV:
        raise OffsetError(f"rising sweep gives {up:.2f} mV, falling sweep {down:.2f} mV")
    return 0.5 * (up + down), up, down


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise OffsetError("SIGNOFF_DIR is not set")
    mean, up, down = offset(read_table(os.path.join(folder, FILE_NAME)))
    print(f"rising sweep {up:.3f} mV, falling sweep {down:.3f} mV")
    print(f"offset_mv = {mean:.3f}")


if __name__ == "__main__":
    try:
        main()
    except OffsetError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
