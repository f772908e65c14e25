# ==============================================================================
# test_mode_trim.py  Known answers of the trim and bias-loss bench stimulus
# ==============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import mode
import mode_trim
import pattern_check
from search import BASE
from stimulus import IC_HIGH
from test_mode import changes, level, matches, read_sources

NS = 1e-9
TOLERANCE = 1e-13
DECK = (ROOT / "bench" / "mode_trim.sp").read_text()
KNOWN = {
    "trim full match":      0xFFFE,
    "trim one-bit miss":    0x5554,
    "bias lost mid-search": 0x0000,
}


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out = tmp_path_factory.mktemp("stim")
    mode_trim.main(out)
    return out


@pytest.fixture(scope="module")
def built():
    return mode_trim.build()


@pytest.fixture(scope="module")
def sources(generated):
    return read_sources(generated / "mode_trim.inc")


@pytest.fixture(scope="module")
def rising(sources):
    return changes(sources["clk"], 0, 1)


def ic_nodes(generated, pattern):
    nodes = {}
    for line in (generated / "mode_trim.inc").read_text().splitlines():
        if line.startswith(".ic"):
            for *key, value in re.compile(pattern).findall(line):
                assert value in ("0", IC_HIGH), line
                nodes[tuple(key)] = int(value == IC_HIGH)
    return nodes


# ------------------------------------------------------------------------------
# Expected vectors
# ------------------------------------------------------------------------------

def test_known_answer_for_each_case(built):
    _, cases = built
    assert [case.label for case in cases] == list(KNOWN)
    assert [case.vector for case in cases] == list(KNOWN.values())
    assert [case.key for case in cases] == [BASE, BASE ^ 0x8000, BASE]


def test_expected_file_lists_each_case(generated, built):
    _, cases = built
    rows = pattern_check.read_expected(generated / "mode_trim_expect.txt")
    assert [vector for _, vector in rows] == list(KNOWN.values())
    assert [at for at, _ in rows] == pytest.approx([case.sample for case in cases], abs=1e-12)


def test_table_is_the_mode_table_after_its_write(generated, built):
    bits = ic_nodes(generated, r"v\(xdut\.xarray\.xword(\d+)\.xbit(\d+)_(x|y)\)=([\d.]+|\{vdd\})")
    table = {word: [(bits[(str(word), str(b), "x")], bits[(str(word), str(b), "y")]) for b in range(16)]
             for word in range(16)}
    written = [((mode.WRITE_DATA >> b) & 1, (~mode.WRITE_DATA >> b) & 1) for b in range(16)]
    assert table[mode.WRITE_ADDRESS] == written
    _, cases = built
    for case in cases[:2]:
        vector = sum(1 << word for word in range(16) if matches(table[word], case.key))
        assert vector == case.vector, case.label


def test_output_latches_start_cleared(generated):
    nodes = ic_nodes(generated, r"v\(xdut\.xarray\.xword(\d+)\.xsense_(dl|nq|qb)\)=([\d.]+|\{vdd\})")
    for word in range(16):
        assert (nodes[(str(word), "nq")], nodes[(str(word), "dl")], nodes[(str(word), "qb")]) == (0, 1, 1), word


# ------------------------------------------------------------------------------
# Stimulus timing
# ------------------------------------------------------------------------------

def test_trim_high_throughout_and_bias_falls_once(sources, rising, built):
    _, cases = built
    assert sources["trim"] == [(0, 1)]
    assert sources["bias_en"][0] == (0, 1)
    falls = changes(sources["bias_en"], 1, 0)
    assert len(falls) == 1 and not changes(sources["bias_en"], 0, 1)
    loss = cases[-1]
    assert falls[0] - rising[loss.edge] == pytest.approx(0.8 * NS, abs=TOLERANCE)
    assert all(level(sources["bias_en"], rising[case.edge]) == 1 for case in cases)


def test_search_enable_and_keys_at_case_edges(sources, rising, built):
    _, cases = built
    assert [t for t in rising if level(sources["se"], t) == 1] == [rising[case.edge] for case in cases]
    for case in cases:
        key = sum(level(sources[f"key{b}"], rising[case.edge]) << b for b in range(16))
        assert key == case.key, case.label
    assert not changes(sources["we"], 0, 1)


def test_samples_lie_one_ns_before_the_next_edge(rising, built):
    _, cases = built
    assert cases[0].edge == mode_trim.IDLE_CYCLES
    for case in cases:
        following = min(t for t in rising if t > rising[case.edge])
        assert following - rising[case.edge] == pytest.approx(10 * NS, abs=TOLERANCE), case.label
        assert following - case.sample == pytest.approx(1 * NS, abs=TOLERANCE), case.label


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_covers_the_last_sample(built):
    _, cases = built
    stops = [float(stop) * NS for stop in re.findall(r"^tran \S+ ([\d.]+)n(?: 0 \d+p)?$", DECK, re.M)]
    assert stops == pytest.approx([mode_trim.stop_time(cases)], abs=1e-12)
    assert set(re.findall(r"at=([\d.]+)n$", DECK, re.M)) == {f"{stops[0] / NS:g}"}
    assert "$ROOT/build/stim/mode_trim.inc" in DECK and DECK.count("wrdata mode_trim.txt") == 1
    assert DECK.index("optran ") < DECK.index("\ntran ")


def test_deck_reads_back_the_stored_data():
    nodes = dict(re.findall(r"^meas tran (\w+)\s+find v\(xdut\.xarray\.(\S+)\)", DECK, re.M))
    checks = re.findall(r"\((\w+) (gt|lt) 0\.\d\*level\)", DECK)
    assert len(checks) == len(nodes) == 8
    written = {"x": mode.WRITE_DATA, "y": ~mode.WRITE_DATA}
    for name, sign in checks:
        word, bit, node = re.fullmatch(r"xword(\d+)\.xbit(\d+)_(\w+)", nodes[name]).groups()
        word, bit = int(word), int(bit)
        din, care = mode.search.stored(word)
        stored = {"x": din & care, "y": ~din & care}
        value = (written if word == mode.WRITE_ADDRESS else stored)[node] >> bit & 1
        assert value == (1 if sign == "lt" else 0), name
    assert re.search(r"^if lost gt 0\n\s+echo \"Error: ", DECK, re.M)
