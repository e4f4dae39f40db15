"""Figures of the checkerboard bench: each read word as the output flip-flops captured it, the energy of a read
and of a write, and the read bitlines' highest level during writes."""

import sys

from . import energy, pattern
from .waves import MeasureError, at, column, read_table, run_folder, supply

HIGH = 0.8                 # share of VDD above which a flip-flop output reads 1
LOW = 0.2                  # and below which it reads 0; between the two the bit is wrong


def compare(table, vdd, cycles):
    """(bits correct, list of misses as (cycle, bit, expected, volts))."""
    time = column(table, "time")
    outputs = [column(table, f"q{bit}") for bit in range(pattern.BITS)]
    correct, misses = 0, []
    for index, cycle in pattern.reads(cycles):
        moment = pattern.capture_ns(index) * 1e-9
        for bit in range(pattern.BITS):
            volts = at(time, outputs[bit], moment)
            expected = cycle.data >> bit & 1
            if (volts > HIGH * vdd) if expected else (volts < LOW * vdd):
                correct += 1
            else:
                misses.append((index, bit, expected, volts))
    return correct, misses


def main():
    cycles = pattern.checkerboard()
    try:
        folder, vdd = run_folder(), supply()
        correct, misses = compare(read_table(folder / "dout.txt"), vdd, cycles)
        spent = energy.energies(read_table(folder / "supply.txt"), vdd, cycles)
        peak = energy.write_bitline_peak(read_table(folder / "rbl.txt"), cycles)
    except MeasureError as error:
        print(f"bits: {error}", file=sys.stderr)
        return 1
    for index, bit, expected, volts in misses[:20]:
        print(f"miss: cycle {index} bit {bit} expected {expected} read {volts:.3f} V", file=sys.stderr)
    print(f"bits_correct = {correct}")
    print(f"read_energy_pj = {spent['read'] * 1e12:.3f}")
    print(f"write_energy_pj = {spent['write'] * 1e12:.3f}")
    print(f"rbl_write_peak_v = {peak:.4f}")
    print(f"rbl_write_over_mv = {(peak - vdd) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
