"""Cycle schedules of the macro benches, shared by the stimulus generator and the bit check."""

from dataclasses import dataclass

WORDS = 16
BITS = 16
PERIOD_NS = 25.0          # 40 MHz
HIGH_NS = 12.5
FIRST_RISE_NS = 5.0
LAUNCH_NS = 0.2           # the input flip-flops' D inputs move this long after CLK falls
CAPTURE_NS = 3.0          # flip-flop output read this long after the CLK edge that captured DOUT
CHECKERBOARD = 0x5555


@dataclass(frozen=True)
class Cycle:
    """One access: select is False for an idle cycle (CSB high); data is written, or expected on a read."""

    select: bool
    write: bool
    address: int
    data: int


def rise_ns(cycle):
    return FIRST_RISE_NS + cycle * PERIOD_NS


def launch_ns(cycle):
    """When this cycle's inputs reach the D inputs of the bench's input flip-flops.

    The flip-flops launch them on the CLK edge before the cycle's own, as a controller does, so D takes them
    just after the CLK fall before that edge. Cycle 0 is the flip-flops' initial state, and cycle 1 is on D from
    the start."""
    return 0.0 if cycle <= 1 else rise_ns(cycle - 2) + HIGH_NS + LAUNCH_NS


def capture_ns(cycle):
    """When the flip-flop holds the word read in this cycle: it captures DOUT on the next rising edge."""
    return rise_ns(cycle + 1) + CAPTURE_NS


def inverse(word):
    return ~word & ((1 << BITS) - 1)


def background(address):
    """Checkerboard: alternate bits in a word, and alternate words."""
    return CHECKERBOARD if address % 2 == 0 else inverse(CHECKERBOARD)


def checkerboard():
    """Fill, then read each word and write its inverse, then read all: 64 accesses, 512 bit reads, one idle cycle."""
    cycles = [Cycle(True, True, address, background(address)) for address in range(WORDS)]
    for address in range(WORDS):
        cycles += [Cycle(True, False, address, background(address)),
                   Cycle(True, True, address, inverse(background(address)))]
    cycles += [Cycle(True, False, address, inverse(background(address))) for address in range(WORDS)]
    return cycles + [Cycle(False, False, 0, 0)]


def alternating(cycles):
    """Indices of the checkerboard's alternating reads and writes, over which its supply current is averaged."""
    if len(cycles) < 3 * WORDS:
        return range(0)
    return range(WORDS, 3 * WORDS)


def reads(cycles):
    return [(index, cycle) for index, cycle in enumerate(cycles) if cycle.select and not cycle.write]


def end_ns(cycles):
    return rise_ns(len(cycles) - 1) + CAPTURE_NS + 2.0


# READ ACCESS
FAR_WORD = WORDS - 1
ONES = (1 << BITS) - 1


def read_access():
    """The far word read as all ones, then all zeros, then all ones, so every DOUT moves both ways."""
    return [Cycle(True, True, FAR_WORD, ONES), Cycle(True, False, FAR_WORD, ONES),
            Cycle(True, True, FAR_WORD, 0), Cycle(True, False, FAR_WORD, 0),
            Cycle(True, True, FAR_WORD, ONES), Cycle(True, False, FAR_WORD, ONES),
            Cycle(False, False, 0, 0)]


def timed_reads():
    """(cycle, direction) of the reads whose DOUT edges are timed: the first read only sets DOUT."""
    return [(3, "fall"), (5, "rise")]


# BITLINE SPLIT
SPLIT_ROW = WORDS - 1
OPPOSITE_COLUMNS = range(0, BITS // 2)     # every unselected cell holds the inverse of the selected one
SAME_COLUMNS = range(BITS // 2, BITS)      # every unselected cell holds the same value


def split_state(row, bit):
    """Stored value of a cell for the split bench: the read row alternates, so both bitlines fall in each group."""
    selected = bit % 2
    if row == SPLIT_ROW or bit in SAME_COLUMNS:
        return selected
    return 1 - selected


def split_bench():
    return [Cycle(True, False, SPLIT_ROW, sum(split_state(SPLIT_ROW, bit) << bit for bit in range(BITS))),
            Cycle(False, False, 0, 0)]
