# ==============================================================================
# test_mode.py       Known answers of the mode bench stimulus
# ==============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import mode
import pattern_check
from search import BASE
from stimulus import IC_HIGH

NS = 1e-9
TOLERANCE = 1e-13
DECK = (ROOT / "bench" / "mode.sp").read_text()
KNOWN = {
    "preset held":          0xAAAA,
    "iref open":            0x0000,
    "bias off":             0x0000,
    "before ready":         0x0000,
    "first after ready":    0xFFFE,
    "data kept":            0x5554,
    "written word":         0x0001,
}
LIVE = {"first after ready", "written word", "data kept"}


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out = tmp_path_factory.mktemp("stim")
    mode.main(out)
    return out


@pytest.fixture(scope="module")
def built():
    return mode.build()


def read_sources(path):
    """PWL corner points of every source in a stimulus file, levels in units of vdd."""
    waves = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"v(\w+) \w+ 0 pwl\((.*)\)$", line)
        if not found:
            continue
        fields = found.group(2).split()
        points = []
        for time, level in zip(fields[0::2], fields[1::2]):
            seconds = float(time.rstrip("n")) * (NS if time.endswith("n") else 1)
            value = 0 if level == "0" else int(re.fullmatch(r"\{(\d)\*vdd\}", level).group(1))
            points.append((seconds, value))
        waves[found.group(1)] = points
    return waves


@pytest.fixture(scope="module")
def sources(generated):
    return read_sources(generated / "mode.inc")


def changes(points, before, after):
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if (v0, v1) == (before, after) and t1 > t0]


def level(points, at):
    """Logic level of a PWL source, taken at half supply."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1 and t1 > t0:
            return int(v0 + (v1 - v0) * (at - t0) / (t1 - t0) > 0.5)
    return points[-1][1]


@pytest.fixture(scope="module")
def rising(sources):
    return changes(sources["clk"], 0, 1)


def searches(cases):
    return [case for case in cases if case.label != "preset held"]


def stored_table(generated):
    """Stored bits per word, read back from the .ic lines as (X, Y) pairs."""
    table = {}
    pattern = re.compile(r"v\(xdut\.xarray\.xword(\d+)\.xbit(\d+)_(x|y)\)=([\d.]+|\{vdd\})")
    for line in (generated / "mode.inc").read_text().splitlines():
        if line.startswith(".ic"):
            for word, bit, node, value in pattern.findall(line):
                assert value in ("0", IC_HIGH), line
                table.setdefault(int(word), {}).setdefault(int(bit), {})[node] = int(value == IC_HIGH)
    return {word: [(bits[b]["x"], bits[b]["y"]) for b in range(16)] for word, bits in table.items()}


def matches(cells, key):
    # X = 1 stores a one and misses a zero key bit; Y = 1 the reverse
    return all(not (x and not (key >> b) & 1) and not (y and (key >> b) & 1)
               for b, (x, y) in enumerate(cells))


# ------------------------------------------------------------------------------
# Expected vectors
# ------------------------------------------------------------------------------

def test_known_answer_for_each_case(built):
    _, cases, _ = built
    assert [case.label for case in cases] == list(KNOWN)
    for case in cases:
        assert case.vector == KNOWN[case.label], case.label


def test_expected_file_lists_each_case(generated, built):
    _, cases, _ = built
    rows = pattern_check.read_expected(generated / "mode_expect.txt")
    assert [vector for _, vector in rows] == list(KNOWN.values())
    assert [at for at, _ in rows] == pytest.approx([case.sample for case in cases], abs=1e-12)


def test_expectations_follow_from_the_preloaded_cells(generated, built):
    table = stored_table(generated)
    assert sorted(table) == list(range(16))
    written = [((mode.WRITE_DATA >> b) & 1, (~mode.WRITE_DATA >> b) & 1) for b in range(16)]
    _, cases, at = built
    for case in searches(cases):
        rows = dict(table)
        if case.edge > at["write"]:
            rows[mode.WRITE_ADDRESS] = written
        vector = sum(1 << word for word in range(16) if matches(rows[word], case.key))
        assert case.vector == (vector if case.label in LIVE else 0), case.label


def test_keys_of_each_case(built):
    _, cases, _ = built
    keys = [case.key for case in searches(cases)]
    miss = BASE ^ 0x8000
    assert keys == [BASE, BASE, BASE, BASE, miss, ~BASE & 0xFFFF]


def test_one_bit_miss_key_differs_from_odd_words_in_one_care_bit(built):
    _, cases, _ = built
    key = next(case.key for case in cases if case.label == "data kept")
    for word in range(1, 16):
        din, care = mode.search.stored(word)
        assert bin((key ^ din) & care).count("1") == word % 2


def test_output_latches_start_at_the_preset(generated):
    found = {}
    pattern = re.compile(r"v\(xdut\.xarray\.xword(\d+)\.xsense_(dl|nq|qb)\)=([\d.]+|\{vdd\})")
    for line in (generated / "mode.inc").read_text().splitlines():
        for word, node, value in pattern.findall(line):
            found.setdefault(int(word), {})[node] = value == IC_HIGH
    assert sorted(found) == list(range(16))
    for word, nodes in found.items():
        # MATCH is NQ buffered twice; DL and QB are its complement
        high = bool(mode.PRESET >> word & 1)
        assert nodes == {"nq": high, "dl": not high, "qb": not high}, word


# ------------------------------------------------------------------------------
# Stimulus timing
# ------------------------------------------------------------------------------

def test_bias_edges(sources, rising, built):
    _, _, at = built
    falls = changes(sources["bias_en"], 1, 0)
    rises = changes(sources["bias_en"], 0, 1)
    assert sources["bias_en"][0] == (0, 1)
    assert len(falls) == 2 and len(rises) == 2
    assert falls[0] - rising[at["iref_open"]] == pytest.approx(7 * NS, abs=TOLERANCE)
    assert falls[1] - rising[at["write"]] == pytest.approx(0.4 * NS, abs=TOLERANCE)
    assert rises[0] - rising[at["standby"]] == pytest.approx(1 * NS, abs=TOLERANCE)
    assert rises[1] - rising[at["rise"]] == pytest.approx(1 * NS, abs=TOLERANCE)


def test_reference_turns_on_in_standby(sources, rising, built):
    stim, cases, at = built
    on = mode.reference_on(stim, at)
    iref_open = next(case for case in cases if case.label == "iref open")
    assert iref_open.sample < on < rising[at["standby"]]
    assert level(sources["bias_en"], on) == 0
    assert float(re.search(r"^stop when time = ([\d.]+)n$", DECK, re.M).group(1)) * NS == pytest.approx(on, abs=1e-12)
    order = [DECK.index(text) for text in ("alterparam iref_on=0", "reset", "stop when time", "tran ",
                                           "alter iref_in dc = 10u", "resume", "wrdata mode.txt")]
    assert order == sorted(order)


def test_write_is_sampled_at_its_edge(sources, rising, built):
    _, _, at = built
    edge = rising[at["write"]] + 0.2 * NS
    assert level(sources["we"], edge) == 1
    assert level(sources["se"], edge) == 0
    assert level(sources["bias_en"], edge) == 1
    assert sum(level(sources[f"addr{b}"], edge) << b for b in range(4)) == mode.WRITE_ADDRESS
    assert sum(level(sources[f"din{b}"], edge) << b for b in range(16)) == ~BASE & 0xFFFF
    assert sum(level(sources[f"dcare{b}"], edge) << b for b in range(16)) == 0xFFFF
    assert [t for t in rising if level(sources["we"], t) == 1] == [rising[at["write"]]]
    assert rising[at["write"] + 1] - rising[at["write"]] == pytest.approx(10 * NS, abs=TOLERANCE)


def test_search_enable_only_at_case_edges(sources, rising, built):
    _, cases, _ = built
    edges = [rising[case.edge] for case in searches(cases)]
    assert [t for t in rising if level(sources["se"], t) == 1] == edges
    for case in searches(cases):
        key = sum(level(sources[f"key{b}"], rising[case.edge]) << b for b in range(16))
        assert key == case.key, case.label


def test_bias_and_trim_at_each_case(sources, rising, built):
    _, cases, _ = built
    bias = {case.label: level(sources["bias_en"], rising[case.edge]) for case in cases}
    trim = {case.label: level(sources["trim"], rising[case.edge]) for case in cases}
    assert bias == {label: int(label != "bias off") for label in KNOWN}
    assert trim == {label: 0 for label in KNOWN}
    assert sources["trim"] == [(0, 0)]


def test_samples_lie_one_ns_before_the_next_edge(rising, built):
    _, cases, _ = built
    for case in cases:
        following = min(t for t in rising if t > rising[case.edge])
        assert following - case.sample == pytest.approx(1 * NS, abs=TOLERANCE), case.label
        assert case.sample > rising[case.edge]


def test_ready_count(sources, rising, built):
    _, cases, at = built
    wake = changes(sources["bias_en"], 0, 1)[-1]
    edges = {case.label: rising[case.edge] for case in cases}
    counted = [t for t in rising if wake < t < edges["first after ready"]]
    assert len(counted) == 16
    gaps = [b - a for a, b in zip(counted, counted[1:] + [edges["first after ready"]])]
    assert gaps == pytest.approx([10 * NS] * 16, abs=TOLERANCE)
    assert len([t for t in rising if wake < t <= edges["before ready"]]) == 14
    # the only edges with BIAS_EN high before the wake-up are the write's
    first = changes(sources["bias_en"], 0, 1)[0]
    assert [t for t in rising if first < t < wake] == [rising[at["write"]], rising[at["rise"]]]


def test_search_cycles_are_ten_ns(rising, built):
    _, cases, _ = built
    for case in cases:
        after = min(t for t in rising if t > rising[case.edge])
        period = 5 * NS if case.label in ("bias off", "preset held") else 10 * NS
        assert after - rising[case.edge] == pytest.approx(period, abs=TOLERANCE), case.label


def test_preset_is_sampled_before_the_first_search(built):
    _, cases, at = built
    assert cases[0].label == "preset held" and cases[0].edge == at["iref_open"] - 1
    assert cases[1].label == "iref open" and min(case.edge for case in searches(cases)) == at["iref_open"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_covers_the_last_sample(built):
    _, cases, _ = built
    stops = [float(stop) * NS for stop in re.findall(r"^tran \S+ ([\d.]+)n(?: 0 \d+p)?$", DECK, re.M)]
    assert stops == pytest.approx([mode.stop_time(cases)], abs=1e-12)
    assert "$ROOT/build/stim/mode.inc" in DECK and DECK.count("wrdata mode.txt") == 1
