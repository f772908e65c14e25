# ==============================================================================
# test_leakage.py    Standby stimulus and deck of the leakage bench
# ==============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import leakage
from search import BASE, stored
from stimulus import CLOCK_OHMS, IC_HIGH, SOURCE_OHMS, macro_pins

DECK = (ROOT / "bench" / "leakage.sp").read_text()
CELL = re.compile(r"v\(xdut\.xarray\.xword(\d+)\.xbit(\d+)\.(xb|x|yb|y)\)=([\d.]+)")


@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    out = tmp_path_factory.mktemp("stim")
    leakage.main(out)
    return (out / "leakage.inc").read_text().splitlines()


def preloaded(lines):
    table = {}
    for line in lines:
        if line.startswith(".ic"):
            for word, bit, node, level in CELL.findall(line):
                assert float(level) in (0, IC_HIGH), line
                table[(int(word), int(bit), node)] = int(float(level) == IC_HIGH)
    return table


def expected_level(word, bit, node):
    din, care = stored(word)
    x = (din >> bit) & (care >> bit) & 1
    y = (~din >> bit) & (care >> bit) & 1
    return {"x": x, "xb": 1 - x, "y": y, "yb": 1 - y}[node]


def test_every_cell_is_preloaded_with_the_search_table(lines):
    table = preloaded(lines)
    assert len(table) == 16 * 16 * 4
    for (word, bit, node), level in table.items():
        assert level == expected_level(word, bit, node), (word, bit, node)


def test_known_cells():
    # BASE bit 0 is 0, bit 8 is 1, bit 15 is 0 and a care bit in odd words only
    assert BASE & 1 == 0 and (BASE >> 8) & 1 == 1 and (BASE >> 15) & 1 == 0
    assert [expected_level(0, 0, n) for n in ("x", "y")] == [0, 1]
    assert [expected_level(7, 8, n) for n in ("x", "y")] == [1, 0]
    assert [expected_level(0, 15, n) for n in ("x", "y")] == [0, 0]
    assert [expected_level(15, 15, n) for n in ("x", "y")] == [0, 1]


def test_inputs_are_held_low_without_a_clock(lines):
    held = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("r"):
            assert fields[2] == "VSS", line
            held[fields[1]] = float(fields[3])
    assert held.pop("CLK") == CLOCK_OHMS
    assert held == {pin: SOURCE_OHMS for pin in macro_pins()}
    assert "BIAS_EN" in held
    assert not [line for line in lines if re.match(r"^[vi]\w* ", line, re.I)]


def deck_checks():
    """Expected level (0 or 1) of each cell node that the deck reads back, per run."""
    nodes = dict(re.findall(r"^meas tran (\w+)\s+find v\(xdut\.xarray\.(\S+)\)", DECK, re.M))
    checks = {}
    for name, sign in re.findall(r"\((\w+) (gt|lt) 0\.\d\*level\)", DECK):
        word, bit, node = re.fullmatch(r"xword(\d+)\.xbit(\d+)\.(\w+)", nodes[name]).groups()
        checks[name] = (int(word), int(bit), node, 1 if sign == "lt" else 0)
    return checks


def test_deck_reads_back_the_stored_levels():
    checks = deck_checks()
    assert len(checks) == 16
    for name, (word, bit, node, level) in checks.items():
        assert level == expected_level(word, bit, node), name
    runs = [{key[:3] for name, key in checks.items() if name.endswith("_on") == on} for on in (False, True)]
    assert runs[0] == runs[1] and len(runs[0]) == 8


def test_deck_voids_a_run_that_lost_data():
    assert len(re.findall(r"^if lost(_on)? gt 0\n\s+echo \"Error: ", DECK, re.M)) == 2


def test_deck_windows_lie_inside_each_run():
    stops = [float(stop) for stop in re.findall(r"^tran \S+ ([\d.]+)n", DECK, re.M)]
    windows = re.findall(r"avg i\(vpin_\w+\)\s+from=([\d.]+)n to=([\d.]+)n", DECK)
    assert len(stops) == 2 and len(windows) == 8
    for start, end in windows:
        assert 0 < float(start) < float(end) <= min(stops)
    assert re.findall(r"alterparam iref_on=(\d)", DECK) == ["0", "1"]


def test_figures_sum_the_three_supply_pins():
    assert "let standby    = vdd_ua + vddml_ua + vdddrv_ua" in DECK
    assert "let standby_on    = vdd_on_ua + vddml_on_ua + vdddrv_on_ua" in DECK
    for name in ("standby", "vdd", "vddml", "vdddrv", "iref_pin"):
        assert f'echo "{name}_ua = ' in DECK
        assert f'echo "{name}_iref_on_ua = ' in DECK
