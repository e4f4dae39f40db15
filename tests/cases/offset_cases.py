from pathlib import Path

FOLDER = Path(__file__).parent
VDD = 1.8
SPAN_MV = 60.0
HALVINGS = 8
HEADER = "first_mv first_outp first_outn test_mv outp outn vdd\n"


def outputs(decision):
    # unresolved: both outputs low as in a latch caught mid-decision, leaning to 1 (None) or to 0 (-1)
    if decision is None:
        return 0.2 * VDD, 0.1 * VDD
    if decision == -1:
        return 0.1 * VDD, 0.2 * VDD
    return (VDD, 0.0) if decision else (0.0, VDD)


def search(previous, decide):
    """Rows of one search as the bench runs it: both ends, then halvings, an unresolved decision read as 0."""
    first_mv = SPAN_MV if previous else -SPAN_MV
    first_outp, first_outn = outputs(previous)
    low, high = -SPAN_MV, SPAN_MV
    rows = []
    for step in range(HALVINGS + 2):
        test_mv = (low, high)[step] if step < 2 else 0.5 * (low + high)
        decision = decide(previous, test_mv)
        outp, outn = outputs(decision)
        rows.append(f"{first_mv:g} {first_outp:g} {first_outn:g} {test_mv:.6g} {outp:g} {outn:g} {VDD:g}\n")
        if step >= 2:
            if outp > outn:
                high = test_mv
            else:
                low = test_mv
    return rows


def both(decide, one_first=False):
    order = (1, 0) if one_first else (0, 1)
    return [row for previous in order for row in search(previous, decide)]


def threshold(after_zero_mv, after_one_mv):
    def decide(previous, input_mv):
        return int(input_mv > (after_one_mv if previous else after_zero_mv))
    return decide


def near(value, target):
    return abs(value - target) < 1e-6


def write(name, rows, header=HEADER):
    (FOLDER / f"offset_{name}.txt").write_text(header + "".join(rows))


def main():
    write("plus7", both(threshold(7, 7)))
    write("minus7", both(threshold(-7, -7)))
    write("zero_first_low", both(threshold(6.5, 7.5)))
    write("one_first_low", both(threshold(6.5, 7.5), one_first=True))
    write("zero_first_high", both(threshold(7.5, 6.5)))
    write("direction_gap", both(threshold(4, 8)))
    write("never_changes", both(lambda previous, input_mv: 0))
    write("range_end", both(threshold(-59, -59)))
    write("swapped", both(lambda previous, input_mv: int(input_mv < 7)))
    # a single decision flipped far from the crossing in one search only; a bisection follows it off course
    write("chatter", both(lambda previous, input_mv: int(input_mv > 7) ^ int(previous == 0 and near(input_mv, 30))))
    write("unresolved_far", both(lambda previous, input_mv: -1 if near(input_mv, 0) else int(input_mv > 7)))
    write("unresolved_end", both(lambda previous, input_mv: None if near(input_mv, 60) else int(input_mv > 7)))
    write("unresolved_near", both(lambda previous, input_mv: None if near(input_mv, 7.03125) else int(input_mv > 7)))

    rows = both(threshold(7, 7))
    write("first_unresolved", [rows[0].replace("-60 0 1.8 ", "-60 0.9 0.9 ", 1)] + rows[1:])
    write("first_wrong_way", [row.replace("-60 0 1.8 ", "-60 1.8 0 ") for row in rows])
    write("few_decisions", rows[:3] + rows[10:])
    write("no_vdd", rows, header=HEADER.replace(" vdd", " supply"))
    garbled = list(rows)
    garbled[5] = "-60 0 1.8 nan 0 1.8 1.8\n"
    write("garbled", garbled)


if __name__ == "__main__":
    main()
