import math
import os
import sys

FILE_NAME = "decisions.txt"
COLUMNS = ("first_mv", "first_outp", "first_outn", "test_mv", "outp", "outn", "vdd")
RESOLVED = 0.5           # share of VDD that |OUTP - OUTN| must reach
# Near the crossing the latch may still be resolving when the decision is read, and single decisions
# flip over up to 1.5 mV even at reltol=1e-4.
NOISE_BAND_MV = 2.0      # decisions may disagree within this much input of the crossing
DIRECTION_GAP_MV = 2.0   # most that the searches after a 0 and after a 1 may differ
LEAST_DECISIONS = 4      # for each previous decision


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

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise OffsetError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise OffsetError(f"{path} line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise OffsetError(f"{path} line {number}: not finite")
        rows.append({name: values[header.index(name)] for name in COLUMNS})
    return rows


def decide(outp, outn, vdd):
    """(lean, resolved): lean is 1 where OUTN is below OUTP (input above the offset), as the bench's search
    steps; resolved is False where the outputs had not split by the time they were read."""
    if vdd <= 0:
        raise OffsetError("VDD is not positive")
    split = outp - outn
    return (1 if split > 0 else 0), abs(split) >= RESOLVED * vdd


def searches(rows):
    """The test decisions as (input in mV, lean, resolved), grouped by the decision taken just before them."""
    grouped = {0: [], 1: []}
    for row in rows:
        previous, resolved = decide(row["first_outp"], row["first_outn"], row["vdd"])
        if not resolved:
            raise OffsetError(f"the first decision at {row['first_mv']:.2f} mV did not resolve")
        if (previous == 1) != (row["first_mv"] > 0):
            raise OffsetError(f"the first decision at {row['first_mv']:.2f} mV went the wrong way")
        grouped[previous].append((row["test_mv"], *decide(row["outp"], row["outn"], row["vdd"])))
    for previous, points in grouped.items():
        if len(points) < LEAST_DECISIONS:
            raise OffsetError(f"only {len(points)} decisions follow a {previous}")
    return grouped[0], grouped[1]


def crossing(points):
    """Input in mV at which the decision goes from 0 (OUTP low) to 1 (OUTN low).

    A latch that is still resolving when it is read decides by its lean, as the search did, and must lie
    within the noise band of the crossing. Both ends of the range must be resolved decisions.
    """
    lowest = min(points, key=lambda point: point[0])
    highest = max(points, key=lambda point: point[0])
    if not (lowest[2] and highest[2]):
        raise OffsetError("a decision at the end of the range did not resolve")
    zeros = [value for value, lean, _ in points if lean == 0]
    ones = [value for value, lean, _ in points if lean == 1]
    if not zeros or not ones:
        raise OffsetError("the decision never changes over the range")

    highest_zero = max(zeros)
    lowest_one = min(ones)
    if highest_zero - lowest_one > NOISE_BAND_MV:
        raise OffsetError(
            f"the decision changes back and forth from {lowest_one:.2f} to {highest_zero:.2f} mV")
    middle = 0.5 * (highest_zero + lowest_one)

    unresolved = [value for value, _, resolved in points if not resolved]
    if any(abs(value - middle) > NOISE_BAND_MV for value in unresolved):
        raise OffsetError("an unresolved decision lies away from the crossing")
    if lowest_one - lowest[0] <= NOISE_BAND_MV or highest[0] - highest_zero <= NOISE_BAND_MV:
        raise OffsetError(f"the crossing at {middle:.2f} mV lies at the end of the range")
    return middle


def offset(rows):
    after_zero, after_one = searches(rows)
    up = crossing(after_zero)
    down = crossing(after_one)
    if abs(up - down) > DIRECTION_GAP_MV:
        raise OffsetError(f"after a 0 the crossing is {up:.2f} mV, after a 1 {down:.2f} mV")
    return 0.5 * (up + down), up, down


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise OffsetError("SIGNOFF_DIR is not set")
    mean, up, down = offset(read_table(os.path.join(folder, FILE_NAME)))
    print(f"after a 0 {up:.3f} mV, after a 1 {down:.3f} mV")
    print(f"offset_mv = {mean:.3f}")


if __name__ == "__main__":
    try:
        main()
    except OffsetError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
