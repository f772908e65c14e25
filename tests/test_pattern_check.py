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
from waveforms import WaveformError, read_table

CASES = ROOT / "tests" / "cases"
VDD = 1.2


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
    _, samples, _ = pattern.build()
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
