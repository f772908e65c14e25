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
CELL = re.compile(r"v\(xdut\.xarray\.xword(\d+)\.xbit(\d+)_(xb|x|yb|y)\)=([\d.]+|\{vdd\})")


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
                assert level in ("0", IC_HIGH), line
                table[(int(word), int(bit), node)] = int(level == IC_HIGH)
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
    held, sources = {}, []
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("r"):
            held[fields[1]] = (fields[2], float(fields[3]))
        elif fields and fields[0][0] in "vViI":
            sources.append(fields[0])
    assert held.pop("CLK") == ("VSS", CLOCK_OHMS)
    assert held == {pin: ("VSS", SOURCE_OHMS) for pin in macro_pins()}
    assert "BIAS_EN" in macro_pins()
    assert sources == []


def loop_nodes(lines):
    """Node path to .ic level of every .ic line outside the cells."""
    levels = {}
    for line in lines:
        if line.startswith(".ic") and ".xbit" not in line:
            for node, level in re.findall(r"v\((\S+)\)=([\d.]+|\{vdd\})", line):
                levels[node] = level if level == IC_HIGH else float(level)
    return levels


def test_every_flop_loop_starts_at_its_standby_level(lines):
    levels = loop_nodes(lines)
    flops = {node.rsplit(".", 1)[0] for node in levels if node.endswith(".sfb")}
    assert len([f for f in flops if ".xsl" in f]) == 16
    assert len([f for f in flops if ".xwr" in f]) == 32
    assert len([f for f in flops if ".xdecoder." in f]) == 4
    timing = {"xfs", "xfb", "xfw", "xfr", "xc0", "xc1", "xc2", "xc3", "xcr"}
    assert {f.rsplit(".", 1)[1] for f in flops if ".xtiming." in f} == timing
    for flop in flops:
        # Q low, with the slave loop closed through SFB
        assert [levels[f"{flop}.{n}"] for n in ("m2", "mfb", "s1", "s2", "sfb")] == [IC_HIGH, 0, IC_HIGH, 0, IC_HIGH]
    # masters open to a data input at 1 while CLKD is low
    data_high = {f for f in flops if levels[f"{f}.m1"] == IC_HIGH}
    assert data_high == {"xdut.xtiming.xfr", "xdut.xtiming.xc0"}


def test_timing_latches_and_output_latches_start_in_standby(lines):
    levels = loop_nodes(lines)
    # BIAS_EN low holds MISS high, and GO low holds TL, ENL and TRQ low
    expected = {"miss": IC_HIGH, "missn": 0, "tl": 0, "tln": IC_HIGH, "enl": 0, "enlb": IC_HIGH, "trq": 0, "trqb": IC_HIGH}
    assert {node: levels[f"xdut.xtiming.{node}"] for node in expected} == expected
    senses = [f"xdut.xarray.xword{word}.xsense_" for word in range(16)] + ["xdut.xarray.xreplica.xsense_"]
    for sense in senses:
        assert [levels[f"{sense}{n}"] for n in ("dl", "nq", "qb")] == [IC_HIGH, 0, IC_HIGH]


def test_deck_starts_from_an_operating_point_held_by_the_initial_conditions():
    assert re.search(r"^tran \S+ \S+$", DECK, re.M)
    assert not re.search(r"^tran .* uic$", DECK, re.M)


def deck_checks():
    """Expected level (0 or 1) of each cell node that the deck reads back."""
    nodes = dict(re.findall(r"^meas tran (\w+)\s+find v\(xdut\.xarray\.(\S+)\)", DECK, re.M))
    checks = {}
    for name, sign in re.findall(r"\((\w+) (gt|lt) 0\.\d\*level\)", DECK):
        word, bit, node = re.fullmatch(r"xword(\d+)\.xbit(\d+)_(\w+)", nodes[name]).groups()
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
    (on,) = [seconds(t) for t in re.findall(r"^stop when time = (\S+)$", DECK, re.M)]
    windows = {name: (seconds(a), seconds(b))
               for name, a, b in re.findall(r"^meas tran (\w+)\s+avg \S+\s+from=(\S+) to=(\S+)$", DECK, re.M)}
    assert len(windows) == 10
    assert 0 < on < stop
    for name, (start, end) in windows.items():
        assert 0 < start < end <= stop, name
        if name.endswith("_on"):
            assert on < start, name
        else:
            assert end <= on, name
    # the reference is switched on at the stop, after the operating point
    # and the figure's window ran without it
    switches = re.findall(r"^alter iref_in dc = (\S+)\nresume$", DECK, re.M)
    assert switches == ["10u"]
    assert DECK.index("alterparam iref_on=0") < DECK.index("tran ")


def test_figures_sum_the_three_supply_pins():
    assert "let standby   = vdd_ua + vddml_ua + vdddrv_ua" in DECK
    assert "let standby_on   = vdd_on_ua + vddml_on_ua + vdddrv_on_ua" in DECK
    for name in ("standby", "vdd", "vddml", "vdddrv", "iref_pin"):
        assert f'echo "{name}_ua = ' in DECK
        assert f'echo "{name}_iref_on_ua = ' in DECK
