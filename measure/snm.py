import math
import os
import sys

import numpy

FORCED_Q_FILE = "butterfly_q.txt"    # columns: forced q, qb
FORCED_QB_FILE = "butterfly_qb.txt"  # columns: forced qb, q
MINIMUM_POINTS = 20
TOUCHING = 1e-3                      # V of w1 - w2, below which the curves count as meeting


class CurveError(ValueError):
    pass


def read_curve(path):
    """(sweep, response) from a two-column wrdata file with an optional header line."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    for number, fields in enumerate(lines):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 0:
                continue
            raise CurveError(f"{path}: line {number + 1} is not numeric")
        if len(values) != 2:
            raise CurveError(f"{path}: line {number + 1} has {len(values)} columns, not 2")
        rows.append(values)
    if len(rows) < MINIMUM_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, at least {MINIMUM_POINTS} needed")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise CurveError(f"{path}: non-finite value")
    sweep, response = data[:, 0], data[:, 1]
    if numpy.any(numpy.diff(sweep) <= 0):
        raise CurveError(f"{path}: sweep is not strictly increasing")
    return sweep, response


def hold_snm(forced_q, forced_qb):
    """Side of the largest square in the smaller lobe, in volts.

    Along each line q - qb = c the square with opposite corners on the two curves
    has side (w1 - w2) / 2, where w = q + qb, so each lobe is one sign of w1 - w2.
    """
    q_sweep, qb_response = forced_q
    qb_sweep, q_response = forced_qb

    span = max(q_sweep[-1], qb_sweep[-1])
    starts = (abs(q_sweep[0]), abs(qb_sweep[0]))
    if max(starts) > 0.01 * span or abs(q_sweep[-1] - qb_sweep[-1]) > 0.01 * span:
        raise CurveError("the two sweeps do not cover the same range from 0")

    c_first = q_sweep - qb_response
    w_first = q_sweep + qb_response
    c_second = (q_response - qb_sweep)[::-1]
    w_second = (q_response + qb_sweep)[::-1]
    if numpy.any(numpy.diff(c_first) <= 0) or numpy.any(numpy.diff(c_second) <= 0):
        raise CurveError("a transfer curve is not monotonic")

    low = max(c_first[0], c_second[0])
    high = min(c_first[-1], c_second[-1])
    if high <= low:
        raise CurveError("the curves do not overlap")
    c = numpy.union1d(c_first, c_second)
    c = c[(c >= low) & (c <= high)]
    difference = numpy.interp(c, c_first, w_first) - numpy.interp(c, c_second, w_second)

    # A lobe must be closed by the curves meeting at both ends. A stretch that runs into the end of
    # the sweep belongs to curves that never meet there, as in a cell that has lost one state.
    lobes = {1: 0.0, -1: 0.0}
    sign = numpy.where(difference > TOUCHING, 1, numpy.where(difference < -TOUCHING, -1, 0))
    start = 0
    while start < len(sign):
        end = start
        while end + 1 < len(sign) and sign[end + 1] == sign[start]:
            end += 1
        closed = start > 0 and end < len(sign) - 1
        if sign[start] != 0 and closed:
            side = numpy.abs(difference[start:end + 1]).max() / 2
            lobes[sign[start]] = max(lobes[sign[start]], side)
        start = end + 1

    first_lobe, second_lobe = lobes[1], lobes[-1]
    if first_lobe == 0 or second_lobe == 0:
        raise CurveError("the curves do not form two lobes")
    return min(first_lobe, second_lobe)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        forced_q = read_curve(os.path.join(folder, FORCED_Q_FILE))
        forced_qb = read_curve(os.path.join(folder, FORCED_QB_FILE))
        snm = hold_snm(forced_q, forced_qb)
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(snm):
        print("snm: result is not finite", file=sys.stderr)
        return 1
    print(f"snm_mv = {snm * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
