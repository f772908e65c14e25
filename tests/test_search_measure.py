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
