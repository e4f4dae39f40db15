from pathlib import Path

FOLDER = Path(__file__).parent
VDD = 1.8
HEADER = " time v(sae) v(outp) v(outn) v(vdiff)\n"


def rows(inputs_mv, decide):
    time = 0.0
    lines = []
    for index, input_mv in enumerate(inputs_mv):
        decision = decide(index, input_mv)
        if decision is None:
            outp = outn = 0.5 * VDD
        else:
            outp = VDD if decision else 0.0
            outn = VDD - outp
        for sae, (p, n) in ((0.0, (VDD, VDD)), (VDD, (outp, outn)), (0.0, (VDD, VDD))):
            lines.append(f" {time:.4e} {sae:.4e} {p:.4e} {n:.4e} {input_mv / 1000:.4e}\n")
            time += 1e-9
    return lines


def sweep(low, high, step):
    count = round((high - low) / step) + 1
    rising = [low + step * index for index in range(count)]
    return rising + rising[::-1][1:]


def near(value, target):
    return abs(value - target) < 1e-6


def threshold(rising_mv, falling_mv, count):
    def decide(index, input_mv):
        edge = rising_mv if index < count else falling_mv
        return 1 if input_mv > edge else 0
    return decide


def write(name, lines, header=HEADER):
    (FOLDER / f"offset_{name}.txt").write_text(header + "".join(lines))


def main():
    # half-step offset grid, so every crossing lies on a multiple of 0.5 mV
    inputs = sweep(-20.25, 20.25, 0.5)
    count = len(inputs) // 2 + 1
    write("plus7", rows(inputs, threshold(7, 7, count)))
    write("minus7", rows(inputs, threshold(-7, -7, count)))
    write("rising_low", rows(inputs, threshold(6.5, 7.5, count)))
    write("rising_high", rows(inputs, threshold(7.5, 6.5, count)))
    write("direction_gap", rows(inputs, threshold(4, 8, count)))
    write("never_changes", rows(inputs, lambda index, input_mv: 0))
    write("range_end", rows(inputs, threshold(-20, -20, count)))
    write("swapped", rows(inputs, lambda index, input_mv: int(input_mv < 7)))
    write("chatter", rows(inputs, lambda index, input_mv: int(input_mv > 7 or near(input_mv, -3.25))))
    write("unresolved_far", rows(inputs, lambda index, input_mv: None if near(input_mv, -12.25) else int(input_mv > 7)))
    write("unresolved_near", rows(inputs, lambda index, input_mv: None if near(input_mv, 7.25) else int(input_mv > 7)))
    write("no_vdiff", rows(inputs, threshold(7, 7, count)), header=" time v(sae) v(outp) v(outn) v(other)\n")
    garbled = rows(inputs, threshold(7, 7, count))
    garbled[40] = " 4.0000e-08 1.8000e+00 nan 0.0000e+00\n"
    write("garbled", garbled)


if __name__ == "__main__":
    main()
