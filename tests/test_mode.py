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
from waveforms import WaveformError, read_table

NS = 1e-9
TOLERANCE = 1e-13
CASES = ROOT / "tests" / "cases"
DECK = (ROOT / "bench" / "mode.sp").read_text()
KNOWN = {
    "preset held":          0xAAAA,
    "trim full match":      0xFFFF,
    "trim one-bit miss":    0x5555,
    "bias lost mid-search": 0x0000,
    "bias off":             0x0000,
    "before ready":         0x0000,
    "first after ready":    0xFFFE,
    "written word":         0x0001,
    "data kept":            0x5554,
    "preset held, iref open": 0xAAAA,
    "iref open":            0x0000,
}
HELD = {"preset held", "preset held, iref open"}
LIVE = {"trim full match", "trim one-bit miss", "first after ready", "written word", "data kept"}
AFTER_WRITE = {"first after ready", "written word", "data kept"}


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out = tmp_path_factory.mktemp("stim")
    mode.main(out)
    return out


@pytest.fixture(scope="module")
def built():
    return mode.build()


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


def first_run(cases):
    return [case for case in cases if case.run == 1]


def searches(cases):
    return [case for case in cases if case.label not in HELD]


def stored_table(generated):
    """Stored bits per word, read back from the .ic lines as (X, Y) pairs."""
    table = {}
    pattern = re.compile(r"v\(xdut\.xarray\.xword(\d+)\.xbit(\d+)\.(x|y)\)=([\d.]+)")
    for line in (generated / "mode.inc").read_text().splitlines():
        if line.startswith(".ic"):
            for word, bit, node, value in pattern.findall(line):
                assert float(value) in (0, IC_HIGH), line
                table.setdefault(int(word), {}).setdefault(int(bit), {})[node] = int(float(value) == IC_HIGH)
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
    _, cases, _ = built
    for case in searches(cases):
        rows = dict(table)
        if case.label in AFTER_WRITE:
            rows[mode.WRITE_ADDRESS] = written
        vector = sum(1 << word for word in range(16) if matches(rows[word], case.key))
        assert case.vector == (vector if case.label in LIVE else 0), case.label


def test_keys_of_each_case(built):
    _, cases, _ = built
    keys = [case.key for case in searches(cases)]
    miss = BASE ^ 0x8000
    assert keys == [BASE, miss, BASE, BASE, BASE, BASE, ~BASE & 0xFFFF, miss, BASE]


def test_one_bit_miss_key_differs_from_odd_words_in_one_care_bit(built):
    _, cases, _ = built
    key = next(case.key for case in cases if case.label == "trim one-bit miss")
    for word in range(16):
        din, care = mode.search.stored(word)
        assert bin((key ^ din) & care).count("1") == word % 2


# ------------------------------------------------------------------------------
# Stimulus timing
# ------------------------------------------------------------------------------

def test_bias_falls_after_the_named_edges(sources, rising, built):
    _, _, at = built
    falls = changes(sources["bias_en"], 1, 0)
    assert len(falls) == 2
    assert falls[0] - rising[at["loss"]] == pytest.approx(0.8 * NS, abs=TOLERANCE)
    assert falls[1] - rising[at["write"]] == pytest.approx(0.4 * NS, abs=TOLERANCE)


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


def test_write_cycle_is_ten_ns(rising, built):
    _, _, at = built
    assert rising[at["write"] + 1] - rising[at["write"]] == pytest.approx(10 * NS, abs=TOLERANCE)


def test_search_enable_only_at_case_edges(sources, rising, built):
    _, cases, _ = built
    edges = [rising[case.edge] for case in searches(first_run(cases))]
    assert [t for t in rising if level(sources["se"], t) == 1] == edges
    for case in searches(cases):
        key = sum(level(sources[f"key{b}"], rising[case.edge]) << b for b in range(16))
        assert key == case.key, case.label


def test_bias_and_trim_at_each_case(sources, rising, built):
    _, cases, _ = built
    bias = {case.label: level(sources["bias_en"], rising[case.edge]) for case in cases}
    trim = {case.label: level(sources["trim"], rising[case.edge]) for case in cases}
    assert bias == {label: int(label != "bias off") for label in KNOWN}
    # TRIM falls in standby, 1 ns into the cycle that loses the bias
    trimmed = {"trim full match", "trim one-bit miss", "bias lost mid-search", "iref open"} | HELD
    assert trim == {label: int(label in trimmed) for label in KNOWN}
    assert sources["bias_en"][0] == (0, 1) and sources["trim"][0] == (0, 1)
    assert len(changes(sources["trim"], 1, 0)) == 1 and not changes(sources["trim"], 0, 1)


def test_samples_lie_one_ns_before_the_next_edge(rising, built):
    _, cases, _ = built
    for case in cases:
        local = case.sample - (mode.RUN_OFFSET if case.run == 2 else 0)
        following = min(t for t in rising if t > rising[case.edge])
        assert following - local == pytest.approx(1 * NS, abs=TOLERANCE), case.label
        assert local > rising[case.edge]


def test_ready_count(sources, rising, built):
    _, cases, _ = built
    rises = changes(sources["bias_en"], 0, 1)
    edges = {case.label: rising[case.edge] for case in cases}
    assert len(rises) == 2
    counted = [t for t in rising if rises[1] < t < edges["first after ready"]]
    assert len(counted) == 18
    gaps = [b - a for a, b in zip(counted, counted[1:] + [edges["first after ready"]])]
    assert gaps == pytest.approx([5 * NS] * 18, abs=TOLERANCE)
    early = [t for t in rising if rises[1] < t <= edges["before ready"]]
    assert len(early) == 14
    _, _, at = built
    assert [t for t in rising if rises[0] < t < rises[1]] == [rising[at["write"]], rising[at["rise"]]]


def test_search_cycles_are_ten_ns(rising, built):
    _, cases, _ = built
    for case in cases:
        after = min(t for t in rising if t > rising[case.edge])
        period = 5 * NS if case.label in {"before ready", "bias off"} | HELD else 10 * NS
        assert after - rising[case.edge] == pytest.approx(period, abs=TOLERANCE), case.label


def test_iref_open_replays_the_first_search(built):
    _, cases, at = built
    replay = [case for case in cases if case.run == 2]
    assert [case.label for case in replay] == ["preset held, iref open", "iref open"]
    assert replay[1].edge == at["trim_match"] == min(case.edge for case in searches(cases))
    assert replay[0].edge == at["trim_match"] - 1
    assert replay[0].sample > mode.RUN_OFFSET > max(case.sample for case in first_run(cases))


def test_output_latches_start_at_the_preset(generated):
    found = {}
    pattern = re.compile(r"v\(xdut\.xarray\.xword(\d+)\.xsense\.(dl|nq|qb)\)=([\d.]+)")
    for line in (generated / "mode.inc").read_text().splitlines():
        for word, node, value in pattern.findall(line):
            found.setdefault(int(word), {})[node] = float(value) == IC_HIGH
    assert sorted(found) == list(range(16))
    for word, nodes in found.items():
        # MATCH is NQ buffered twice; DL and QB are its complement
        assert nodes == {"nq": bool(mode.PRESET >> word & 1), "dl": not mode.PRESET >> word & 1,
                         "qb": not mode.PRESET >> word & 1}, word


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_runs_cover_their_samples(built):
    _, cases, _ = built
    stops = [float(stop) * NS for stop in re.findall(r"^tran \S+ ([\d.]+)n$", DECK, re.M)]
    wanted = mode.stop_times(cases)
    assert stops == pytest.approx([wanted[1], wanted[2]], abs=1e-12)
    assert stops[0] > max(case.sample for case in first_run(cases))
    assert stops[1] + mode.RUN_OFFSET > max(case.sample for case in cases)


def test_deck_appends_the_open_run_at_the_offset():
    assert float(re.search(r"^let shifted = time \+ (\S+)$", DECK, re.M).group(1)) == mode.RUN_OFFSET
    order = [DECK.index(text) for text in ("wrdata mode.txt", "alterparam iref_on=0", "reset",
                                           "setscale shifted", "unset wr_vecnames", "set appendwrite")]
    assert order == sorted(order)
    assert DECK.count("wrdata mode.txt") == 2
    assert "$ROOT/build/stim/mode.inc" in DECK


def test_two_run_table_is_read_as_one(tmp_path):
    table = read_table(CASES / "mode_two_runs.txt")
    expected = [(16e-9, 0xFFFF), (26e-9, 0x5555), (mode.RUN_OFFSET + 16e-9, 0x0000)]
    assert pattern_check.compare(table, expected, 1.2) == (0, 48)
    late = [(16e-9, 0xFFFF), (26e-9, 0x5555), (mode.RUN_OFFSET + 16e-9, 0x0001)]
    assert pattern_check.compare(table, late, 1.2) == (1, 48)


def test_second_header_in_the_table_fails():
    with pytest.raises(WaveformError, match="not a number"):
        read_table(CASES / "mode_second_header.txt")
