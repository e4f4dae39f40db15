import sys
from pathlib import Path

FOLDER = Path(__file__).parent
sys.path.insert(0, str(FOLDER.parents[1]))
sys.path.insert(0, str(FOLDER))
from measure import pattern  # noqa: E402
from split_cases import ramp, text  # noqa: E402  the split cases' waveform helpers

VDD = 1.8
NS = 1e-9
READ_NS = pattern.rise_ns(0)
FALL_NS = (0.0, 2.0)          # after the read's CLK edge
SAE_NS = (2.2, 2.25)          # SAE through 50 % at 2.225 ns, after the bitlines stop


def waves(falls, swapped=False, sae=True):
    """One read of the column bench: each column's falling bitline drops by falls[bit] volts and then stays."""
    times_ns = [0.0] + [READ_NS + index * 0.05 for index in range(51)] + [12.0]
    after = [moment - READ_NS for moment in times_ns]
    table = {"time": [moment * NS for moment in times_ns]}
    table["sae"] = [ramp(moment, *SAE_NS, 0.0, VDD if sae else 0.0) for moment in after]
    for bit in range(pattern.BITS):
        falling = [ramp(moment, *FALL_NS, VDD, VDD - falls.get(bit, 0.25)) for moment in after]
        high = [VDD] * len(after)
        # a stored 1 pulls RBLB down, a stored 0 pulls RBL down
        pulls_rblb = pattern.split_state(pattern.SPLIT_ROW, bit) != swapped
        table[f"rbl{bit}"], table[f"rblb{bit}"] = (high, falling) if pulls_rblb else (falling, high)
    return table


def write(name, table):
    (FOLDER / f"column_{name}.txt").write_text(text(table))


def main():
    write("known", waves({bit: 0.2 for bit in range(pattern.BITS)}))
    write("low_first", waves({2: 0.12, 13: 0.15}))
    write("low_last", waves({2: 0.15, 13: 0.12}))
    write("swapped", waves({}, swapped=True))
    write("no_sae", waves({}, sae=False))
    garbled = text(waves({})).splitlines()
    garbled[30] = garbled[30].replace("e-09", "e-0x", 1)
    (FOLDER / "column_garbled.txt").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
