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
from stimulus import CLOCK_OHMS, IC_HIGH, SOURCE_OHMS, macro_pins

DECK = (ROOT / "bench" / "leakage.sp").read_text()
CELL = re.compile(r"v\(xdut\.xarray\.xword(\d+)\.xbit(\d+)_(xb|x|yb|y)\)=([\d.]+|\{vdd[^}]*\})")


@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    out = tmp_path_factory.mktemp("stim")
    leakage.main(out)
    return (out / "leakage.inc").read_text().splitlines()


# level of an .ic value (0 or 1) with half = 0 and half = 1
LEVELS = {"0": (0, 0), IC_HIGH: (1, 1), leakage.HALF_HIGH: (0, 1), leakage.HALF_LOW: (1, 0)}


def preloaded(lines, half):
    table = {}
    for line in lines:
        if line.startswith(".ic"):
            for word, bit, node, level in CELL.findall(line):
                assert level in LEVELS, line
                table[(int(word), int(bit), node)] = LEVELS[level][half]
    return table


def expected_level(word, bit, node, half=0):
    din = leakage.HALF_DIN if half and word % 2 else leakage.STORED_DIN
    care = leakage.STORED_CARE
    x = (din >> bit) & (care >> bit) & 1
    y = (~din >> bit) & (care >> bit) & 1
    return {"x": x, "xb": 1 - x, "y": y, "yb": 1 - y}[node]


@pytest.mark.parametrize("half", [0, 1])
def test_every_cell_is_preloaded_with_the_stored_words(lines, half):
    table = preloaded(lines, half)
    assert len(table) == 16 * 16 * 4
    for (word, bit, node), level in table.items():
        assert level == expected_level(word, bit, node, half), (word, bit, node)


def test_the_deck_param_starts_at_the_opposite_data_and_half_fills_each_column_each_way(lines):
    assert ".param half=0" in lines
    for bit in (0, 9, 15):
        column = [expected_level(word, bit, "x", half=1) for word in range(16)]
        assert column.count(0) == 8 and column.count(1) == 8


def test_every_cell_holds_the_opposite_of_the_held_bus_in_both_halves():
    # the write bus drives X = DIN and DCARE, Y = not DIN and DCARE
    for bit in range(16):
        din, care = (leakage.HELD_DIN >> bit) & 1, (leakage.HELD_CARE >> bit) & 1
        bus_x, bus_y = din & care, (1 - din) & care
        for word in range(16):
            assert expected_level(word, bit, "x") == 1 - bus_x
            assert expected_level(word, bit, "y") == 1 - bus_y
    assert [expected_level(3, 5, n) for n in ("x", "xb", "y", "yb")] == [0, 1, 1, 0]


def test_inputs_hold_the_write_bus_high_and_the_rest_low_without_a_clock(lines):
    held, sources = {}, []
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("r"):
            held[fields[1]] = (fields[2], float(fields[3]))
        elif fields and fields[0][0] in "vViI":
            sources.append(fields)
    assert sources == [["vhold", "HOLD", "VSS", IC_HIGH]]
    assert held.pop("CLK") == ("VSS", CLOCK_OHMS)
    bus = {f"{name}{bit}" for name in ("DIN", "DCARE") for bit in range(16)}
    assert held == {pin: ("HOLD" if pin in bus else "VSS", SOURCE_OHMS) for pin in macro_pins()}
    assert "BIAS_EN" in macro_pins() and held["BIAS_EN"][0] == "VSS"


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
        nodes = [levels[f"{flop}.{n}"] for n in ("m1", "m2", "mfb", "s1", "s2", "sfb")]
        if ".xwr" in flop:
            # DIN and DCARE flops took a 1: master open to it, Q high
            assert nodes == [IC_HIGH, 0, IC_HIGH, 0, IC_HIGH, 0], flop
        else:
            # Q low, with the slave loop closed through SFB
            assert nodes[1:] == [IC_HIGH, 0, IC_HIGH, 0, IC_HIGH], flop
    # masters of the rest open to a data input at 1 while CLKD is low
    data_high = {f for f in flops if levels[f"{f}.m1"] == IC_HIGH and ".xwr" not in f}
    assert data_high == {"xdut.xtiming.xfr", "xdut.xtiming.xc0"}


def test_timing_latches_and_output_latches_start_in_standby(lines):
    levels = loop_nodes(lines)
    # BIAS_EN low holds MISS high, GO low holds TL, ENL and TRQ low, and
    # READY low holds the write clock latch open (WEL high)
    expected = {"miss": IC_HIGH, "missn": 0, "tl": 0, "tln": IC_HIGH, "enl": 0, "enlb": IC_HIGH, "trq": 0, "trqb": IC_HIGH,
                "wel": IC_HIGH, "welb": 0}
    assert {node: levels[f"xdut.xtiming.{node}"] for node in expected} == expected
    # the write clock gate passes the stopped, low CLK
    gate = {"xtiming.weq": IC_HIGH, "xtiming.weqn": 0, "xtiming.wes": 0, "xtiming.wer": IC_HIGH,
            "xtiming.wclkn": IC_HIGH, "wclk": 0}
    assert {node: levels[f"xdut.{node}"] for node in gate} == gate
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
    assert len(checks) == 12
    for name, (word, bit, node, level) in checks.items():
        half = int(name.endswith("_half"))
        assert level == expected_level(word, bit, node, half), name
    assert len({key[:2] for name, key in checks.items() if not name.endswith("_half")}) == 4
    # the second set reads an even and an odd word
    assert {key[0] % 2 for name, key in checks.items() if name.endswith("_half")} == {0, 1}


def test_deck_voids_a_run_that_lost_data():
    assert re.search(r"^if lost gt 0\n\s+echo \"Error: ", DECK, re.M)


def seconds(text):
    return float(text.rstrip("n")) * 1e-9


def test_windows_follow_the_reference_and_lie_inside_the_run():
    stop = seconds(re.search(r"^tran \S+ (\S+)$", DECK, re.M).group(1))
    (on,) = [seconds(t) for t in re.findall(r"^stop when time = (\S+)$", DECK, re.M)]
    windows = {name: (seconds(a), seconds(b))
               for name, a, b in re.findall(r"^meas tran (\w+)\s+avg \S+\s+from=(\S+) to=(\S+)$", DECK, re.M)}
    # eight pin currents, the four bit lines of column 0 and three pin
    # currents of the second data set
    assert len(windows) == 17
    assert {n for n in windows if n.startswith("bl")} == {"blx0", "blxb0", "bly0", "blyb0"}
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
    assert "let standby_half   = vdd_half_ua + vddml_half_ua + vdddrv_half_ua" in DECK
    for name in ("standby", "vdd", "vddml", "vdddrv"):
        assert f'echo "{name}_opposite_ua = ' in DECK
        assert f'echo "{name}_half_ua = ' in DECK
        assert f'echo "{name}_iref_on_ua = ' in DECK
    assert 'echo "iref_pin_ua = ' in DECK


def test_the_row_takes_the_larger_data_set():
    tail = DECK[DECK.index("alterparam half=1"):]
    assert DECK.index("set standby_opposite = $&standby") < DECK.index("alterparam half=1")
    assert re.search(r'^if standby_half gt \$standby_opposite\n\s+echo "standby_ua = \$&standby_half"\n'
                     r'else\n\s+echo "standby_ua = \$standby_opposite"\nend$', tail, re.M)
    assert DECK.count('echo "standby_ua = ') == 2
