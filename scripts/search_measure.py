# ==============================================================================
# search_measure.py  Search time and VDDML peak of a search run
# ==============================================================================
"""Prints search_ns, peak_over_mean_pct, ml_move_mv and the order of the
latch-closing events for a search run.

Usage: search_measure.py [TABLE EXPECTED VDD]; without arguments it reads
$SIGNOFF_DIR/search.txt, build/stim/search_expect.txt and $SIGNOFF_VDD.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveforms import WaveformError, column, read_rows, read_table, sample

WIDTH = 16
WINDOW = 100e-12
SETTLED_BEFORE_EDGE = 0.5e-9
PROBED_WORDS = (0, 15)


def crossing(time, values, level, start, stop, rising):
    """First crossing of level between start and stop, linearly interpolated."""
    for k in range(1, len(time)):
        if time[k] < start or time[k - 1] > stop:
            continue
        a, b = values[k - 1] - level, values[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            t = time[k - 1] + (time[k] - time[k - 1]) * a / (a - b)
            if start <= t <= stop:
                return t
    return None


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


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WaveformError as error:
        print(f"search_measure: {error}", file=sys.stderr)
        sys.exit(1)
