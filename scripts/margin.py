# ==============================================================================
# margin.py          Stimulus and figures of the sense-margin bench
# ==============================================================================
"""Writes build/stim/margin.inc, or with 'measure' prints the bench figures.

The word stores BASE with every bit a care bit. The bias starts settled from
the operating point with READY set, two idle cycles clear the timing block,
then a full-match search (key BASE) and a one-bit-miss search (bit 0 flipped)
run at 10 ns. After them a bench probe sweeps the word's own match line up
and down through VREF.

Usage: margin.py [OUT_DIR]
       margin.py measure [TABLE]; without TABLE it reads $SIGNOFF_DIR/margin.txt.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from stimulus import (IC_HIGH, PERIOD, SOURCE_OHMS, Stimulus, clock_edges, flop_low, idle_timing,
                      drawn, latch_cleared, ready_ic, word_ic, write_include)
from waveforms import WaveformError, bench_script, column, crossing, read_table, sample

BASE = 0x6B3C
IDLE_CYCLES = 2
KEYS = [BASE, BASE ^ 0x0001]
LOADS = 15

# offset sweep
# The comparator lags the ramp, so the sweep goes up and back down at the
# same rate and the two crossings are averaged. MRST pulls the probed line
# down by up to a sixth of its level, so the top of the span reaches only
# 86 mV above VREF at cold and 89 mV at sf. The lag is not quite the same
# both ways: at sf the averaged offset moved by -0.7 mV from 5 to 10 mV/ns
# and by -1.4 mV at 15 mV/ns, at typ by at most 0.3 mV (Design failures,
# note 49). 10 mV/ns takes 60 ns instead of 120 for the sweep.
RAMP_DELAY = 5e-9
OFFSET_SPAN = 0.30
OFFSET_RATE = 10e6
STOP_AFTER_RAMP = 1e-9


def pins():
    return ["SE", "WE", "BIAS_EN"] + [f"KEY{i}" for i in range(16)]


def idle_state():
    """.ic lines for the other bistable nodes: key flops and output latches."""
    lines = [flop_low(f"xsl{bit}.xkey") for bit in range(16)]
    prefixes = [drawn("xreplica", "xsense")] + [f"xload{k}." for k in range(1, LOADS + 1)]
    lines += [latch_cleared(prefix) for prefix in prefixes]
    return lines


def load_cells():
    """.ic lines for the column-0 cell of each load line, storing BASE's bit 0."""
    x = BASE & 1
    level = lambda bit: IC_HIGH if bit else 0
    return [f".ic v(xcell{k}.x)={level(x)} v(xcell{k}.xb)={level(1 - x)} "
            f"v(xcell{k}.y)={level(1 - x)} v(xcell{k}.yb)={level(x)}" for k in range(1, LOADS + 1)]


def initial_conditions():
    lines = ready_ic("xtiming") + idle_timing("xtiming") + idle_state()
    lines += word_ic("xword", BASE, 0xFFFF) + load_cells()

    # MATCH starts low, so the match search has to raise it and the miss
    # search has to drop it again.
    lines.append(latch_cleared(drawn("xword", "xsense")))
    return lines


def build():
    periods = [PERIOD] * (IDLE_CYCLES + len(KEYS))
    stim = Stimulus(pins(), clock_edges(periods), high=("BIAS_EN",))
    for number, key in enumerate(KEYS):
        edge = IDLE_CYCLES + number
        stim.set(edge - 1, "SE", 1)
        stim.set_bus(edge - 1, "KEY", 16, key)
    stim.set(IDLE_CYCLES + len(KEYS) - 1, "SE", 0)
    return stim


def times(stim):
    match_edge = stim.edge(IDLE_CYCLES)
    miss_edge = stim.edge(IDLE_CYCLES + 1)
    ramp_start = miss_edge + PERIOD / 2 + RAMP_DELAY
    ramp_turn = ramp_start + OFFSET_SPAN / OFFSET_RATE
    ramp_stop = ramp_turn + OFFSET_SPAN / OFFSET_RATE
    return {"match_edge": match_edge, "miss_edge": miss_edge, "ramp_start": ramp_start,
            "ramp_turn": ramp_turn, "ramp_stop": ramp_stop}


def probe_sources(marks):
    """Ramp around VREF and the enable of the probe device, both behind a source resistance."""
    low, high = -OFFSET_SPAN / 2, OFFSET_SPAN / 2
    start, turn, stop = (marks[name] * 1e9 for name in ("ramp_start", "ramp_turn", "ramp_stop"))
    enable = start - RAMP_DELAY / 2 * 1e9
    return [f"vprobe probe_src REF_COPY pwl(0 {low:.4f} {start:.4f}n {low:.4f} "
            f"{turn:.4f}n {high:.4f} {stop:.4f}n {low:.4f})",
            f"rprobe probe_src PROBE_NODE {SOURCE_OHMS}",
            f"vprobe_en probe_en_src 0 pwl(0 0 {enable:.4f}n 0 {enable + 0.05:.4f}n {{vdd}})",
            f"rprobe_en probe_en_src PROBE_EN {SOURCE_OHMS}"]


def main(out_dir):
    stim = build()
    marks = times(stim)
    write_include(out_dir, "margin", initial_conditions() + stim.lines() + probe_sources(marks)
                  + [f".csparam t_stop={marks['ramp_stop'] + STOP_AFTER_RAMP:.4e}"])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def need(value, what):
    if value is None:
        raise WaveformError(f"no {what}")
    return value


def search_figures(columns, edge, vdd, rising_output):
    """Levels at the sense instant of one search and its timing."""
    time = columns["time"]
    half = vdd / 2
    end = edge + PERIOD
    clk = need(crossing(time, column(columns, "v(clk)"), half, edge - 1e-9, end, True), f"CLK edge near {edge:.4e} s")
    evaluate = need(crossing(time, column(columns, "v(eval)"), half, clk, end, True), f"EVAL after {clk:.4e} s")
    sense = need(crossing(time, column(columns, "v(sense)"), half, evaluate, end, True), f"SENSE after {evaluate:.4e} s")
    closed = need(crossing(time, column(columns, "v(ole)"), half, sense, end, False), f"OLE closing after {sense:.4e} s")
    output = need(crossing(time, column(columns, "v(match)"), half, clk, end, rising_output),
                  f"MATCH {'rise' if rising_output else 'fall'} after {clk:.4e} s")
    ml, mlr = column(columns, "v(ml)"), column(columns, "v(mlr)")
    vref, vtrip = column(columns, "v(vref)"), column(columns, "v(vtrip)")
    floor = min(v - m for t, v, m in zip(time, vref, ml) if evaluate <= t <= closed)
    return {"ml": sample(time, ml, sense), "vref": sample(time, vref, sense), "vtrip": sample(time, vtrip, sense),
            "start": max(abs(sample(time, ml, evaluate)), abs(sample(time, mlr, evaluate))),
            "floor": floor, "out_ns": (output - clk) * 1e9}


def offset(columns, marks, vdd):
    """Input offset of the word's comparator: mean of the up and down sweep crossings."""
    time = columns["time"]
    cmp_, ml, vref = column(columns, "v(cmp)"), column(columns, "v(ml)"), column(columns, "v(vref)")
    up = need(crossing(time, cmp_, vdd / 2, marks["ramp_start"], marks["ramp_turn"], True), "comparator rise on the up sweep")
    down = need(crossing(time, cmp_, vdd / 2, marks["ramp_turn"], marks["ramp_stop"], False),
                "comparator fall on the down sweep")
    at_up = sample(time, ml, up) - sample(time, vref, up)
    at_down = sample(time, ml, down) - sample(time, vref, down)
    return 0.5 * (at_up + at_down), at_up - at_down


def replica_after_word(columns, edge, vdd):
    """Time from the word's comparator rising to the replica's TRIP rising in the match search."""
    time = columns["time"]
    half = vdd / 2
    end = edge + PERIOD
    clk = need(crossing(time, column(columns, "v(clk)"), half, edge - 1e-9, end, True), f"CLK edge near {edge:.4e} s")
    word = need(crossing(time, column(columns, "v(cmp)"), half, clk, end, True), f"CMP rise after {clk:.4e} s")
    replica = need(crossing(time, column(columns, "v(trip)"), half, clk, end, True), f"TRIP rise after {clk:.4e} s")
    return replica - word


def figures(columns, marks):
    vdd = max(column(columns, "v(vdd)"))
    match = search_figures(columns, marks["match_edge"], vdd, True)
    miss = search_figures(columns, marks["miss_edge"], vdd, False)
    offset_v, lag_v = offset(columns, marks, vdd)
    match_mv = (match["ml"] - match["vref"]) * 1e3
    miss_mv = (miss["vref"] - miss["ml"]) * 1e3
    return {
        "match_mv": match_mv,
        "miss_mv": miss_mv,
        "offset_mv": offset_v * 1e3,
        "sweep_lag_mv": lag_v * 1e3,
        "margin_mv": min(match_mv, miss_mv) - abs(offset_v) * 1e3,
        "vref_v": match["vref"],
        "vref_move_mv": abs(match["vref"] - miss["vref"]) * 1e3,
        "vtrip_move_mv": abs(match["vtrip"] - miss["vtrip"]) * 1e3,
        "miss_floor_mv": miss["floor"] * 1e3,
        "ml_start_mv": max(match["start"], miss["start"]) * 1e3,
        "match_out_ns": match["out_ns"],
        "miss_out_ns": miss["out_ns"],
        "replica_after_word_ps": replica_after_word(columns, marks["match_edge"], vdd) * 1e12,
    }


def measure(path):
    values = figures(read_table(path), times(build()))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench_script("margin.py", "margin.txt", main, measure)
