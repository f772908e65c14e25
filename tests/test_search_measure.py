# ==============================================================================
# test_search_measure.py   Known answers of search time and supply peak
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import search_measure as measure
from waveforms import WaveformError

VDD = 1.2
STEP = 10e-12


def grid(stop):
    return [k * STEP for k in range(int(round(stop / STEP)) + 1)]


def ramp(time, start, level_from, level_to, rise=100e-12):
    out = []
    for t in time:
        share = min(max((t - start) / rise, 0.0), 1.0)
        out.append(level_from + share * (level_to - level_from))
    return out


def table(delays, vector, stop=12e-9, edge=1e-9):
    """MATCH bits rise at edge + delay; CLK rises at edge."""
    time = grid(stop)
    columns = {"time": time, "v(clk)": ramp(time, edge - 25e-12, 0, VDD, 50e-12)}
    for bit in range(16):
        if (vector >> bit) & 1:
            columns[f"v(match{bit})"] = ramp(time, edge + delays.get(bit, 1e-9) - 50e-12, 0, VDD)
        else:
            columns[f"v(match{bit})"] = [0.0] * len(time)
    columns["i(vvddml)"] = [-600e-6] * len(time)
    return columns


def test_search_time_is_the_slowest_output():
    columns = table({3: 1.5e-9, 9: 2.5e-9}, 0xFFFF)
    delays = measure.search_times(columns, [(1e-9, 11e-9, 0xFFFF)], VDD)
    assert max(delays) == pytest.approx(2.5e-9, abs=5e-12)
    assert min(delays) == pytest.approx(1.0e-9, abs=5e-12)


def test_slowest_output_found_in_either_order():
    first = table({0: 2.2e-9, 15: 1.1e-9}, 0xFFFF)
    second = table({0: 1.1e-9, 15: 2.2e-9}, 0xFFFF)
    for columns in (first, second):
        assert max(measure.search_times(columns, [(1e-9, 11e-9, 0xFFFF)], VDD)) == pytest.approx(2.2e-9, abs=5e-12)


def test_wrong_final_value_fails():
    columns = table({}, 0x00FF)
    with pytest.raises(WaveformError, match="MATCH8 reads 0"):
        measure.search_times(columns, [(1e-9, 11e-9, 0x01FF)], VDD)


def test_missing_clock_edge_fails():
    columns = table({}, 0xFFFF)
    with pytest.raises(WaveformError, match="no CLK rise"):
        measure.search_times(columns, [(5e-9, 11e-9, 0xFFFF)], VDD)


def test_flat_current_has_no_peak():
    columns = table({}, 0xFFFF)
    assert measure.peak_over_mean(columns, [(1e-9, 11e-9, 0xFFFF)]) == pytest.approx(0.0, abs=1e-6)


def test_pulse_gives_known_peak():
    # 10 ns at 600 uA with one 200 ps pulse of +600 uA: the mean is 612 uA and
    # the largest 100 ps average is 1200 uA, so the peak is 96.1 % over the mean.
    columns = table({}, 0xFFFF)
    time = columns["time"]
    columns["i(vvddml)"] = [-(1200e-6 if 5e-9 <= t < 5.2e-9 - 1e-15 else 600e-6) for t in time]
    percent = measure.peak_over_mean(columns, [(1e-9, 11e-9, 0xFFFF)])
    assert percent == pytest.approx(96.1, abs=1.0)


def test_dip_is_no_peak():
    columns = table({}, 0xFFFF)
    time = columns["time"]
    columns["i(vvddml)"] = [-(0.0 if 5e-9 <= t < 5.1e-9 else 600e-6) for t in time]
    assert measure.peak_over_mean(columns, [(1e-9, 11e-9, 0xFFFF)]) < 1.5


def test_garbled_expected_file_fails(tmp_path):
    (tmp_path / "e.txt").write_text("1e-9 2e-9\n")
    with pytest.raises(WaveformError):
        measure.read_expected(tmp_path / "e.txt")


def test_missing_current_column_fails():
    columns = table({}, 0xFFFF)
    del columns["i(vvddml)"]
    with pytest.raises(WaveformError, match="no column"):
        measure.peak_over_mean(columns, [(1e-9, 11e-9, 0xFFFF)])


# ------------------------------------------------------------------------------
# Latch events and match-line move
# ------------------------------------------------------------------------------
TRIP_AT = 2.0e-9
DONE_AT = 2.5e-9
OLE_FALL_AT = 2.7e-9
MLRST_AT = 2.9e-9


def latch_table(lines, edge=1e-9, stop=12e-9):
    """Timing nets of one search at CLK edge, with match lines 0 and 15 given
    as functions of time after the edge."""
    columns = table({}, 0xFFFF, stop, edge)
    time = columns["time"]
    columns["v(xdut.trip)"] = ramp(time, edge + TRIP_AT, 0, VDD)
    columns["v(xdut.xtiming.sdn)"] = ramp(time, edge + DONE_AT, VDD, 0)
    columns["v(xdut.ole)"] = [high - low for high, low in zip(ramp(time, edge + 1.5e-9, 0, VDD),
                                                          ramp(time, edge + OLE_FALL_AT, 0, VDD))]
    columns["v(xdut.mlrst)"] = [high - low + rise for high, low, rise in
                                zip([VDD] * len(time), ramp(time, edge + 0.2e-9, 0, VDD),
                                    ramp(time, edge + MLRST_AT, 0, VDD))]
    for word, shape in lines.items():
        columns[f"v(xdut.xarray.ml{word})"] = [shape(t - edge) for t in time]
    return columns


def falling_before_close(drop):
    """A line at 0.8 V that falls by drop over the 100 ps before OLE crosses
    half VDD, 50 ps into its fall."""
    close = OLE_FALL_AT + 50e-12
    return lambda t: 0.8 - drop * min(max((t - (close - 100e-12)) / 100e-12, 0.0), 1.0)


def moves_of(lines, vector):
    """ml_moves of one search with the given lines and expected vector."""
    columns = latch_table(lines)
    searches = [(1e-9, 11e-9, vector)]
    return measure.ml_moves(columns, searches, measure.latch_events(columns, searches, VDD))


def test_event_order_known_answer():
    columns = latch_table({0: lambda t: 0.8, 15: lambda t: 0.8})
    event = measure.latch_events(columns, [(1e-9, 11e-9, 0xFFFF)], VDD)[0]
    assert event["trip"] - event["clk"] == pytest.approx(TRIP_AT + 50e-12, abs=5e-12)
    assert event["done"] - event["trip"] == pytest.approx(DONE_AT - TRIP_AT, abs=5e-12)
    assert event["ole"] - event["done"] == pytest.approx(OLE_FALL_AT - DONE_AT, abs=5e-12)
    assert event["mlrst"] - event["done"] == pytest.approx(MLRST_AT - DONE_AT, abs=5e-12)


def test_matching_line_falling_gives_its_drop():
    moves = moves_of({0: falling_before_close(0.030), 15: lambda t: 0.8}, 0xFFFF)
    assert moves[(1, 0)] == pytest.approx(0.030, abs=1e-3)
    assert moves[(1, 15)] == pytest.approx(0.0, abs=1e-9)


def test_worst_word_found_in_either_order():
    for big, small in ((0, 15), (15, 0)):
        moves = moves_of({big: falling_before_close(0.060), small: falling_before_close(0.020)}, 0xFFFF)
        assert max(moves.values()) == pytest.approx(0.060, abs=1e-3)
        assert moves[(1, big)] > moves[(1, small)]


def test_missing_line_rising_counts_and_falling_does_not():
    # word 0 misses and rises by 40 mV, word 15 misses and falls by 40 mV
    moves = moves_of({0: falling_before_close(-0.040), 15: falling_before_close(0.040)}, 0x0000)
    assert moves[(1, 0)] == pytest.approx(0.040, abs=1e-3)
    assert moves[(1, 15)] == pytest.approx(0.0, abs=1e-9)


def test_matching_line_rising_is_no_move():
    moves = moves_of({0: falling_before_close(-0.040), 15: lambda t: 0.8}, 0xFFFF)
    assert moves[(1, 0)] == pytest.approx(0.0, abs=1e-9)


def test_dip_that_recovers_still_counts():
    close = OLE_FALL_AT + 50e-12
    dip = lambda t: 0.8 - (0.025 if close - 60e-12 <= t <= close - 40e-12 else 0.0)
    assert moves_of({0: dip, 15: lambda t: 0.8}, 0xFFFF)[(1, 0)] == pytest.approx(0.025, abs=1e-3)


def test_ole_that_never_falls_fails():
    columns = latch_table({0: lambda t: 0.8, 15: lambda t: 0.8})
    columns["v(xdut.ole)"] = [VDD] * len(columns["time"])
    with pytest.raises(WaveformError, match="no OLE fall"):
        measure.latch_events(columns, [(1e-9, 11e-9, 0xFFFF)], VDD)


def test_missing_match_line_column_fails():
    columns = latch_table({0: lambda t: 0.8})
    searches = [(1e-9, 11e-9, 0xFFFF)]
    events = measure.latch_events(columns, searches, VDD)
    with pytest.raises(WaveformError, match="no column v\\(xdut.xarray.ml15\\)"):
        measure.ml_moves(columns, searches, events)


def test_garbled_table_fails_the_script(tmp_path):
    expected = tmp_path / "expect.txt"
    expected.write_text("1.0e-09 1.1e-08 ffff\n")
    with pytest.raises(WaveformError, match="not a number"):
        measure.main([str(ROOT / "tests" / "cases" / "search_garbled.txt"), str(expected), "1.2"])


# ------------------------------------------------------------------------------
# Search-time chain and line levels
# ------------------------------------------------------------------------------
# One full-match search at 1 ns and one all-miss search at 11 ns. Each digital
# net crosses half VDD 50 ps after its ramp starts.
CHAIN = {"eval": 0.40e-9, "mlrst": 0.30e-9, "cmp": 1.50e-9, "trip": 1.90e-9, "ole": 2.10e-9, "match": 2.30e-9}
VREF = 0.25
VTRIP = 0.35
SLOPE = 0.5e9


def chain_table(miss_peak=0.10, line_start=0.0):
    columns = {"time": grid(22e-9)}
    time = columns["time"]
    first, second = 1e-9, 11e-9
    clock = [a - b + c for a, b, c in zip(ramp(time, first - 25e-12, 0, VDD, 50e-12),
                                          ramp(time, first + 5e-9, 0, VDD, 50e-12),
                                          ramp(time, second - 25e-12, 0, VDD, 50e-12))]
    columns["v(clk)"] = clock

    def pulse(rise, fall):
        return [a - b for a, b in zip(ramp(time, rise - 50e-12, 0, VDD), ramp(time, fall - 50e-12, 0, VDD))]

    def both(offset, width):
        return [a + b for a, b in zip(pulse(first + offset, first + offset + width),
                                      pulse(second + offset, second + offset + width))]

    columns["v(xdut.eval)"] = both(CHAIN["eval"], 2.5e-9)
    columns["v(xdut.mlrst)"] = [VDD - v for v in both(CHAIN["mlrst"], 2.8e-9)]
    columns["v(xdut.trip)"] = both(CHAIN["trip"], 1.0e-9)
    columns["v(xdut.ole)"] = both(CHAIN["ole"], 0.6e-9)
    columns["v(xdut.xarray.cmp0)"] = pulse(first + CHAIN["cmp"], first + 4e-9)
    for bit in range(16):
        columns[f"v(match{bit})"] = pulse(first + CHAIN["match"], second + CHAIN["ole"] + 0.25e-9)
    columns["v(xdut.vref)"] = [VREF] * len(time)
    columns["v(xdut.vtrip)"] = [VTRIP] * len(time)

    def matching(t):
        if first < t < first + 4e-9:
            return line_start + max(t - first - CHAIN["eval"], 0.0) * SLOPE
        return line_start

    def missing(t):
        # matches in the first search, rises to miss_peak and settles in the second
        if second + CHAIN["eval"] < t < second + 4e-9:
            return miss_peak * min((t - second - CHAIN["eval"]) / 0.3e-9, 1.0)
        return matching(t)

    def replica(t):
        for edge in (first, second):
            if edge < t < edge + 4e-9:
                return line_start + max(t - edge - CHAIN["eval"], 0.0) * SLOPE * 0.5
        return line_start

    for word in range(16):
        columns[f"v(xdut.xarray.ml{word})"] = [missing(t) for t in time]
    columns["v(xdut.xarray.mlr)"] = [replica(t) for t in time]
    return columns, [(first, 9e-9, 0xFFFF), (second, 19e-9, 0x0000)]


def test_chain_known_answer():
    # the fall in the second search (OLE + 0.25 ns) is the slowest edge
    columns, searches = chain_table()
    edges, _ = measure.output_edges(columns, searches, VDD)
    steps = measure.chain(columns, searches, VDD, edges)
    assert steps["search"] == 2
    assert steps["clk_to_eval"] == pytest.approx(CHAIN["eval"], abs=5e-12)
    assert steps["mlrst_after_eval"] == pytest.approx(CHAIN["mlrst"] - CHAIN["eval"], abs=5e-12)
    assert steps["eval_to_vtrip"] == pytest.approx(VTRIP / (SLOPE * 0.5), abs=5e-12)
    assert steps["replica_comparator"] == pytest.approx(CHAIN["trip"] - CHAIN["eval"] - VTRIP / (SLOPE * 0.5),
                                                        abs=5e-12)
    assert steps["trip_to_ole"] == pytest.approx(CHAIN["ole"] - CHAIN["trip"], abs=5e-12)
    assert steps["ole_to_match"] == pytest.approx(0.25e-9, abs=5e-12)
    assert steps["eval_to_vref"] == pytest.approx(VREF / SLOPE, abs=5e-12)
    assert steps["comparator"] == pytest.approx(CHAIN["cmp"] - CHAIN["eval"] - VREF / SLOPE, abs=5e-12)


def test_chain_follows_the_slowest_search():
    # a rise at OLE + 0.5 ns in the first search makes it the slowest
    columns, searches = chain_table()
    time = columns["time"]
    slow = ramp(time, 1e-9 + CHAIN["ole"] + 0.5e-9 - 50e-12, 0, VDD)
    columns["v(match7)"] = [a - b for a, b in zip(slow, ramp(time, 11e-9 + CHAIN["ole"] + 0.2e-9 - 50e-12, 0, VDD))]
    edges, _ = measure.output_edges(columns, searches, VDD)
    steps = measure.chain(columns, searches, VDD, edges)
    assert steps["search"] == 1
    assert steps["ole_to_match"] == pytest.approx(0.5e-9, abs=5e-12)


def test_chain_needs_a_matching_search_of_its_word():
    columns, searches = chain_table()
    edges, _ = measure.output_edges(columns, searches, VDD)
    with pytest.raises(WaveformError, match="matches in no search"):
        measure.chain(columns, [searches[0][:2] + (0xFFFE,), searches[1]], VDD, edges)


def test_chain_without_trip_fails():
    columns, searches = chain_table()
    edges, _ = measure.output_edges(columns, searches, VDD)
    columns["v(xdut.trip)"] = [0.0] * len(columns["time"])
    with pytest.raises(WaveformError, match="no TRIP"):
        measure.chain(columns, searches, VDD, edges)


# ------------------------------------------------------------------------------
# Output edges both ways, holding outputs and the previous cycle
# ------------------------------------------------------------------------------

def test_ole_to_match_known_answer_both_ways():
    columns, searches = chain_table()
    edges, _ = measure.output_edges(columns, searches, VDD)
    rise, fall = measure.ole_to_match(columns, searches, edges, VDD)
    assert rise == pytest.approx(CHAIN["match"] - CHAIN["ole"], abs=5e-12)
    assert fall == pytest.approx(0.25e-9, abs=5e-12)


def test_slowest_fall_found_in_either_order():
    for slow, quick in ((2, 13), (13, 2)):
        columns, searches = chain_table()
        time = columns["time"]
        rise = ramp(time, 1e-9 + CHAIN["match"] - 50e-12, 0, VDD)
        for bit, late in ((slow, 0.45e-9), (quick, 0.30e-9)):
            fall = ramp(time, 11e-9 + CHAIN["ole"] + late - 50e-12, 0, VDD)
            columns[f"v(match{bit})"] = [a - b for a, b in zip(rise, fall)]
        edges, _ = measure.output_edges(columns, searches, VDD)
        assert measure.ole_to_match(columns, searches, edges, VDD)[1] == pytest.approx(0.45e-9, abs=5e-12)


def test_holding_output_that_crosses_counts():
    # MATCH5 stays high through the second search but dips to 0.2 V for 300 ps
    columns, searches = chain_table()
    time = columns["time"]
    columns["v(match5)"] = [VDD if not 13e-9 <= t <= 13.3e-9 else 0.2 for t in time]
    searches = [searches[0], searches[1][:2] + (0x0020,)]
    columns["v(match5)"] = [0.0 if t < 2.3e-9 else v for t, v in zip(time, columns["v(match5)"])]
    _, crossings = measure.output_edges(columns, searches, VDD)
    assert crossings == 1


def test_holding_output_that_stays_does_not_count():
    columns, searches = chain_table()
    time = columns["time"]
    columns["v(match5)"] = [0.0 if t < 2.3e-9 else (VDD if not 13e-9 <= t <= 13.3e-9 else 0.7) for t in time]
    searches = [searches[0], searches[1][:2] + (0x0020,)]
    _, crossings = measure.output_edges(columns, searches, VDD)
    assert crossings == 0


def previous_edges(idle, busy):
    """Rising edges: one after an idle cycle with delay idle, one back to back with delay busy."""
    return [measure.Edge(0, 0, 1e-9, 1e-9 + idle, True), measure.Edge(1, 0, 11e-9, 11e-9 + busy, True)]


def test_previous_cycle_known_answer_in_either_order():
    assert measure.previous_cycle(previous_edges(2.3e-9, 2.2e-9), ["idle", "busy"]) == pytest.approx(0.1e-9)
    assert measure.previous_cycle(previous_edges(2.2e-9, 2.3e-9), ["idle", "busy"]) == pytest.approx(0.1e-9)


def test_previous_cycle_keeps_directions_apart():
    # a fall after an idle cycle is not compared with a rise back to back
    edges = [measure.Edge(0, 0, 1e-9, 3.0e-9, False), measure.Edge(1, 0, 11e-9, 13.2e-9, True),
             measure.Edge(2, 0, 21e-9, 23.1e-9, False)]
    assert measure.previous_cycle(edges, ["idle", "busy", "busy"]) == pytest.approx(0.1e-9)


def test_previous_cycle_without_both_kinds_fails():
    with pytest.raises(WaveformError, match="both after an idle cycle and back to back"):
        measure.previous_cycle(previous_edges(2.3e-9, 2.2e-9), ["busy", "busy"])


def test_previous_cycle_labels_garbled_or_missing_fail(tmp_path):
    (tmp_path / "a.txt").write_text("1e-9 11e-9 ffff idle\n11e-9 21e-9 0000 later\n")
    with pytest.raises(WaveformError, match="expected"):
        measure.read_previous(tmp_path / "a.txt")
    (tmp_path / "b.txt").write_text("1e-9 11e-9 ffff idle\n11e-9 21e-9 0000\n")
    with pytest.raises(WaveformError, match="previous cycle"):
        measure.read_previous(tmp_path / "b.txt")
    assert measure.read_expected(tmp_path / "b.txt")[1] == (11e-9, 21e-9, 0)


def test_lines_at_eval_known_answer():
    columns, searches = chain_table(line_start=0.012)
    assert measure.lines_at_eval(columns, searches, VDD) == pytest.approx(0.012, abs=1e-4)


def test_highest_line_at_eval_found_in_either_order():
    for high, low in ((3, 12), (12, 3)):
        columns, searches = chain_table()
        time = columns["time"]
        columns[f"v(xdut.xarray.ml{high})"] = [v + 0.030 for v in columns[f"v(xdut.xarray.ml{high})"]]
        columns[f"v(xdut.xarray.ml{low})"] = [v + 0.010 for v in columns[f"v(xdut.xarray.ml{low})"]]
        assert measure.lines_at_eval(columns, searches, VDD) == pytest.approx(0.030, abs=1e-4)


def test_miss_over_reference_sign():
    # a miss that settles at 100 mV stays 150 mV below VREF; one at 300 mV
    # stands 50 mV above it
    for peak, answer in ((0.10, -0.15), (0.30, 0.05)):
        columns, searches = chain_table(miss_peak=peak)
        events = [{"clk": edge, "ole": edge + CHAIN["ole"] + 0.6e-9} for edge, _, _ in searches]
        assert measure.miss_over_reference(columns, searches, events, VDD) == pytest.approx(answer, abs=1e-3)


def test_missing_replica_line_fails():
    columns, searches = chain_table()
    del columns["v(xdut.xarray.mlr)"]
    with pytest.raises(WaveformError, match="no column v\\(xdut.xarray.mlr\\)"):
        measure.lines_at_eval(columns, searches, VDD)


# ------------------------------------------------------------------------------
# crossing, shared by the search and margin measurements
# ------------------------------------------------------------------------------

from waveforms import crossing


def test_crossing_interpolates_and_keeps_the_direction():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    ramp = [0.0, 1.2, 1.2, 0.0]
    assert crossing(time, ramp, 0.3, 0.0, 3e-9, True) == pytest.approx(0.25e-9)
    assert crossing(time, ramp, 0.3, 0.0, 3e-9, False) == pytest.approx(2.75e-9)
    assert crossing(time, ramp, 0.9, 0.0, 3e-9, True) == pytest.approx(0.75e-9)


def test_crossing_outside_the_window_or_level_is_none():
    time = [0.0, 1e-9, 2e-9]
    ramp = [0.0, 1.2, 1.2]
    assert crossing(time, ramp, 0.6, 0.6e-9, 2e-9, True) is None
    assert crossing(time, ramp, 1.5, 0.0, 2e-9, True) is None
