# ==============================================================================
# test_power_toggle.py  Known answers of the full-toggle power stimulus
# ==============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import pattern_check
import power_toggle
from stimulus import IC_HIGH
from test_mode import changes, level, matches, read_sources

NS = 1e-9
TOLERANCE = 1e-13
DECK = (ROOT / "bench" / "power_toggle.sp").read_text()


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out = tmp_path_factory.mktemp("stim")
    power_toggle.main(out)
    return out


@pytest.fixture(scope="module")
def sources(generated):
    return read_sources(generated / "power_toggle.inc")


@pytest.fixture(scope="module")
def rising(sources):
    return changes(sources["clk"], 0, 1)


@pytest.fixture(scope="module")
def stretch(generated):
    text = (generated / "power_toggle.inc").read_text()
    start = float(re.search(r"^vt_power_from t_power_from 0 (\S+)$", text, re.M).group(1))
    stop = float(re.search(r"^vt_power_to t_power_to 0 (\S+)$", text, re.M).group(1))
    return start, stop


def key_at(sources, at):
    return sum(level(sources[f"key{bit}"], at) << bit for bit in range(16))


def searched_edges(sources, rising):
    return [t for t in rising if level(sources["se"], t) == 1]


# ------------------------------------------------------------------------------
# Stored table and expected vectors
# ------------------------------------------------------------------------------

def test_every_word_stores_the_pattern_with_every_bit_cared(generated):
    bits = {}
    for line in (generated / "power_toggle.inc").read_text().splitlines():
        if line.startswith(".ic"):
            for word, bit, node, value in re.findall(r"v\(xdut\.xarray\.xword(\d+)\.xbit(\d+)_(x|y)\)=(0|\{vdd\})",
                                                     line):
                bits[(int(word), int(bit), node)] = int(value == IC_HIGH)
    assert len(bits) == 16 * 16 * 2
    for word in range(16):
        cells = [(bits[(word, bit, "x")], bits[(word, bit, "y")]) for bit in range(16)]
        assert cells == [((0xAAAA >> bit) & 1, 1 - ((0xAAAA >> bit) & 1)) for bit in range(16)], word
        assert matches(cells, 0xAAAA) and not matches(cells, 0x5555)


def test_expected_vectors_alternate_between_none_and_all(generated):
    rows = pattern_check.read_expected(generated / "power_toggle_expect.txt")
    assert [vector for _, vector in rows] == [0x0000, 0xFFFF] * 4 + [0x0000]


def test_write_clock_gate_starts_closed_and_consistent(generated):
    levels = {}
    for line in (generated / "power_toggle.inc").read_text().splitlines():
        if line.startswith(".ic") and "xtiming.wel" in line:
            for node, value in re.findall(r"v\(xdut\.(?:xtiming\.)?(\w+)\)=(0|\{vdd\})", line):
                levels[node] = int(value == IC_HIGH)
    nand = lambda *inputs: int(not all(inputs))
    wreqn, readyi, clk = 1, 1, 0
    assert levels["weq"] == nand(wreqn, readyi) == 0
    assert levels["weqn"] == 1 - levels["weq"]
    assert levels["wes"] == nand(levels["weq"], 1 - clk)
    assert levels["wer"] == nand(levels["weqn"], 1 - clk)
    assert levels["wel"] == nand(levels["wes"], levels["welb"]) == 0
    assert levels["welb"] == nand(levels["wer"], levels["wel"])
    assert levels["wclkn"] == nand(clk, levels["wel"]) and levels["wclk"] == 0


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_every_key_bit_and_output_changes_on_every_search_of_the_stretch(sources, rising, stretch):
    start, stop = stretch
    edges = searched_edges(sources, rising)
    inside = [t for t in edges if start - TOLERANCE <= t < stop - TOLERANCE]
    assert len(inside) == 8
    before = edges[edges.index(inside[0]) - 1]
    keys = [key_at(sources, t) for t in [before] + inside]
    assert keys[:3] == [0x5555, 0xAAAA, 0x5555]
    assert all(previous ^ key == 0xFFFF for previous, key in zip(keys, keys[1:]))


def test_stretch_is_eight_whole_cycles_from_a_search_edge(rising, stretch):
    start, stop = stretch
    assert stop - start == pytest.approx(80 * NS, abs=TOLERANCE)
    assert any(abs(t - start) < TOLERANCE for t in rising)
    assert any(abs(t - stop) < TOLERANCE for t in rising)


def test_write_bus_holds_its_last_written_value(sources):
    for bit in range(16):
        assert sources[f"din{bit}"] == [(0, (0xAAAA >> bit) & 1)], bit
        assert sources[f"dcare{bit}"] == [(0, 1)], bit
    for bit in range(4):
        assert sources[f"addr{bit}"] == [(0, 1)], bit
    assert sources["we"] == [(0, 0)] and sources["bias_en"] == [(0, 1)] and sources["trim"] == [(0, 0)]


def test_samples_lie_one_ns_before_the_next_edge(generated, sources, rising):
    rows = pattern_check.read_expected(generated / "power_toggle_expect.txt")
    edges = searched_edges(sources, rising)
    assert len(rows) == len(edges) == 9
    for (at, _), edge in zip(rows, edges):
        assert edge + 10 * NS - at == pytest.approx(1 * NS, abs=TOLERANCE)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_runs_past_the_stretch_at_the_tight_tolerance(stretch):
    stops = [float(stop) * NS for stop in re.findall(r"^tran \S+ ([\d.]+)n 0 50p$", DECK, re.M)]
    assert len(stops) == 1 and stops[0] >= stretch[1]
    assert re.search(r"^\.option method=gear reltol=2e-4$", DECK, re.M)
    assert DECK.index("optran ") < DECK.index("\ntran ")
    assert "$ROOT/build/stim/power_toggle.inc" in DECK and DECK.count("wrdata power_toggle.txt") == 1


def test_deck_sums_every_supply_pin_over_the_stretch():
    assert "-(v(vdd)*i(vvdd) + v(vddml)*i(vvddml) + v(vdddrv)*i(vvdddrv))" in DECK
    averaged = re.findall(r"^meas tran (\w+) +avg (\w+) +from=\$&t_power_from to=\$&t_power_to$", DECK, re.M)
    assert [name for name, _ in averaged] == ["power_w", "power_vdd_w", "power_ml_w", "power_drv_w"]
    assert re.search(r'^echo "power_mw = \$&power"$', DECK, re.M)
    loads = re.findall(r"^xload(\d+) +\S+ +\S+ +clk_src +MATCH(\d+) +VLOAD VLOAD VSS sg13g2_dfrbp_1$", DECK, re.M)
    assert sorted(int(bit) for bit, match in loads if bit == match) == list(range(16))
