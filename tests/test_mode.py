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

NS = 1e-9
TOLERANCE = 1e-13
KNOWN = {
    "bias off":             0x0000,
    "before ready":         0x0000,
    "first after ready":    0xFFFF,
    "bias lost mid-search": 0x0000,
    "data kept":            0x5555,
    "written word":         0x0001,
    "other words":          0xFFFE,
}


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out = tmp_path_factory.mktemp("stim")
    mode.main(out)
    return out


@pytest.fixture(scope="module")
def sources(generated):
    """PWL corner points of every source in mode.inc, levels in units of vdd."""
    waves = {}
    for line in (generated / "mode.inc").read_text().splitlines():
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


def stored_table(generated):
    """Stored bits per word, read back from the .ic lines as (X, Y) pairs."""
    table = {}
    pattern = re.compile(r"v\(xdut\.xarray\.xword(\d+)\.xbit(\d+)\.(x|y)\)=\{(\d)\*vdd\}")
    for line in (generated / "mode.inc").read_text().splitlines():
        if line.startswith(".ic"):
            for word, bit, node, value in pattern.findall(line):
                table.setdefault(int(word), {}).setdefault(int(bit), {})[node] = int(value)
    return {word: [(bits[b]["x"], bits[b]["y"]) for b in range(16)] for word, bits in table.items()}


def matches(cells, key):
    # X = 1 stores a one and misses a zero key bit; Y = 1 the reverse
    return all(not (x and not (key >> b) & 1) and not (y and (key >> b) & 1)
               for b, (x, y) in enumerate(cells))


def test_known_answer_for_each_case():
    _, cases, _ = mode.build()
    assert [case.label for case in cases] == list(KNOWN)
    for case in cases:
        assert case.vector == KNOWN[case.label], case.label


def test_expected_file_lists_each_case(generated):
    _, cases, _ = mode.build()
    rows = pattern_check.read_expected(generated / "mode_expect.txt")
    assert [vector for _, vector in rows] == list(KNOWN.values())
    assert [at for at, _ in rows] == pytest.approx([case.sample for case in cases], abs=1e-12)


def test_expectations_follow_from_the_preloaded_cells(generated):
    table = stored_table(generated)
    assert sorted(table) == list(range(16))
    written = [((mode.WRITE_DATA >> b) & 1, (~mode.WRITE_DATA >> b) & 1) for b in range(16)]
    _, cases, _ = mode.build()
    live = {"first after ready", "data kept", "written word", "other words"}
    for case in cases:
        rows = dict(table)
        if case.label in ("written word", "other words"):
            rows[mode.WRITE_ADDRESS] = written
        vector = sum(1 << word for word in range(16) if matches(rows[word], case.key))
        assert case.vector == (vector if case.label in live else 0), case.label


def test_keys_of_each_case():
    _, cases, _ = mode.build()
    keys = [case.key for case in cases]
    assert keys == [BASE, BASE, BASE, BASE ^ 0x8000, BASE ^ 0x8000, ~BASE & 0xFFFF, BASE]


def test_bias_falls_after_the_named_edges(sources, rising):
    _, cases, at = mode.build()
    falls = changes(sources["bias_en"], 1, 0)
    loss = next(case.edge for case in cases if case.label == "bias lost mid-search")
    assert len(falls) == 2
    assert falls[0] - rising[loss] == pytest.approx(0.8 * NS, abs=TOLERANCE)
    assert falls[1] - rising[at["write"]] == pytest.approx(0.4 * NS, abs=TOLERANCE)


def test_write_is_sampled_at_its_edge(sources, rising):
    _, _, at = mode.build()
    edge = rising[at["write"]] + 0.2 * NS
    assert level(sources["we"], edge) == 1
    assert level(sources["se"], edge) == 0
    assert level(sources["bias_en"], edge) == 1
    assert sum(level(sources[f"addr{b}"], edge) << b for b in range(4)) == mode.WRITE_ADDRESS
    assert sum(level(sources[f"din{b}"], edge) << b for b in range(16)) == ~BASE & 0xFFFF
    assert sum(level(sources[f"dcare{b}"], edge) << b for b in range(16)) == 0xFFFF
    assert [t for t in rising if level(sources["we"], t) == 1] == [rising[at["write"]]]


def test_search_enable_only_at_case_edges(sources, rising):
    _, cases, _ = mode.build()
    assert [t for t in rising if level(sources["se"], t) == 1] == [rising[case.edge] for case in cases]
    for case in cases:
        key = sum(level(sources[f"key{b}"], rising[case.edge]) << b for b in range(16))
        assert key == case.key, case.label


def test_bias_level_at_each_case(sources, rising):
    _, cases, _ = mode.build()
    high = {case.label: level(sources["bias_en"], rising[case.edge]) for case in cases}
    assert high == {label: int(label != "bias off") for label in KNOWN}


def test_samples_lie_one_ns_before_the_next_edge(rising):
    _, cases, _ = mode.build()
    for case in cases:
        following = min(t for t in rising if t > rising[case.edge])
        assert following - case.sample == pytest.approx(1 * NS, abs=TOLERANCE), case.label
        assert case.sample > rising[case.edge]


def test_ready_counts(sources, rising):
    _, cases, _ = mode.build()
    rises = changes(sources["bias_en"], 0, 1)
    edges = {case.label: rising[case.edge] for case in cases}
    assert len(rises) == 3
    for rise, label in zip(rises, ["first after ready", "data kept", "written word"]):
        counted = [t for t in rising if rise < t < edges[label]]
        assert len(counted) == 18, label
        gaps = [b - a for a, b in zip(counted, counted[1:] + [edges[label]])]
        assert gaps == pytest.approx([5 * NS] * 18, abs=TOLERANCE)
    early = [t for t in rising if rises[0] < t <= edges["before ready"]]
    assert len(early) < 16


def test_search_cycles_are_ten_ns(rising):
    _, cases, _ = mode.build()
    for case in cases:
        after = min(t for t in rising if t > rising[case.edge])
        period = 5 * NS if case.label == "before ready" else 10 * NS
        assert after - rising[case.edge] == pytest.approx(period, abs=TOLERANCE), case.label


def test_deck_covers_the_last_sample():
    deck = (ROOT / "bench" / "mode.sp").read_text()
    stop = re.search(r"^tran \S+ ([\d.]+)n$", deck, re.M)
    _, cases, _ = mode.build()
    assert stop and float(stop.group(1)) * NS > max(case.sample for case in cases)
    assert "wrdata mode.txt" in deck and "$ROOT/build/stim/mode.inc" in deck
