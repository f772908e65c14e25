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
