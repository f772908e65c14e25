# ==============================================================================
# mode.py            Reference loss, standby, wake-up and trim sequence
# ==============================================================================
"""Writes build/stim/mode.inc, mode_expect.txt and mode_timed.txt.

The table is the search bench's, preloaded by .ic. The macro starts awake
with READY set, TRIM low and MATCH at PRESET, while the deck holds the IREF
reference off, so the first search runs with no bias current at all. The
deck turns the reference on during the standby that follows (at
reference_on), and the rest of the sequence runs with it. Data kept follows
the first search after READY, so its one-bit misses must clear a MATCH of 1.
The searches at TRIM = 1 and the bias loss mid-search run in a bench of
their own (scripts/mode_trim.py), which starts settled, so that it runs
beside this one.
"""
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import search
from search import BASE
from stimulus import (IC_HIGH, PERIOD, Stimulus, clock_edges, flop_low, free_flops, idle_timing, macro_pins,
                      drawn, ready_ic, word_ic, write_timed)

SHORT_PERIOD = 5e-9
READY_CYCLES = 16
EARLY_SEARCH = 14
SEARCH_DROP = 0.8e-9
WRITE_DROP = 0.4e-9
STANDBY_AFTER_EDGE = 7e-9
REFERENCE_BEFORE_EDGE = 0.5e-9
SAMPLE_BEFORE_EDGE = 1e-9
STOP_AFTER_SAMPLE = 0.5e-9

WRITE_ADDRESS = 0
WRITE_DATA = ~BASE & 0xFFFF
WRITE_CARE = 0xFFFF
ONE_BIT_MISS = BASE ^ 0x8000
PRESET = 0xAAAA

Case = namedtuple("Case", "label edge key vector sample")

# searches that run with the bias on and READY set, whose search time is held
TIMED = ("first after ready", "data kept", "written word")


def match_vector(key, written=False):
    """Stored table of scripts/search.py, with the write of WRITE_ADDRESS if asked."""
    vector = search.expected(key)
    if written:
        vector &= ~(1 << WRITE_ADDRESS)
        if (key ^ WRITE_DATA) & WRITE_CARE == 0:
            vector |= 1 << WRITE_ADDRESS
    return vector


def initial_conditions():
    lines = ready_ic("xdut.xtiming") + idle_timing("xdut.xtiming")
    flops = free_flops() + ["xdut.xtiming.xfs", "xdut.xtiming.xc0"]
    lines += [flop_low(flop) for flop in flops]
    for word in range(16):
        path = f"xdut.xarray.xword{word}"
        lines += word_ic(path, *search.stored(word))

        # MATCH starts at PRESET, so the search without reference has bits
        # to clear and the first real search has bits to raise.
        high = (PRESET >> word) & 1
        level = lambda bit: IC_HIGH if bit else 0
        sense = drawn(path, "xsense")
        lines.append(f".ic v({sense}dl)={level(not high)} v({sense}nq)={level(high)} "
                     f"v({sense}qb)={level(not high)}")
    return lines


class Timeline:
    """Cycle lengths in order, with the index of each edge as it is reached."""

    def __init__(self):
        self.periods = []

    @property
    def next_edge(self):
        return len(self.periods)

    def cycles(self, count, period):
        start = self.next_edge
        self.periods += [period] * count
        return start

    def ready_count(self):
        """BIAS_EN rises after the returned edge, and READY_CYCLES edges follow.

        The count runs at the full rate of 100 MHz, since the bias has to
        settle within the 16 cycles at that rate and no faster.
        """
        return self.cycles(READY_CYCLES + 1, PERIOD)


def plan():
    timeline = Timeline()
    timeline.cycles(1, SHORT_PERIOD)
    iref_open = timeline.cycles(1, PERIOD)
    standby = timeline.cycles(1, SHORT_PERIOD)
    write = timeline.cycles(1, PERIOD)
    rise = timeline.ready_count()
    first = timeline.cycles(1, PERIOD)
    kept = timeline.cycles(1, PERIOD)
    written = timeline.cycles(1, PERIOD)
    # The clock does not rise at the last listed edge, so one cycle more
    # gives the last sample its following edge.
    timeline.cycles(1, SHORT_PERIOD)
    edges = clock_edges(timeline.periods)
    return edges, dict(iref_open=iref_open, standby=standby, write=write, rise=rise,
                       early=rise + EARLY_SEARCH, first=first, written=written, kept=kept)


def build():
    edges, at = plan()
    stim = Stimulus(macro_pins(), edges, high=("BIAS_EN",))
    searches = [
        ("iref open", at["iref_open"], BASE, 0),
        ("bias off", at["standby"], BASE, 0),
        ("before ready", at["early"], BASE, 0),
        ("first after ready", at["first"], BASE, match_vector(BASE, written=True)),
        ("data kept", at["kept"], ONE_BIT_MISS, match_vector(ONE_BIT_MISS, written=True)),
        ("written word", at["written"], WRITE_DATA, match_vector(WRITE_DATA, written=True)),
    ]

    # searches, SE and KEY launched in the cycle before each edge
    search_edges = [edge for _, edge, _, _ in searches]
    for _, edge, key, _ in searches:
        stim.set(edge - 1, "SE", 1)
        stim.set_bus(edge - 1, "KEY", 16, key)
        if edge + 1 not in search_edges:
            stim.set(edge, "SE", 0)

    # standby after the search without reference, raised for the write and
    # cut after its edge, then the wake-up
    stim.set(at["iref_open"], "BIAS_EN", 0, at=stim.edge(at["iref_open"]) + STANDBY_AFTER_EDGE)
    stim.set(at["standby"], "BIAS_EN", 1)
    stim.set(at["write"], "BIAS_EN", 0, at=stim.edge(at["write"]) + WRITE_DROP)
    stim.set(at["rise"], "BIAS_EN", 1)

    # write of the inverse word
    # The write flop samples BIAS_EN high at the edge and WLEN does not
    # depend on BIAS_EN, so the write completes and the vectors expect it.
    stim.set(at["write"] - 1, "WE", 1)
    stim.set_bus(at["write"] - 1, "ADDR", 4, WRITE_ADDRESS)
    stim.set_bus(at["write"] - 1, "DIN", 16, WRITE_DATA)
    stim.set_bus(at["write"] - 1, "DCARE", 16, WRITE_CARE)
    stim.set(at["write"], "WE", 0)

    def sample(edge):
        return stim.edge(edge + 1) - SAMPLE_BEFORE_EDGE

    held = Case("preset held", at["iref_open"] - 1, 0, PRESET, sample(at["iref_open"] - 1))
    cases = [held] + [Case(label, edge, key, vector, sample(edge)) for label, edge, key, vector in searches]
    return stim, cases, at


def reference_on(stim, at):
    return stim.edge(at["standby"]) - REFERENCE_BEFORE_EDGE


def stop_time(cases):
    return max(case.sample for case in cases) + STOP_AFTER_SAMPLE


def main(out_dir):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    stim, cases, _ = build()
    head = ["* mode.inc, generated by scripts/mode.py; do not edit"]
    (out / "mode.inc").write_text("\n".join(head + initial_conditions() + stim.lines()) + "\n")
    rows = ["# generated by scripts/mode.py: sample time (s), expected MATCH[15:0]"]
    rows += [f"{case.sample:.4e} {case.vector:04x}" for case in cases]
    (out / "mode_expect.txt").write_text("\n".join(rows) + "\n")
    timed = [(stim.edge(case.edge), stim.edge(case.edge + 1), case.vector) for case in cases if case.label in TIMED]
    write_timed(out / "mode_timed.txt", "mode", timed)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/stim")
