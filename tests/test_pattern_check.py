# ==============================================================================
# test_pattern_check.py   Known answers of the pattern comparison
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import pattern
import pattern_check
from stimulus import PERIOD
from waveforms import WaveformError, read_table

CASES = ROOT / "tests" / "cases"
VDD = 1.2
NS = 1e-9


def write_table(path, rows):
    names = ["time"] + [f"v(match{bit})" for bit in range(16)]
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def steps(vectors, period=10e-9, rise=0.2e-9):
    """MATCH levels that change to vectors[k] at 5 ns + k periods."""
    rows, previous = [], 0
    for k, vector in enumerate(vectors):
        start = k * period + 5e-9
        rows.append([start] + [VDD * ((previous >> b) & 1) for b in range(16)])
        rows.append([start + rise] + [VDD * ((vector >> b) & 1) for b in range(16)])
        previous = vector
    rows.insert(0, [0.0] + [0.0] * 16)
    rows.append([len(vectors) * period + 5e-9] + [VDD * ((previous >> b) & 1) for b in range(16)])
    return rows


def test_exact_vectors_give_no_wrong_bit(tmp_path):
    vectors = [0xFFFE, 0x0001, 0xA5A5]
    write_table(tmp_path / "t.txt", steps(vectors))
    expected = [(k * 10e-9 + 9e-9, v) for k, v in enumerate(vectors)]
    assert pattern_check.compare(read_table(tmp_path / "t.txt"), expected, VDD) == (0, 48)


def test_two_flipped_bits_are_counted(tmp_path):
    seen = [0xFFFE, 0x0001 ^ 0x8000, 0xA5A5 ^ 0x0010]
    write_table(tmp_path / "t.txt", steps(seen))
    expected = [(k * 10e-9 + 9e-9, v) for k, v in enumerate([0xFFFE, 0x0001, 0xA5A5])]
    assert pattern_check.compare(read_table(tmp_path / "t.txt"), expected, VDD) == (2, 48)


def test_output_that_settles_after_the_sample_is_wrong(tmp_path):
    write_table(tmp_path / "t.txt", steps([0x0000, 0xFFFF]))
    late = [(1e-9 + 10e-9 + 4.9e-9, 0xFFFF)]
    early = [(1e-9 + 10e-9 + 4.0e-9, 0xFFFF)]
    assert pattern_check.compare(read_table(tmp_path / "t.txt"), late, VDD)[0] == 0
    assert pattern_check.compare(read_table(tmp_path / "t.txt"), early, VDD)[0] == 16


def test_half_supply_threshold(tmp_path):
    rows = [[0.0] + [0.55] * 16, [1e-9] + [0.65] * 16]
    write_table(tmp_path / "t.txt", rows)
    table = read_table(tmp_path / "t.txt")
    assert pattern_check.compare(table, [(0.0, 0x0000)], VDD) == (0, 16)
    assert pattern_check.compare(table, [(1e-9, 0xFFFF)], VDD) == (0, 16)


def test_pattern_expects_fifteen_matches_each_search():
    _, samples, _, _ = pattern.build()
    assert len(samples) == 16
    for j, (_, vector) in enumerate(samples):
        assert vector == 0xFFFF ^ (1 << j)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["pattern_garbled.txt", "pattern_short_row.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(WaveformError):
        read_table(CASES / name)


def test_sample_outside_record_fails(tmp_path):
    write_table(tmp_path / "t.txt", steps([0x1234]))
    with pytest.raises(WaveformError, match="outside"):
        pattern_check.compare(read_table(tmp_path / "t.txt"), [(1.0, 0x1234)], VDD)


def test_garbled_expected_file_fails(tmp_path):
    (tmp_path / "e.txt").write_text("1e-9 zz12\n")
    with pytest.raises(WaveformError):
        pattern_check.read_expected(tmp_path / "e.txt")


# ------------------------------------------------------------------------------
# Pattern stimulus
# ------------------------------------------------------------------------------

def test_writes_keep_their_order_and_complementary_neighbours():
    _, _, writes, _ = pattern.build()
    assert [address for _, _, address in writes] == pattern.WRITE_ORDER
    for first, second in ((7, 8), (15, 0)):
        assert pattern.WRITE_ORDER.index(second) == pattern.WRITE_ORDER.index(first) + 1
        assert pattern.stored(first)[0] ^ pattern.stored(second)[0] == 0xFFFF


def test_write_cycles_follow_each_other_before_the_searches():
    stim, samples, writes, _ = pattern.build()
    for (start, stop, _), (next_start, _, _) in zip(writes, writes[1:]):
        assert stop - start == pytest.approx(PERIOD, abs=1e-15)
        assert next_start == stop
    # the first write is taken at the edge after the one that launches it
    assert writes[0][0] == pytest.approx(stim.edge(pattern.BIAS_ON_CYCLE + 1), abs=1e-15)
    assert writes[-1][1] < samples[0][0]


# ------------------------------------------------------------------------------
# Unaddressed word lines
# ------------------------------------------------------------------------------

def write_lines(path, rows):
    names = ["time"] + [f"v(xdut.wl{line})" for line in range(16)]
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def word_lines(cycles, period=5 * NS):
    """Word lines over write cycles, each cycle a dict of line to level at mid-cycle."""
    rows = [[0.0] + [0.0] * 16]
    for k, levels in enumerate(cycles):
        mid = [0.0] * 16
        for line, level in levels.items():
            mid[line] = level
        rows.append([k * period + 1 * NS] + [0.0] * 16)
        rows.append([k * period + 2 * NS] + mid)
        rows.append([k * period + 4 * NS] + [0.0] * 16)
    rows.append([len(cycles) * period + 1 * NS] + [0.0] * 16)
    return rows


def cycles_of(addresses, period=5 * NS):
    return [(k * period + 0.5 * NS, (k + 1) * period + 0.5 * NS, a) for k, a in enumerate(addresses)]


def test_addressed_line_is_left_out(tmp_path):
    write_lines(tmp_path / "t.txt", word_lines([{7: VDD}, {8: VDD}]))
    table = read_table(tmp_path / "t.txt")
    assert pattern_check.unaddressed_peak(table, cycles_of([7, 8])) == 0.0


def test_known_glitch_on_a_neighbour(tmp_path):
    write_lines(tmp_path / "t.txt", word_lines([{7: VDD, 8: 0.12}, {8: VDD}]))
    table = read_table(tmp_path / "t.txt")
    assert pattern_check.unaddressed_peak(table, cycles_of([7, 8])) == pytest.approx(0.12, abs=1e-6)
    peaks = pattern_check.word_line_peaks(table, cycles_of([7, 8]))
    assert [(address, line) for _, address, line, _ in peaks][0] == (7, 8)


def test_line_left_open_into_the_next_write_is_caught(tmp_path):
    rows = word_lines([{7: VDD}, {8: VDD}])
    # word line 7 stays at VDD until 1 ns into the cycle of address 8
    for row in rows:
        if 2 * NS <= row[0] <= 6 * NS:
            row[8] = VDD
    write_lines(tmp_path / "t.txt", rows)
    table = read_table(tmp_path / "t.txt")
    assert pattern_check.unaddressed_peak(table, cycles_of([7, 8])) == pytest.approx(VDD, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.05, 0.15), (0.15, 0.05)])
def test_worst_cycle_is_picked_in_either_order(tmp_path, first, second):
    write_lines(tmp_path / "t.txt", word_lines([{15: VDD, 3: first}, {0: VDD, 9: second}]))
    table = read_table(tmp_path / "t.txt")
    assert pattern_check.unaddressed_peak(table, cycles_of([15, 0])) == pytest.approx(0.15, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.04, 0.11), (0.11, 0.04)])
def test_worst_line_is_picked_in_either_order(tmp_path, first, second):
    write_lines(tmp_path / "t.txt", word_lines([{15: VDD, 1: first, 14: second}]))
    table = read_table(tmp_path / "t.txt")
    assert pattern_check.unaddressed_peak(table, cycles_of([15])) == pytest.approx(0.11, abs=1e-6)


def test_missing_word_line_fails(tmp_path):
    rows = word_lines([{7: VDD}])
    names = ["time"] + [f"v(xdut.wl{line})" for line in range(16) if line != 5]
    lines = [" ".join(names)] + [" ".join(f"{v:.6e}" for k, v in enumerate(row) if k != 6) for row in rows]
    (tmp_path / "t.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match=r"no column v\(xdut\.wl5\)"):
        pattern_check.unaddressed_peak(read_table(tmp_path / "t.txt"), cycles_of([7]))


@pytest.mark.parametrize("text", ["1e-9 2e-9\n", "2e-9 1e-9 3\n", "1e-9 2e-9 16\n", "1e-9 2e-9 x\n", "# none\n"])
def test_garbled_write_cycles_fail(tmp_path, text):
    (tmp_path / "w.txt").write_text(text)
    with pytest.raises(WaveformError):
        pattern_check.read_writes(tmp_path / "w.txt")


def test_write_cycle_outside_the_record_fails(tmp_path):
    write_lines(tmp_path / "t.txt", word_lines([{7: VDD}]))
    with pytest.raises(WaveformError, match="outside"):
        pattern_check.unaddressed_peak(read_table(tmp_path / "t.txt"), [(1e-6, 2e-6, 7)])


def test_bench_run_prints_the_word_line_figure(tmp_path, monkeypatch, capsys):
    stim = tmp_path / "build" / "stim"
    stim.mkdir(parents=True)
    (stim / "pattern_expect.txt").write_text("3e-9 0000\n")
    (stim / "pattern_writes.txt").write_text("0.5e-9 5.5e-9 7\n")
    rows = word_lines([{7: VDD, 2: 0.07}])
    names = ["time"] + [f"v(match{bit})" for bit in range(16)] + [f"v(xdut.wl{line})" for line in range(16)]
    lines = [" ".join(names)] + [" ".join(f"{v:.6e}" for v in row[:1] + [0.0] * 16 + row[1:]) for row in rows]
    (tmp_path / "pattern.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    pattern_check.main(["pattern", "--word-lines"])
    assert capsys.readouterr().out.split("\n")[:3] == ["wrong_bits = 0", "checked_bits = 16", "wl_unaddressed_v = 0.07"]
    pattern_check.main(["pattern"])
    assert "wl_unaddressed_v" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Search time of every search
# ------------------------------------------------------------------------------

def clocked(vectors, delays, period=10e-9, first=5e-9, step=20e-12):
    """Columns with CLK rising at first + k periods and MATCH changing to
    vectors[k] delays[k] after that edge (bit 0 of each delays entry, given
    as {bit: delay}, default 1 ns), on a fine grid."""
    stop = first + len(vectors) * period + 1e-9
    time = [k * step for k in range(int(round(stop / step)) + 1)]
    columns = {"time": time}
    columns["v(clk)"] = [VDD if any(0 <= t - (first + k * period) < period / 2 for k in range(len(vectors))) else 0.0
                         for t in time]
    for bit in range(16):
        levels = []
        for t in time:
            level = 0
            for k, vector in enumerate(vectors):
                if t >= first + k * period + delays[k].get(bit, 1e-9):
                    level = (vector >> bit) & 1
            levels.append(VDD * level)
        columns[f"v(match{bit})"] = levels
    return columns


def test_slowest_search_known_answer():
    columns = clocked([0xFFFE, 0xFFFD], [{}, {0: 2.7e-9}])
    searches = [(5e-9, 15e-9, 0xFFFE), (15e-9, 25e-9, 0xFFFD)]
    assert pattern_check.slowest_search(columns, searches, VDD) == pytest.approx(2.7e-9, abs=25e-12)


@pytest.mark.parametrize("late", [0, 1])
def test_slowest_search_found_in_either_order(late):
    # bit 5 rises in the first search, bit 0 in the second
    delays = [{5: 1.4e-9}, {0: 1.4e-9}]
    delays[late] = {(5, 0)[late]: 2.9e-9}
    columns = clocked([0xFFFE, 0xFFFD], delays)
    searches = [(5e-9, 15e-9, 0xFFFE), (15e-9, 25e-9, 0xFFFD)]
    assert pattern_check.slowest_search(columns, searches, VDD) == pytest.approx(2.9e-9, abs=25e-12)


def test_wrong_output_is_not_timed():
    # bit 3 should fall in the second search but never does
    columns = clocked([0xFFFE, 0xFFFE], [{}, {}])
    searches = [(5e-9, 15e-9, 0xFFFE), (15e-9, 25e-9, 0xFFF6)]
    assert pattern_check.slowest_search(columns, searches, VDD) == pytest.approx(1.0e-9, abs=25e-12)


def test_timed_run_without_clock_fails(tmp_path, monkeypatch):
    stim = tmp_path / "build" / "stim"
    stim.mkdir(parents=True)
    (stim / "pattern_expect.txt").write_text("14e-9 fffe\n")
    (stim / "pattern_timed.txt").write_text("5e-9 15e-9 fffe\n")
    columns = clocked([0xFFFE], [{}])
    del columns["v(clk)"]
    names = list(columns)
    rows = zip(*columns.values())
    (tmp_path / "pattern.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row)
                                                                           for row in rows) + "\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(WaveformError, match=r"no column v\(clk\)"):
        pattern_check.main(["pattern", "--timed"])


def test_garbled_timed_searches_fail(tmp_path):
    (tmp_path / "timed.txt").write_text("5e-9 15e-9\n")
    with pytest.raises(WaveformError, match="expected"):
        pattern_check.read_searches(tmp_path / "timed.txt")
