# ==============================================================================
# trim.py            Stimulus and figures of the trim screen bench
# ==============================================================================
"""Writes build/stim/trim.inc, or with 'measure' prints the bench figures.

The word and the fifteen load lines of the margin bench store BASE. Load
line 1 reaches its cell through WEAK_OHMS in series: a compare stack
weakened by that resistance, whose one-bit miss settles about
I_ML * WEAK_OHMS higher than a nominal one. After two idle cycles three
searches run at 10 ns:

  A  one-bit miss, TRIM = 0: the word, the weak line and a nominal line miss
  B  one-bit miss, TRIM = 1: the word and the nominal line still miss, the
     weak line now reads as a match
  C  full match,   TRIM = 1: every line matches

TRIM rises in the cycle after search A, and SETTLE_CYCLES idle cycles let
VREF settle on its decoupling before search B.

Usage: trim.py [OUT_DIR]
       trim.py measure [TABLE]; without TABLE it reads $SIGNOFF_DIR/trim.txt.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from margin import BASE, initial_conditions
from stimulus import PERIOD, Stimulus, clock_edges, write_include
from waveforms import WaveformError, bench_script, column, crossing, read_table, sample

IDLE_CYCLES = 2
SETTLE_CYCLES = 10
MISS = BASE ^ 0x0001
# Series resistance of the weakened stack, about 1.8 times the 5.4 kOhm of a
# nominal stack. The comparator decides on the rising line, not on its level
# at SENSE, so a weak line reads as a match only once it rises well above
# the reference. Over the five corners 9 and 10 kOhm read as a miss at
# TRIM = 0 and as a match at TRIM = 1; 8 kOhm still missed at TRIM = 1 at
# fast and sf, and 11 kOhm already matched at TRIM = 0 at typ and cold
# (Design failures, note 47). The value sits in the middle of that band.
WEAK_OHMS = 9.5e3
SAMPLE_BEFORE_EDGE = 1e-9
STOP_AFTER_SAMPLE = 0.5e-9

# outputs read after each search, and the value each must hold
OUTPUTS = ("match", "match_load1", "match_load2")
LABELS = {"match": "word", "match_load1": "weak line", "match_load2": "nominal line"}


def pins():
    return ["SE", "WE", "BIAS_EN", "TRIM"] + [f"KEY{i}" for i in range(16)]


def schedule():
    """Search label, cycle of its CLK edge, key, TRIM and expected outputs."""
    a = IDLE_CYCLES
    b = a + 1 + SETTLE_CYCLES
    c = b + 1
    return [("A", a, MISS, 0, {"match": 0, "match_load1": 0, "match_load2": 0}),
            ("B", b, MISS, 1, {"match": 0, "match_load1": 1, "match_load2": 0}),
            ("C", c, BASE, 1, {"match": 1, "match_load1": 1, "match_load2": 1})]


def build():
    searches = schedule()
    first, last = searches[0][1], searches[-1][1]
    stim = Stimulus(pins(), clock_edges([PERIOD] * (last + 1)), high=("BIAS_EN",))
    # TRIM rises in the cycle after search A and stays high
    stim.set(first + 1, "TRIM", 1)
    for label, edge, key, _, _ in searches:
        stim.set(edge - 1, "SE", 1)
        stim.set_bus(edge - 1, "KEY", 16, key)
        if label == "A":
            stim.set(edge, "SE", 0)
    return stim


def times(stim):
    """CLK edge and sample instant of each search."""
    marks = {}
    for label, edge, _, _, _ in schedule():
        marks[label] = (stim.edge(edge), stim.edge(edge) + PERIOD - SAMPLE_BEFORE_EDGE)
    return marks


def main(out_dir):
    stim = build()
    stop = times(stim)["C"][1] + STOP_AFTER_SAMPLE
    write_include(out_dir, "trim", initial_conditions() + stim.lines()
                  + [f".param weak_ohms={WEAK_OHMS:g}", f".csparam t_stop={stop:.4e}"])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(columns, marks):
    """Wrong reads of the three searches and the line levels at the sense instant."""
    time = columns["time"]
    vdd = max(column(columns, "v(vdd)"))
    wrong = []
    levels = {}
    for label, _, _, _, expected in schedule():
        edge, at = marks[label]
        for output, value in expected.items():
            read = 1 if sample(time, column(columns, f"v({output})"), at) > vdd / 2 else 0
            if read != value:
                wrong.append(f"search {label}: {LABELS[output]} read {read}, expected {value}")
        sense = crossing(time, column(columns, "v(sense)"), vdd / 2, edge, edge + PERIOD, True)
        if sense is None:
            raise WaveformError(f"no SENSE rise after the CLK edge of search {label} at {edge:.4e} s")
        levels[label] = {name: sample(time, column(columns, f"v({name})"), sense)
                         for name in ("vref", "ml_load1", "ml_load2")}
    a, b = levels["A"], levels["B"]
    return wrong, {
        "wrong_reads": len(wrong),
        "trim_step_mv": (a["vref"] - b["vref"]) * 1e3,
        "weak_below_vref_mv": (a["vref"] - a["ml_load1"]) * 1e3,
        "weak_above_trimmed_mv": (b["ml_load1"] - b["vref"]) * 1e3,
        "nominal_below_trimmed_mv": (b["vref"] - b["ml_load2"]) * 1e3,
        "weak_rise_mv": (a["ml_load1"] - a["ml_load2"]) * 1e3,
    }


def measure(path):
    wrong, values = figures(read_table(path), times(build()))
    for line in wrong:
        print(f"wrong read: {line}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench_script("trim.py", "trim.txt", main, measure)
