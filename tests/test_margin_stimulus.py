# ==============================================================================
# test_margin_stimulus.py   Stimulus and figures of the margin bench
# ==============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import margin
from stimulus import PERIOD, word_ic
from waveforms import WaveformError

VDD = 1.08


def rising_edges(stim):
    points = re.findall(r"(\S+)n \{(\d)\*vdd\}", stim.clock_pwl())
    return [float(time) * 1e-9 for (time, level), (_, after) in zip(points, points[1:])
            if level == "0" and after == "1"]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_searches_sit_on_clock_edges_after_idle_cycles():
    stim = margin.build()
    marks = margin.times(stim)
    edges = rising_edges(stim)
    assert abs(marks["match_edge"] - edges[2]) < 1e-12
    assert abs(marks["miss_edge"] - edges[3]) < 1e-12
    assert len(edges) == 4


def test_only_bit_zero_changes_for_the_miss():
    stim = margin.build()
    changed = [pin for pin, events in stim.events.items()
               if pin.startswith("KEY") and len(events) > 1 and events[-1][0] > stim.edge(2)]
    assert changed == ["KEY0"]


def test_load_cells_store_the_word_bit_zero():
    word = word_ic("xword", margin.BASE, 0xFFFF)[0].replace("xword.xbit0_", "xcell7.")
    assert margin.load_cells()[6] == word
    assert len(margin.load_cells()) == 15


def test_sweep_goes_up_and_back_down_after_the_miss_search():
    marks = margin.times(margin.build())
    assert marks["ramp_start"] > marks["miss_edge"] + PERIOD / 2
    up = margin.OFFSET_SPAN / (marks["ramp_turn"] - marks["ramp_start"])
    down = margin.OFFSET_SPAN / (marks["ramp_stop"] - marks["ramp_turn"])
    assert abs(up - 10e6) < 1e3 and abs(down - 10e6) < 1e3
    assert marks["ramp_stop"] - marks["ramp_start"] < 60.1e-9
    ramp = margin.probe_sources(marks)[0]
    levels = [float(v) for v in re.findall(r"n (-?[\d.]+)", ramp)]
    assert levels == [-0.15, 0.15, -0.15]


def test_probe_opens_only_after_the_searches():
    marks = margin.times(margin.build())
    enable = margin.probe_sources(marks)[2]
    opening = float(re.findall(r"(\S+)n 0 ", enable)[0]) * 1e-9
    assert marks["miss_edge"] + PERIOD / 2 < opening < marks["ramp_start"]


def test_written_times_cover_the_sweep(tmp_path):
    margin.main(tmp_path)
    text = (tmp_path / "margin.inc").read_text()
    end = float(re.search(r"\.csparam t_stop=(\S+)", text).group(1))
    marks = margin.times(margin.build())
    assert 0 < end - marks["ramp_stop"] <= 2e-9
    assert "vprobe probe_src REF_COPY" in text


# ------------------------------------------------------------------------------
# Figures, on a synthetic record with known answers
# ------------------------------------------------------------------------------

VREF = 0.240
MATCH_AT_SENSE = 0.400
MISS_AT_SENSE = 0.120
SENSE_DELAY = 1.8e-9
TRIP_DELAY = 1.45e-9


def ramp(t, t0, t1, v0, v1):
    if t <= t0:
        return v0
    if t >= t1:
        return v1
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def pulse(t, rise, fall, level=VDD):
    return level if rise <= t < fall else 0.0


def record(offset=0.010, miss_level=MISS_AT_SENSE, vref_miss=VREF, pull_down=0.0, lag=0.0, trip_delay=TRIP_DELAY):
    """One match and one miss search, then the sweep, with the comparator offset given.

    pull_down takes that share of the probed line's level off it, as the
    reset device does, and the comparator answers lag seconds late. The
    replica's TRIP rises trip_delay after CLK in both searches.
    """
    marks = margin.times(margin.build())
    edges = (marks["match_edge"], marks["miss_edge"])
    names = ["time", "v(vdd)", "v(clk)", "v(eval)", "v(sense)", "v(ole)", "v(match)", "v(cmp)", "v(trip)",
             "v(ml)", "v(mlr)", "v(vref)", "v(vtrip)"]
    columns = {name: [] for name in names}
    step = 10e-12
    t = 0.0
    while t <= marks["ramp_stop"] + 1e-9:
        clk = VDD if any(e <= t < e + PERIOD / 2 for e in edges) else 0.0
        ml = 0.0
        vref = VREF
        match = 0.0
        for number, e in enumerate(edges):
            sense = e + SENSE_DELAY
            if e + 0.4e-9 <= t < e + 3e-9:
                if number == 0:
                    ml = ramp(t, e + 0.4e-9, sense, 0.0, MATCH_AT_SENSE)
                else:
                    ml = ramp(t, e + 0.4e-9, sense, 0.0, miss_level)
                    vref = vref_miss
        if edges[0] + 2.0e-9 <= t < edges[1] + 2.0e-9:
            match = VDD
        threshold = VREF + offset
        if t >= marks["ramp_start"]:
            ml = probed(t, marks, pull_down)
        late = probed(t - lag, marks, pull_down) if t - lag >= marks["ramp_start"] else ml
        comparator = VDD if late > threshold else 0.0
        eval_ = max(pulse(t, e + 0.4e-9, e + 3e-9) for e in edges)
        sense_ = max(pulse(t, e + SENSE_DELAY, e + 4e-9) for e in edges)
        ole = max(pulse(t, e + SENSE_DELAY, e + 2.5e-9) for e in edges)
        trip = max(pulse(t, e + trip_delay, e + 3e-9) for e in edges)
        row = [t, VDD, clk, eval_, sense_, ole, match, comparator, trip, ml, 0.0, vref, vref + 0.02]
        for name, value in zip(names, row):
            columns[name].append(value)
        t += step
    return columns, marks


def probed(t, marks, pull_down):
    half = margin.OFFSET_SPAN / 2
    if t < marks["ramp_turn"]:
        sweep = ramp(t, marks["ramp_start"], marks["ramp_turn"], -half, half)
    else:
        sweep = ramp(t, marks["ramp_turn"], marks["ramp_stop"], half, -half)
    return (VREF + sweep) * (1 - pull_down)


def test_known_margin_and_levels():
    columns, marks = record()
    values = margin.figures(columns, marks)
    assert values["match_mv"] == pytest.approx(160, abs=2)
    assert values["miss_mv"] == pytest.approx(120, abs=1)
    assert values["offset_mv"] == pytest.approx(10, abs=1)
    assert values["margin_mv"] == pytest.approx(110, abs=1.5)
    assert values["vref_move_mv"] == pytest.approx(0, abs=0.1)
    assert values["match_out_ns"] == pytest.approx(2.0, abs=0.05)
    assert values["miss_out_ns"] == pytest.approx(2.0, abs=0.05)


def test_negative_offset_has_its_sign_and_costs_the_same():
    columns, marks = record(offset=-0.010)
    values = margin.figures(columns, marks)
    assert values["offset_mv"] == pytest.approx(-10, abs=1)
    assert values["margin_mv"] == pytest.approx(110, abs=1.5)


def test_large_offset_on_a_pulled_down_line_is_crossed_both_ways():
    columns, marks = record(offset=0.060, pull_down=1 / 6)
    assert margin.figures(columns, marks)["offset_mv"] == pytest.approx(60, abs=1)
    columns, marks = record(offset=-0.060, pull_down=1 / 6)
    assert margin.figures(columns, marks)["offset_mv"] == pytest.approx(-60, abs=1)


def test_comparator_lag_cancels_between_the_two_crossings():
    columns, marks = record(offset=0.020, lag=3e-9)
    values = margin.figures(columns, marks)
    assert values["offset_mv"] == pytest.approx(20, abs=1)
    assert values["sweep_lag_mv"] == pytest.approx(2 * 3e-9 * margin.OFFSET_RATE * 1e3, rel=0.1)


def test_worst_side_is_taken_in_both_orders():
    columns, marks = record(miss_level=0.240 - 0.200)
    values = margin.figures(columns, marks)
    assert values["margin_mv"] == pytest.approx(150, abs=1.5)
    columns, marks = record(miss_level=0.240 - 0.050)
    assert margin.figures(columns, marks)["margin_mv"] == pytest.approx(40, abs=1.5)


def test_reference_move_between_searches():
    columns, marks = record(vref_miss=VREF - 0.020)
    values = margin.figures(columns, marks)
    assert values["vref_move_mv"] == pytest.approx(20, abs=0.5)
    assert values["miss_mv"] == pytest.approx(100, abs=1)


# ------------------------------------------------------------------------------
# Replica after the word
# ------------------------------------------------------------------------------
# The record's match line ramps from 0 to MATCH_AT_SENSE between 0.4 ns after
# CLK and SENSE_DELAY, so the word's comparator rises where the line passes
# VREF plus the offset.

def word_rise(offset):
    return 0.4e-9 + (SENSE_DELAY - 0.4e-9) * (VREF + offset) / MATCH_AT_SENSE


def test_replica_after_word_known_answer():
    columns, marks = record()
    expected = (TRIP_DELAY - word_rise(0.010)) * 1e12
    assert expected == pytest.approx(175, abs=0.5)
    assert margin.figures(columns, marks)["replica_after_word_ps"] == pytest.approx(expected, abs=10)


def test_replica_before_word_is_negative():
    columns, marks = record(offset=0.040, trip_delay=1.2e-9)
    expected = (1.2e-9 - word_rise(0.040)) * 1e12
    assert expected == pytest.approx(-180, abs=0.5)
    assert margin.figures(columns, marks)["replica_after_word_ps"] == pytest.approx(expected, abs=10)


def test_replica_order_is_read_in_the_match_search():
    columns, marks = record()
    # a TRIP that never rises in the match search must not be taken from the miss search
    first_miss = marks["miss_edge"]
    columns["v(trip)"] = [v if t >= first_miss else 0.0 for t, v in zip(columns["time"], columns["v(trip)"])]
    with pytest.raises(WaveformError):
        margin.figures(columns, marks)


def test_missing_trip_column_fails():
    columns, marks = record()
    del columns["v(trip)"]
    with pytest.raises(WaveformError):
        margin.figures(columns, marks)


def test_missing_comparator_flip_fails():
    columns, marks = record()
    columns["v(cmp)"] = [0.0] * len(columns["v(cmp)"])
    with pytest.raises(WaveformError):
        margin.figures(columns, marks)


def test_missing_column_fails():
    columns, marks = record()
    del columns["v(sense)"]
    with pytest.raises(WaveformError):
        margin.figures(columns, marks)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        margin.measure(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vdd)\n0 1.08\n1e-12 nan\n2e-12 1.08\n")
    with pytest.raises(WaveformError):
        margin.measure(garbled)
