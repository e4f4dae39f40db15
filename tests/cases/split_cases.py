import sys
from pathlib import Path

FOLDER = Path(__file__).parent
sys.path.insert(0, str(FOLDER.parents[1]))
from measure import pattern  # noqa: E402

VDD = 1.8
NS = 1e-9
STEP_NS = 0.05

# Breakpoints after the read's CLK edge, all on the 50 ps grid so that linear interpolation is exact.
RWLB_FALL_NS = (0.2, 0.3)
RELEASE_NS = (1.0, 1.1)       # RWLB rises back to VDD, through 90 % at 1.0895 ns from 5 %
SAE_NS = (1.2, 1.25)          # SAE through 50 % at 1.225 ns
LOSS_NS = (1.25, 1.35)        # the high bitline gives up losses[bit] after SAE
DECIDE_NS = (1.25, 1.45)      # latchn falls from VDD to 0, so the latch has decided at 1.35 ns


def uniform(value):
    return {bit: value for bit in range(pattern.BITS)}


def ramp(moment, start, stop, before, after):
    if moment <= start:
        return before
    if moment >= stop:
        return after
    return before + (after - before) * (moment - start) / (stop - start)


def waves(falls, dips, low=0.05, sae_ns=SAE_NS, swapped=False, losses=None, decide_ns=DECIDE_NS):
    """One read of the split bench. Each column's falling bitline drops by falls[bit] volts by the release and
    then stays, the read cell's high node dips by dips[bit], and RWLB of the read row falls to low times VDD.
    Between SAE and the decision the other bitline falls by losses[bit] volts."""
    losses = losses or uniform(0.0)
    start_ns = pattern.rise_ns(0)
    offsets = [index * STEP_NS for index in range(round(4.5 / STEP_NS) + 1)]
    times_ns = [0.0] + [start_ns + offset for offset in offsets] + [40.0]
    table = {"time": [moment * NS for moment in times_ns]}
    after = [moment - start_ns for moment in times_ns]
    table["sae"] = [ramp(moment, *sae_ns, 0.0, VDD) for moment in after]
    table["rwlb"] = [ramp(moment, *RWLB_FALL_NS, VDD, low * VDD) if moment < RELEASE_NS[0]
                     else ramp(moment, *RELEASE_NS, low * VDD, VDD) for moment in after]
    for bit in range(pattern.BITS):
        falling = [ramp(moment, 0.0, RELEASE_NS[0], VDD, VDD - falls[bit]) for moment in after]
        high = [ramp(moment, *LOSS_NS, VDD, VDD - losses[bit]) for moment in after]
        # a stored 1 pulls RBLB down, a stored 0 pulls RBL down
        pulls_rblb = pattern.split_state(pattern.SPLIT_ROW, bit) != swapped
        table[f"rbl{bit}"], table[f"rblb{bit}"] = (high, falling) if pulls_rblb else (falling, high)
        table[f"high{bit}"] = [VDD - dips[bit] if RWLB_FALL_NS[0] <= moment <= RELEASE_NS[0] else VDD for moment in after]
    for bit in pattern.OPPOSITE_COLUMNS:
        table[f"latchp{bit}"] = [VDD] * len(after)
        table[f"latchn{bit}"] = [ramp(moment, *decide_ns, VDD, 0.0) for moment in after]
    return table


def text(table):
    names = list(table)
    lines = [" " + " ".join(names)]
    for row in zip(*(table[name] for name in names)):
        lines.append(" " + " ".join(f"{value:.6e}" for value in row))
    return "\n".join(lines) + "\n"


def write(name, table):
    (FOLDER / f"split_{name}.txt").write_text(text(table))


def main():
    write("known", waves(uniform(0.2), uniform(0.08), losses=uniform(0.03)))
    write("swapped", waves(uniform(0.2), uniform(0.08), swapped=True, losses=uniform(0.03)))
    write("sae_early", waves(uniform(0.2), uniform(0.08), sae_ns=(0.95, 1.0), losses=uniform(0.03)))
    write("no_release", waves(uniform(0.2), uniform(0.08), low=1.0, losses=uniform(0.03)))
    garbled = text(waves(uniform(0.2), uniform(0.08), losses=uniform(0.03))).splitlines()
    garbled[30] = garbled[30].replace("e+00", "e+0q", 1)
    (FOLDER / "split_garbled.txt").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
