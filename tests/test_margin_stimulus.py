# ==============================================================================
# test_margin_stimulus.py   Search edges, loads and ramp of the margin bench
# ==============================================================================
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import margin
from stimulus import PERIOD, word_ic


def rising_edges(stim):
    points = re.findall(r"(\S+)n \{(\d)\*vdd\}", stim.clock_pwl())
    return [float(time) * 1e-9 for (time, level), (_, after) in zip(points, points[1:])
            if level == "0" and after == "1"]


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
    word = word_ic("xword", margin.BASE, 0xFFFF)[0].replace("xword.xbit0", "xcell7")
    assert margin.load_cells()[6] == word
    assert len(margin.load_cells()) == 15


def test_ramp_crosses_vref_slowly_after_the_miss_search():
    marks = margin.times(margin.build())
    assert marks["ramp_start"] > marks["miss_edge"] + PERIOD / 2
    rate = margin.OFFSET_SPAN / (marks["ramp_stop"] - marks["ramp_start"])
    assert abs(rate - 0.4e6) < 1e3
    source = margin.offset_source(marks["ramp_start"], marks["ramp_stop"])[0]
    levels = [float(v) for v in re.findall(r"n (-?[\d.]+)", source)]
    assert levels == [-0.04, 0.04]


def test_written_times_cover_the_ramp(tmp_path):
    margin.main(tmp_path)
    text = (tmp_path / "margin.inc").read_text()
    stop = float(re.search(r"vt_ramp_stop ramp_stop 0 (\S+)", text).group(1))
    end = float(re.search(r"\.csparam t_stop=(\S+)", text).group(1))
    assert 0 < end - stop <= 2e-9
    assert "vt_match_edge match_edge 0 2.2000e-08" in text
