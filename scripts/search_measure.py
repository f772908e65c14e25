# ==============================================================================
# search_measure.py  Search time and VDDML peak of a search run
# ==============================================================================
"""Prints search_ns, peak_over_mean_pct, hold_crossings, the OLE-to-MATCH
delays both ways, the dependence on the previous cycle, ml_move_mv, the
order of the latch-closing events, the search-time chain of the slowest
search and the match-line levels of a search run.

Usage: search_measure.py [TABLE EXPECTED VDD]; without arguments it reads
$SIGNOFF_DIR/search.txt, build/stim/search_expect.txt and $SIGNOFF_VDD.
"""
import os
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveforms import WaveformError, column, crossing, read_rows, read_table, sample

WIDTH = 16
WINDOW = 100e-12
SETTLED_BEFORE_EDGE = 0.5e-9
PROBED_WORDS = (0, 15)
LINES = [f"v(xdut.xarray.ml{word})" for word in range(WIDTH)] + ["v(xdut.xarray.mlr)"]
CHAIN_WORD = 0
PREVIOUS = ("idle", "busy")

Edge = namedtuple("Edge", "search bit clk valid rising")


def search_row(fields):
    """CLK edge, next edge, expected MATCH[15:0] and, in the search bench, the
    kind of the cycle before (idle or busy)."""
    if len(fields) == 4 and fields[3] not in PREVIOUS:
        raise ValueError
    if len(fields) not in (3, 4):
        raise ValueError
    return float(fields[0]), float(fields[1]), int(fields[2], 16), (fields[3] if len(fields) == 4 else None)


def read_expected(path):
    """Searches as (CLK edge, next edge, expected MATCH[15:0])."""
    return [row[:3] for row in read_rows(path, search_row, "edge end hex [idle|busy]", "searches")]


def read_previous(path):
    """Kind of the cycle before each search, idle or busy; every row must give it."""
    rows = read_rows(path, search_row, "edge end hex idle|busy", "searches")
    if any(row[3] is None for row in rows):
        raise WaveformError(f"{path}: a search without its previous cycle (idle or busy)")
    return [row[3] for row in rows]


def output_edges(columns, searches, vdd, strict=True, settled_before=SETTLED_BEFORE_EDGE):
    """Every MATCH output that changes in a search, as Edge records, and the
    count of outputs that must hold but cross half VDD during the search.

    Each output is read settled_before the next edge. With strict, an output
    that ends the search at the wrong value fails; otherwise it is left out
    here (the pattern counts it as a wrong bit).
    """
    time = next(iter(columns.values()))
    edges = []
    crossings = 0
    for number, (edge, end, vector) in enumerate(searches):
        clk_rise = clock_rise(columns, edge, vdd)
        for bit in range(WIDTH):
            match = column(columns, f"v(match{bit})")
            before = sample(time, match, clk_rise) > vdd / 2
            after = sample(time, match, end - settled_before) > vdd / 2
            want = bool((vector >> bit) & 1)
            if after != want:
                if strict:
                    raise WaveformError(f"MATCH{bit} reads {int(after)} after the search at {edge:.4e} s, "
                                        f"expected {int(want)}")
                continue
            if before == after:
                if crossing(time, match, vdd / 2, clk_rise, end, not before) is not None:
                    crossings += 1
                continue
            valid = crossing(time, match, vdd / 2, clk_rise, end, after)
            if valid is None:
                raise WaveformError(f"MATCH{bit} changes without a crossing after {edge:.4e} s")
            edges.append(Edge(number, bit, clk_rise, valid, after))
    if not edges:
        raise WaveformError("no MATCH output changed in any search")
    return edges, crossings


def search_times(columns, searches, vdd, strict=True, settled_before=SETTLED_BEFORE_EDGE):
    """Delay from each CLK rise to every MATCH output that changes in that search."""
    edges, _ = output_edges(columns, searches, vdd, strict, settled_before)
    return [edge.valid - edge.clk for edge in edges]


def ole_to_match(columns, searches, edges, vdd):
    """Slowest delay (s) from OLE rising to a MATCH output rising and to one
    falling, over every search; None for a direction with no edge."""
    time = next(iter(columns.values()))
    worst = {True: None, False: None}
    for edge in edges:
        _, end, _ = searches[edge.search]
        ole = first_crossing(columns, "v(xdut.ole)", vdd / 2, edge.clk, end, True, "OLE")
        if edge.valid < ole:
            raise WaveformError(f"MATCH{edge.bit} changes before OLE opens after {edge.clk:.4e} s")
        delay = edge.valid - ole
        if worst[edge.rising] is None or delay > worst[edge.rising]:
            worst[edge.rising] = delay
    return worst[True], worst[False]


def previous_cycle(edges, previous):
    """Largest difference (s) between the slowest edge of one direction after
    an idle cycle and the slowest of that direction back to back."""
    slowest = {}
    for edge in edges:
        key = (edge.rising, previous[edge.search])
        slowest[key] = max(slowest.get(key, 0.0), edge.valid - edge.clk)
    differences = [abs(slowest[(rising, "idle")] - slowest[(rising, "busy")])
                   for rising in (True, False) if (rising, "idle") in slowest and (rising, "busy") in slowest]
    if not differences:
        raise WaveformError("no direction has edges both after an idle cycle and back to back")
    return max(differences)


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


def chain(columns, searches, vdd, edges, word=CHAIN_WORD):
    """Steps of the search-time chain (s) of the slowest search, ending at
    its slowest MATCH edge, with the word comparator of word in the slowest
    search where that word matches."""
    half = vdd / 2
    slowest = max(edges, key=lambda edge: edge.valid - edge.clk)
    edge, end, _ = searches[slowest.search]
    clk = slowest.clk
    evaluate = first_crossing(columns, "v(xdut.eval)", half, clk, end, True, "EVAL")
    reset_off = first_crossing(columns, "v(xdut.mlrst)", half, clk - 1e-9, end, False, "MLRST")
    above_trip = crossing_of(columns, difference(columns, "v(xdut.xarray.mlr)", "v(xdut.vtrip)"), evaluate, end,
                             "replica line crossing VTRIP")
    trip = first_crossing(columns, "v(xdut.trip)", half, above_trip, end, True, "TRIP")
    ole = first_crossing(columns, "v(xdut.ole)", half, trip, end, True, "OLE")
    steps = {"search": slowest.search + 1,
             "clk_to_eval": evaluate - clk,
             "mlrst_after_eval": reset_off - evaluate,
             "eval_to_vtrip": above_trip - evaluate,
             "replica_comparator": trip - above_trip,
             "trip_to_ole": ole - trip,
             "ole_to_match": slowest.valid - ole}

    line = f"v(xdut.xarray.ml{word})"
    compared = None
    for edge, end, vector in searches:
        if not (vector >> word) & 1:
            continue
        evaluate = first_crossing(columns, "v(xdut.eval)", half, clock_rise(columns, edge, vdd), end, True, "EVAL")
        above_ref = crossing_of(columns, difference(columns, line, "v(xdut.vref)"), evaluate, end,
                                f"ML{word} crossing VREF")
        output = first_crossing(columns, f"v(xdut.xarray.cmp{word})", half, above_ref, end, True, f"CMP{word}")
        if compared is None or output - above_ref > compared[1]:
            compared = (above_ref - evaluate, output - above_ref)
    if compared is None:
        raise WaveformError(f"word {word} matches in no search")
    steps["eval_to_vref"], steps["comparator"] = compared
    return steps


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
    previous = read_previous(expected_path)
    edges, crossings = output_edges(columns, searches, vdd)
    print(f"search_ns = {max(edge.valid - edge.clk for edge in edges) * 1e9:.4f}")
    for number in range(len(searches)):
        delays = [edge.valid - edge.clk for edge in edges if edge.search == number]
        if delays:
            print(f"search_ns_{number + 1} = {max(delays) * 1e9:.4f}")
    print(f"hold_crossings = {crossings}")
    rise, fall = ole_to_match(columns, searches, edges, vdd)
    if rise is None or fall is None:
        raise WaveformError("the searches need MATCH edges of both directions")
    print(f"ole_to_match_rise_ns = {rise * 1e9:.4f}")
    print(f"ole_to_match_fall_ns = {fall * 1e9:.4f}")
    print(f"ole_to_match_skew_ps = {abs(fall - rise) * 1e12:.1f}")
    print(f"previous_cycle_ps = {previous_cycle(edges, previous) * 1e12:.1f}")
    print(f"peak_over_mean_pct = {peak_over_mean(columns, searches):.3f}")

    events = latch_events(columns, searches, vdd)
    moves = ml_moves(columns, searches, events)
    print(f"ml_move_mv = {max(moves.values()) * 1e3:.2f}")
    for number, event in enumerate(events, start=1):
        print(f"trip_to_done_ns_{number} = {(event['done'] - event['trip']) * 1e9:.4f}")
        print(f"done_to_ole_ns_{number} = {(event['ole'] - event['done']) * 1e9:.4f}")
        print(f"done_to_mlrst_ns_{number} = {(event['mlrst'] - event['done']) * 1e9:.4f}")

    steps = chain(columns, searches, vdd, edges)
    print(f"chain_search = {steps.pop('search')}")
    for step, seconds in steps.items():
        print(f"chain_{step}_ns = {seconds * 1e9:.4f}")
    print(f"lines_at_eval_mv = {lines_at_eval(columns, searches, vdd) * 1e3:.2f}")
    print(f"miss_over_vref_mv = {miss_over_reference(columns, searches, events, vdd) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WaveformError as error:
        print(f"search_measure: {error}", file=sys.stderr)
        sys.exit(1)
