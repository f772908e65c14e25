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
    held, sources = {}, {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("r"):
            pin, other = (fields[2], fields[1]) if fields[1].endswith("_src") else (fields[1], fields[2])
            held[pin] = (other, float(fields[3]))
        elif fields and fields[0][0] in "vViI":
            sources[fields[0]] = line
    assert held.pop("CLK") == ("VSS", CLOCK_OHMS)
    assert held.pop("BIAS_EN") == ("bias_en_src", SOURCE_OHMS)
    assert held == {pin: ("VSS", SOURCE_OHMS) for pin in macro_pins() if pin != "BIAS_EN"}
    assert list(sources) == ["vbias_en"]


def test_bias_enable_falls_once_after_the_operating_point(lines):
    line = next(line for line in lines if line.startswith("vbias_en "))
    points = re.fullmatch(r"vbias_en bias_en_src 0 pwl\((.*)\)", line).group(1).split()
    times = [float(t.rstrip("n")) * (1e-9 if t.endswith("n") else 1) for t in points[0::2]]
    assert points[1::2] == ["{vdd}", "{vdd}", "0"]
    assert times == pytest.approx([0, leakage.STANDBY_AT, leakage.STANDBY_AT + 50e-12], abs=1e-15)
    assert leakage.STANDBY_AT < 1e-9


def test_latches_left_free_by_an_awake_operating_point_are_held(lines):
    held = {re.match(r"\.ic v\((\S+)\.m1\)=0 ", line).group(1) for line in lines if re.match(r"\.ic v\(\S+\.m1\)=0 ", line)}
    assert len([f for f in held if ".xsl" in f]) == 16
    assert len([f for f in held if ".xwr" in f]) == 32
    assert len([f for f in held if ".xdecoder." in f]) == 4
    # READY starts low, so MCLR holds every output latch
    assert {f"xdut.xtiming.{f}" for f in ("xfw", "xfs", "xc0", "xc1", "xc2", "xc3", "xcr")} <= held
    assert any(line.startswith(".ic v(xdut.xtiming.miss)=0 ") for line in lines)


def deck_checks():
    """Expected level (0 or 1) of each cell node that the deck reads back."""
    nodes = dict(re.findall(r"^meas tran (\w+)\s+find v\(xdut\.xarray\.(\S+)\)", DECK, re.M))
    checks = {}
    for name, sign in re.findall(r"\((\w+) (gt|lt) 0\.\d\*level\)", DECK):
        word, bit, node = re.fullmatch(r"xword(\d+)\.xbit(\d+)\.(\w+)", nodes[name]).groups()
        checks[name] = (int(word), int(bit), node, 1 if sign == "lt" else 0)
    return checks


def test_deck_reads_back_the_stored_levels():
    checks = deck_checks()
    assert len(checks) == 8
    for name, (word, bit, node, level) in checks.items():
        assert level == expected_level(word, bit, node), name
    assert len({key[:2] for key in checks.values()}) == 4


def test_deck_voids_a_run_that_lost_data():
    assert re.search(r"^if lost gt 0\n\s+echo \"Error: ", DECK, re.M)


def seconds(text):
    return float(text.rstrip("n")) * 1e-9


def test_windows_follow_the_reference_and_lie_inside_the_run():
    stop = seconds(re.search(r"^tran \S+ (\S+)$", DECK, re.M).group(1))
    on, off = [seconds(t) for t in re.findall(r"^stop when time = (\S+)$", DECK, re.M)]
    windows = {name: (seconds(a), seconds(b))
               for name, a, b in re.findall(r"^meas tran (\w+)\s+avg \S+\s+from=(\S+) to=(\S+)$", DECK, re.M)}
    assert len(windows) == 10
    assert leakage.STANDBY_AT < on < off < stop
    for name, (start, end) in windows.items():
        assert start < end <= stop, name
        if name.endswith("_on"):
            assert on < start and end <= off, name
        else:
            assert start > off, name
    # the reference is switched on at the first stop and off at the second
    switches = re.findall(r"^alter iref_in dc = (\S+)\nresume$", DECK, re.M)
    assert switches == ["10u", "0"]
    assert DECK.index("alterparam iref_on=0") < DECK.index("tran ")


def test_figures_sum_the_three_supply_pins():
    assert "let standby   = vdd_ua + vddml_ua + vdddrv_ua" in DECK
    assert "let standby_on   = vdd_on_ua + vddml_on_ua + vdddrv_on_ua" in DECK
    for name in ("standby", "vdd", "vddml", "vdddrv", "iref_pin"):
        assert f'echo "{name}_ua = ' in DECK
        assert f'echo "{name}_iref_on_ua = ' in DECK
