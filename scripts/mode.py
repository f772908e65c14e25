# ==============================================================================
# mode.py            Standby, wake-up, trim and bias loss sequence
# ==============================================================================
"""Writes build/stim/mode.inc and build/stim/mode_expect.txt.

The table is the search bench's, preloaded by .ic, and the macro starts awake
with the bias settled from the operating point and TRIM high. The deck runs
the sequence twice: once with the reference, then again with the IREF
reference off (iref_on = 0) up to the first search, whose samples are listed
RUN_OFFSET later because the deck appends that run behind the first.
"""
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import search
from search import BASE
from leakage import flop_ic, free_flops
from margin import idle_timing
from stimulus import IC_HIGH, PERIOD, Stimulus, clock_edges, macro_pins, ready_ic, word_ic

SHORT_PERIOD = 5e-9
READY_CYCLES = 18
EARLY_SEARCH = 14
SEARCH_DROP = 0.8e-9
WRITE_DROP = 0.4e-9
SAMPLE_BEFORE_EDGE = 1e-9
STOP_AFTER_SAMPLE = 0.5e-9
RUN_OFFSET = 1e-6

WRITE_ADDRESS = 0
WRITE_DATA = ~BASE & 0xFFFF
WRITE_CARE = 0xFFFF
ONE_BIT_MISS = BASE ^ 0x8000
PRESET = 0xAAAA

Case = namedtuple("Case", "label edge key vector sample run")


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
    lines += [flop_ic(flop) for flop in flops]
    for word in range(16):
        path = f"xdut.xarray.xword{word}"
        lines += word_ic(path, *search.stored(word))

        # MATCH starts at PRESET, so the first search must raise the other
        # bits and the search without reference must clear these.
        high = (PRESET >> word) & 1
        level = lambda bit: IC_HIGH if bit else 0
        lines.append(f".ic v({path}.xsense.dl)={level(not high)} v({path}.xsense.nq)={level(high)} "
                     f"v({path}.xsense.qb)={level(not high)}")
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
        """BIAS_EN rises after the returned edge, and READY_CYCLES edges follow."""
        return self.cycles(READY_CYCLES + 1, SHORT_PERIOD)


def plan():
    timeline = Timeline()
    timeline.cycles(1, SHORT_PERIOD)
    trim_match = timeline.cycles(1, PERIOD)
    trim_miss = timeline.cycles(1, PERIOD)
    loss = timeline.cycles(1, PERIOD)
    standby = timeline.cycles(1, SHORT_PERIOD)
    write = timeline.cycles(1, PERIOD)
    rise = timeline.ready_count()
    first = timeline.cycles(1, PERIOD)
    written = timeline.cycles(1, PERIOD)
    kept = timeline.cycles(1, PERIOD)
    # The clock does not rise at the last listed edge, so one cycle more
    # gives the last sample its following edge.
    timeline.cycles(1, SHORT_PERIOD)
    edges = clock_edges(timeline.periods)
    return edges, dict(trim_match=trim_match, trim_miss=trim_miss, loss=loss, standby=standby,
                       write=write, rise=rise, early=rise + EARLY_SEARCH, first=first,
                       written=written, kept=kept)


def build():
    edges, at = plan()
    stim = Stimulus(macro_pins(), edges, high=("BIAS_EN", "TRIM"))
    searches = [
        ("trim full match", at["trim_match"], BASE, match_vector(BASE)),
        ("trim one-bit miss", at["trim_miss"], ONE_BIT_MISS, match_vector(ONE_BIT_MISS)),
        ("bias lost mid-search", at["loss"], BASE, 0),
        ("bias off", at["standby"], BASE, 0),
        ("before ready", at["early"], BASE, 0),
        ("first after ready", at["first"], BASE, match_vector(BASE, written=True)),
        ("written word", at["written"], WRITE_DATA, match_vector(WRITE_DATA, written=True)),
        ("data kept", at["kept"], ONE_BIT_MISS, match_vector(ONE_BIT_MISS, written=True)),
    ]

    # searches, SE and KEY launched in the cycle before each edge
    search_edges = [edge for _, edge, _, _ in searches]
    for _, edge, key, _ in searches:
        stim.set(edge - 1, "SE", 1)
        stim.set_bus(edge - 1, "KEY", 16, key)
        if edge + 1 not in search_edges:
            stim.set(edge, "SE", 0)

    # trim back to default once its searches are done
    stim.set(at["loss"], "TRIM", 0)

    # bias lost mid-search, raised for the write, cut after the write edge
    stim.set(at["loss"], "BIAS_EN", 0, at=stim.edge(at["loss"]) + SEARCH_DROP)
    stim.set(at["standby"], "BIAS_EN", 1)
    stim.set(at["write"], "BIAS_EN", 0, at=stim.edge(at["write"]) + WRITE_DROP)
    stim.set(at["rise"], "BIAS_EN", 1)

    # write of the inverse word
    stim.set(at["write"] - 1, "WE", 1)
    stim.set_bus(at["write"] - 1, "ADDR", 4, WRITE_ADDRESS)
    stim.set_bus(at["write"] - 1, "DIN", 16, WRITE_DATA)
    stim.set_bus(at["write"] - 1, "DCARE", 16, WRITE_CARE)
    stim.set(at["write"], "WE", 0)

    def sample(edge):
        return stim.edge(edge + 1) - SAMPLE_BEFORE_EDGE

    # Each run is sampled once before its first search, to show the preset.
    held = Case("preset held", at["trim_match"] - 1, 0, PRESET, sample(at["trim_match"] - 1), 1)
    cases = [held] + [Case(label, edge, key, vector, sample(edge), 1) for label, edge, key, vector in searches]

    # The reference run replays the sequence up to its first search.
    cases.append(held._replace(label="preset held, iref open", sample=held.sample + RUN_OFFSET, run=2))
    cases.append(Case("iref open", at["trim_match"], BASE, 0, sample(at["trim_match"]) + RUN_OFFSET, 2))
    return stim, cases, at


def stop_times(cases):
    """End of each run, half a nanosecond after its last sample."""
    stops = {}
    for case in cases:
        local = case.sample - (RUN_OFFSET if case.run == 2 else 0)
        stops[case.run] = max(stops.get(case.run, 0), local + STOP_AFTER_SAMPLE)
    return stops


def main(out_dir):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    stim, cases, _ = build()
    head = ["* mode.inc, generated by scripts/mode.py; do not edit"]
    (out / "mode.inc").write_text("\n".join(head + initial_conditions() + stim.lines()) + "\n")
    rows = ["# generated by scripts/mode.py: sample time (s), expected MATCH[15:0]"]
    rows += [f"{case.sample:.4e} {case.vector:04x}" for case in cases]
    (out / "mode_expect.txt").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/stim")
