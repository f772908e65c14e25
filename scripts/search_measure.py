# ==============================================================================
# search_measure.py  Search time and VDDML peak of a search run
# ==============================================================================
"""Prints search_ns, peak_over_mean_pct, ml_move_mv, the order of the
latch-closing events, the search-time chain and the match-line levels of a
search run.

Usage: search_measure.py [TABLE EXPECTED VDD]; without arguments it reads
$SIGNOFF_DIR/search.txt, build/stim/search_expect.txt and $SIGNOFF_VDD.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveforms import WaveformError, column, crossing, read_rows, read_table, sample

WIDTH = 16
WINDOW = 100e-12
SETTLED_BEFORE_EDGE = 0.5e-9
PROBED_WORDS = (0, 15)
LINES = [f"v(xdut.xarray.ml{word})" for word in range(WIDTH)] + ["v(xdut.xarray.mlr)"]
CHAIN_WORD = 0


def search_row(fields):
    edge, end, vector = fields
    return float(edge), float(end), int(vector, 16)


def read_expected(path):
    """Searches as (CLK edge, next edge, expected MATCH[15:0])."""
    return read_rows(path, search_row, "edge end hex", "searches")


def search_times(columns, searches, vdd):
    """Delay from each CLK rise to every MATCH output that changes in that search."""
    time = next(iter(columns.values()))
    delays = []
    for edge, end, vector in searches:
        clk_rise = clock_rise(columns, edge, vdd)
        for bit in range(WIDTH):
            match = column(columns, f"v(match{bit})")
            before = sample(time, match, clk_rise) > vdd / 2
            after = sample(time, match, end - SETTLED_BEFORE_EDGE) > vdd / 2
            want = bool((vector >> bit) & 1)
            if after != want:
                raise WaveformError(f"MATCH{bit} reads {int(after)} after the search at {edge:.4e} s, expected {int(want)}")
            if before == after:
                continue
            valid = crossing(time, match, vdd / 2, clk_rise, end, after)
            if valid is None:
                raise WaveformError(f"MATCH{bit} changes without a crossing after {edge:.4e} s")
            delays.append(valid - clk_rise)
    if not delays:
        raise WaveformError("no MATCH output changed in any search")
    return delays


def window_average_peak(time, values, start, stop, window=WINDOW):
    """Mean over start..stop and the largest window-long average inside it."""
    if stop - start < window:
        raise WaveformError("span shorter than the averaging window")
    points = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(points) < 3:
        raise WaveformError("too few samples in the span")
    times = [p[0] for p in points]
    area = [0.0]
    for k in range(1, len(points)):
        area.append(area[-1] + 0.5 * (points[k][1] + points[k - 1][1]) * (times[k] - times[k - 1]))
    mean = area[-1] / (times[-1] - times[0])

    def integral(at):
        low = max(k for k in range(len(times)) if times[k] <= at)
        if low == len(times) - 1:
            return area[-1]
        share = (at - times[low]) / (times[low + 1] - times[low])
        value = points[low][1] + share * (points[low + 1][1] - points[low][1])
        return area[low] + 0.5 * (points[low][1] + value) * (at - times[low])

    peak = None
    for t in times:
        if t + window > times[-1]:
            break
        average = (integral(t + window) - integral(t)) / window
        peak = average if peak is None else max(peak, average)
    return mean, peak


def peak_over_mean(columns, searches):
    time = next(iter(columns.values()))
    current = [-value for value in column(columns, "i(vvddml)")]
    worst = None
    for edge, end, _ in searches:
        mean, peak = window_average_peak(time, current, edge, end)
        if mean <= 0:
            raise WaveformError(f"VDDML mean current {mean:.3e} A is not positive")
        percent = 100.0 * (peak - mean) / mean
        worst = percent if worst is None else max(worst, percent)
    return worst


def first_crossing(columns, name, level, start, stop, rising, label):
    time = next(iter(columns.values()))
    found = crossing(time, column(columns, name), level, start, stop, rising)
    if found is None:
        edge = "rise" if rising else "fall"
        raise WaveformError(f"no {label} {edge} between {start:.4e} and {stop:.4e} s")
    return found


def clock_rise(columns, edge, vdd):
    return first_crossing(columns, "v(clk)", vdd / 2, edge - 0.5e-9, edge + 0.5e-9, True, "CLK")


def latch_events(columns, searches, vdd):
    """Per search: CLK rise, TRIP rise, SENSE-done, OLE fall and MLRST rise (s).

    SENSE-done is the fall of SDN in the timing block, which ends OLE and
    clears the search flop that holds MLRST low.
    """
    events = []
    for edge, end, _ in searches:
        clk = clock_rise(columns, edge, vdd)
        trip = first_crossing(columns, "v(xdut.trip)", vdd / 2, clk, end, True, "TRIP")
        done = first_crossing(columns, "v(xdut.xtiming.sdn)", vdd / 2, trip, end, False, "SENSE-done")
        ole = first_crossing(columns, "v(xdut.ole)", vdd / 2, clk, end, False, "OLE")
        mlrst = first_crossing(columns, "v(xdut.mlrst)", vdd / 2, clk, end, True, "MLRST")
        events.append({"clk": clk, "trip": trip, "done": done, "ole": ole, "mlrst": mlrst})
    return events


def wrong_way_move(time, line, close, matching, window=WINDOW):
    """How far a match line moves toward the wrong side of its reference in
    the window before close: down for a matching line, up for a missing one."""
    start = close - window
    values = [sample(time, line, start), sample(time, line, close)]
    values += [v for t, v in zip(time, line) if start < t < close]
    if matching:
        return values[0] - min(values)
    return max(values) - values[0]


def ml_moves(columns, searches, events, words=PROBED_WORDS):
    """Wrong-way move (V) of each probed line before its latch closes, keyed
    by (search number from 1, word)."""
    time = next(iter(columns.values()))
    moves = {}
    for number, ((_, _, vector), event) in enumerate(zip(searches, events), start=1):
        for word in words:
            line = column(columns, f"v(xdut.xarray.ml{word})")
            matching = bool((vector >> word) & 1)
            moves[(number, word)] = wrong_way_move(time, line, event["ole"], matching)
    return moves


def difference(columns, name, reference):
    return [a - b for a, b in zip(column(columns, name), column(columns, reference))]


def crossing_of(columns, values, start, stop, label):
    """First upward zero crossing of a difference between start and stop."""
    time = next(iter(columns.values()))
    found = crossing(time, values, 0.0, start, stop, True)
    if found is None:
        raise WaveformError(f"no {label} between {start:.4e} and {stop:.4e} s")
    return found


def chain(columns, searches, vdd, word=CHAIN_WORD):
    """Steps of the search-time chain (s) for a full-match search followed by
    a search in which every word misses, taken on one word and the replica."""
    if len(searches) < 2:
        raise WaveformError("the chain needs a full-match search and a miss after it")
    (edge, end, vector), (miss_edge, miss_end, miss_vector) = searches[0], searches[1]
    if not (vector >> word) & 1 or (miss_vector >> word) & 1:
        raise WaveformError(f"word {word} must match in the first search and miss in the second")
    half = vdd / 2
    clk = clock_rise(columns, edge, vdd)
    evaluate = first_crossing(columns, "v(xdut.eval)", half, clk, end, True, "EVAL")
    reset_off = first_crossing(columns, "v(xdut.mlrst)", half, clk - 1e-9, end, False, "MLRST")
    line = f"v(xdut.xarray.ml{word})"
    above_ref = crossing_of(columns, difference(columns, line, "v(xdut.vref)"), evaluate, end,
                            f"ML{word} crossing VREF")
    compared = first_crossing(columns, f"v(xdut.xarray.cmp{word})", half, above_ref, end, True, f"CMP{word}")
    above_trip = crossing_of(columns, difference(columns, "v(xdut.xarray.mlr)", "v(xdut.vtrip)"), evaluate, end,
                             "replica line crossing VTRIP")
    trip = first_crossing(columns, "v(xdut.trip)", half, above_trip, end, True, "TRIP")
    ole = first_crossing(columns, "v(xdut.ole)", half, trip, end, True, "OLE")
    rise = first_crossing(columns, f"v(match{word})", half, ole, end, True, f"MATCH{word}")

    miss_clk = clock_rise(columns, miss_edge, vdd)
    miss_ole = first_crossing(columns, "v(xdut.ole)", half, miss_clk, miss_end, True, "OLE")
    fall = first_crossing(columns, f"v(match{word})", half, miss_ole, miss_end, False, f"MATCH{word}")
    return {"clk_to_eval": evaluate - clk,
            "mlrst_after_eval": reset_off - evaluate,
            "eval_to_vref": above_ref - evaluate,
            "comparator": compared - above_ref,
            "eval_to_vtrip": above_trip - evaluate,
            "replica_comparator": trip - above_trip,
            "trip_to_ole": ole - trip,
            "ole_to_match_rise": rise - ole,
            "ole_to_match_fall": fall - miss_ole}


def lines_at_eval(columns, searches, vdd):
    """Highest level (V) of any match line or the replica line at each EVAL rise."""
    time = next(iter(columns.values()))
    worst = None
    for edge, end, _ in searches:
        evaluate = first_crossing(columns, "v(xdut.eval)", vdd / 2, clock_rise(columns, edge, vdd), end, True, "EVAL")
        for name in LINES:
            level = abs(sample(time, column(columns, name), evaluate))
            worst = level if worst is None else max(worst, level)
    return worst


def miss_over_reference(columns, searches, events, vdd):
    """Highest excursion (V) of a missing line above VREF from EVAL to the
    closing of the output latch, over every search; negative while every
    missing line stays below VREF."""
    time = next(iter(columns.values()))
    reference = column(columns, "v(xdut.vref)")
    worst = None
    for (edge, end, vector), event in zip(searches, events):
        evaluate = first_crossing(columns, "v(xdut.eval)", vdd / 2, event["clk"], end, True, "EVAL")
        for word in range(WIDTH):
            if (vector >> word) & 1:
                continue
            line = column(columns, f"v(xdut.xarray.ml{word})")
            above = [sample(time, line, t) - sample(time, reference, t) for t in (evaluate, event["ole"])]
            above += [v - r for t, v, r in zip(time, line, reference) if evaluate < t < event["ole"]]
            worst = max(above) if worst is None else max(worst, max(above))
    if worst is None:
        raise WaveformError("no search has a missing word")
    return worst


def main(argv):
    if len(argv) == 3:
        table, expected_path, vdd = argv[0], argv[1], float(argv[2])
    else:
        run = os.environ.get("SIGNOFF_DIR")
        vdd = os.environ.get("SIGNOFF_VDD")
        if not run or not vdd:
            raise WaveformError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        table, expected_path, vdd = os.path.join(run, "search.txt"), "build/stim/search_expect.txt", float(vdd)
    columns = read_table(table)
    searches = read_expected(expected_path)
    print(f"search_ns = {max(search_times(columns, searches, vdd)) * 1e9:.4f}")
    print(f"peak_over_mean_pct = {peak_over_mean(columns, searches):.3f}")

    events = latch_events(columns, searches, vdd)
    moves = ml_moves(columns, searches, events)
    print(f"ml_move_mv = {max(moves.values()) * 1e3:.2f}")
    for number, event in enumerate(events, start=1):
        print(f"trip_to_done_ns_{number} = {(event['done'] - event['trip']) * 1e9:.4f}")
        print(f"done_to_ole_ns_{number} = {(event['ole'] - event['done']) * 1e9:.4f}")
        print(f"done_to_mlrst_ns_{number} = {(event['mlrst'] - event['done']) * 1e9:.4f}")

    for step, seconds in chain(columns, searches, vdd).items():
        print(f"chain_{step}_ns = {seconds * 1e9:.4f}")
    print(f"lines_at_eval_mv = {lines_at_eval(columns, searches, vdd) * 1e3:.2f}")
    print(f"miss_over_vref_mv = {miss_over_reference(columns, searches, events, vdd) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WaveformError as error:
        print(f"search_measure: {error}", file=sys.stderr)
        sys.exit(1)
