# ==============================================================================
# test_trim.py      Stimulus and figures of the trim screen bench
# ==============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import trim
from stimulus import LAUNCH, PERIOD
from waveforms import WaveformError

VDD = 1.2
SENSE_DELAY = 1.5e-9


def rising_edges(stim):
    points = re.findall(r"(\S+)n \{(\d)\*vdd\}", stim.clock_pwl())
    return [float(time) * 1e-9 for (time, level), (_, after) in zip(points, points[1:])
            if level == "0" and after == "1"]


def level_at(stim, pin, t):
    value = 0
    for time, level in stim.events[pin]:
        if time <= t:
            value = level
    return value


def key_at(stim, t):
    return sum(level_at(stim, f"KEY{bit}", t) << bit for bit in range(16))


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_searches_sit_on_clock_edges_with_their_key_and_trim():
    stim = trim.build()
    marks = trim.times(stim)
    edges = rising_edges(stim)
    expected = {"A": (trim.MISS, 0), "B": (trim.MISS, 1), "C": (trim.BASE, 1)}
    for label, (key, level) in expected.items():
        edge = marks[label][0]
        assert any(abs(edge - e) < 1e-12 for e in edges)
        assert level_at(stim, "SE", edge) == 1
        assert key_at(stim, edge) == key
        assert level_at(stim, "TRIM", edge) == level
    assert trim.MISS ^ trim.BASE == 0x0001


def test_trim_rises_after_search_a_and_settles_before_search_b():
    stim = trim.build()
    marks = trim.times(stim)
    rise = stim.events["TRIM"][1][0]
    assert marks["A"][1] < rise
    assert marks["B"][0] - rise >= trim.SETTLE_CYCLES * PERIOD - LAUNCH - 1e-12
    assert len(stim.events["TRIM"]) == 2


def test_no_search_while_trim_settles():
    stim = trim.build()
    marks = trim.times(stim)
    for edge in rising_edges(stim):
        if marks["A"][0] + 1e-12 < edge < marks["B"][0] - 1e-12:
            assert level_at(stim, "SE", edge) == 0


def test_written_stimulus_names_the_weak_resistance_and_ends_after_the_last_sample(tmp_path):
    trim.main(tmp_path)
    text = (tmp_path / "trim.inc").read_text()
    assert re.search(r"^\.param weak_ohms=9500$", text, re.M)
    end = float(re.search(r"\.csparam t_stop=(\S+)", text).group(1))
    assert 0 < end - trim.times(trim.build())["C"][1] <= 1e-9
    assert "vtrim trim_src 0 pwl(" in text


# ------------------------------------------------------------------------------
# Figures, on a synthetic record with known answers
# ------------------------------------------------------------------------------

VREF = 0.200
STEP = 0.055
WEAK = 0.170
NOMINAL = 0.080


def record(reads=None, weak=WEAK, step=STEP):
    """Three searches; reads maps (search, output) to the value the record holds."""
    marks = trim.times(trim.build())
    reads = reads or {}
    outputs = {}
    for label, _, _, _, expected in trim.schedule():
        for output, value in expected.items():
            outputs[(label, output)] = reads.get((label, output), value)
    names = ["time", "v(vdd)", "v(clk)", "v(sense)", "v(trim)", "v(vref)", "v(match)", "v(match_load1)",
             "v(match_load2)", "v(ml)", "v(ml_load1)", "v(ml_load2)"]
    columns = {name: [] for name in names}
    t, step_t = 0.0, 20e-12
    trim_rise = marks["A"][1] + 1e-9
    while t <= marks["C"][1] + 0.5e-9:
        vref = VREF - (step if t >= trim_rise else 0.0)
        clk = sense = 0.0
        levels = {"ml": 0.0, "ml_load1": 0.0, "ml_load2": 0.0}
        out = {"match": 0.0, "match_load1": 0.0, "match_load2": 0.0}
        for label, (edge, _) in marks.items():
            if edge <= t < edge + PERIOD / 2:
                clk = VDD
            if edge + SENSE_DELAY <= t < edge + 4e-9:
                sense = VDD
            if edge <= t < edge + PERIOD:
                full = 0.5 if label == "C" else None
                levels = {"ml": full or NOMINAL, "ml_load1": full or weak, "ml_load2": full or NOMINAL}
            if edge + 2e-9 <= t < edge + PERIOD + 2e-9:
                out = {name: VDD * outputs[(label, name)] for name in out}
        row = [t, VDD, clk, sense, VDD if t >= trim_rise else 0.0, vref, out["match"], out["match_load1"],
               out["match_load2"], levels["ml"], levels["ml_load1"], levels["ml_load2"]]
        for name, value in zip(names, row):
            columns[name].append(value)
        t += step_t
    return columns, marks


def test_right_reads_and_known_levels():
    wrong, values = trim.figures(*record())
    assert wrong == []
    assert values["wrong_reads"] == 0
    known = {"trim_step_mv": 55, "weak_below_vref_mv": 30, "weak_above_trimmed_mv": 25,
             "nominal_below_trimmed_mv": 65, "weak_rise_mv": 90}
    for name, answer in known.items():
        assert values[name] == pytest.approx(answer, abs=0.1), name


def test_weak_line_missing_under_trim_is_a_wrong_read():
    wrong, values = trim.figures(*record({("B", "match_load1"): 0}))
    assert values["wrong_reads"] == 1
    assert wrong == ["search B: weak line read 0, expected 1"]


def test_nominal_line_matching_under_trim_is_a_wrong_read():
    wrong, values = trim.figures(*record({("B", "match_load2"): 1}))
    assert wrong == ["search B: nominal line read 1, expected 0"]


def test_weak_line_matching_at_default_trim_is_a_wrong_read():
    wrong, values = trim.figures(*record({("A", "match_load1"): 1, ("C", "match"): 0}))
    assert values["wrong_reads"] == 2
    assert "search A: weak line read 1, expected 0" in wrong
    assert "search C: word read 0, expected 1" in wrong


def test_levels_have_their_signs_in_both_orders():
    values = trim.figures(*record(weak=0.230))[1]
    assert values["weak_below_vref_mv"] == pytest.approx(-30, abs=0.1)
    assert values["weak_above_trimmed_mv"] == pytest.approx(85, abs=0.1)
    values = trim.figures(*record(weak=0.100, step=0.110))[1]
    assert values["trim_step_mv"] == pytest.approx(110, abs=0.1)
    assert values["weak_above_trimmed_mv"] == pytest.approx(10, abs=0.1)


def no_sense(columns):
    columns["v(sense)"] = [0.0] * len(columns["time"])


def no_weak_output(columns):
    del columns["v(match_load1)"]


def no_reference(columns):
    del columns["v(vref)"]


@pytest.mark.parametrize("fault", [no_sense, no_weak_output, no_reference])
def test_record_without_a_needed_trace_fails(fault):
    columns, marks = record()
    fault(columns)
    with pytest.raises(WaveformError):
        trim.figures(columns, marks)


@pytest.mark.parametrize("text", [None, "time v(vdd)\n0 1.2\n1e-9 abc\n", "time v(vdd)\n0 1.2\n"])
def test_missing_garbled_or_short_table_fails(tmp_path, text):
    path = tmp_path / "trim.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WaveformError):
        trim.measure(path)
