# ==============================================================================
# pattern_check.py   Compare sampled MATCH vectors with the pattern
# ==============================================================================
"""Prints wrong_bits and checked_bits for a pattern or mode run.

Usage: pattern_check.py [BENCH [--word-lines] [--timed] | TABLE EXPECTED VDD];
with a bench name (default pattern) it reads $SIGNOFF_DIR/BENCH.txt,
build/stim/BENCH_expect.txt and $SIGNOFF_VDD. With --word-lines it also reads
the write cycles from build/stim/BENCH_writes.txt and prints
wl_unaddressed_v, the highest word line other than the addressed one in any
write cycle. With --timed it reads the searches of build/stim/BENCH_timed.txt
and prints search_ns, the slowest output edge after CLK over all of them. With "show TABLE EXPECTED VDD" it lists every vector read, and
with "show-word-lines TABLE WRITES" the highest other line of each write.
"""
import bisect
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from search_measure import read_expected as read_searches
from search_measure import search_times
from waveforms import WaveformError, column, read_rows, read_table, sample

WIDTH = 16
SAMPLE_BEFORE_EDGE = 1e-9
FLAGS = ("--word-lines", "--timed")


def expected_row(fields):
    time, vector = fields
    return float(time), int(vector, 16)


def read_expected(path):
    """Sample times and expected MATCH[15:0]."""
    return read_rows(path, expected_row, "time hex", "expected vectors")


def write_row(fields):
    start, stop, address = fields
    start, stop, address = float(start), float(stop), int(address)
    if not (start < stop and 0 <= address < WIDTH):
        raise ValueError
    return start, stop, address


def read_writes(path):
    """Write cycles as (start, stop, address)."""
    return read_rows(path, write_row, "start stop address", "write cycles")


def word_line_peaks(columns, writes):
    """Highest other word line of each write cycle, as (start, address, line, volts)."""
    time = next(iter(columns.values()))
    lines = {line: column(columns, f"v(xdut.wl{line})") for line in range(WIDTH)}
    rows = []
    for start, stop, address in writes:
        first = bisect.bisect_left(time, start)
        last = bisect.bisect_right(time, stop)
        worst = None
        for line, values in lines.items():
            if line == address:
                continue
            peak = max([sample(time, values, start), sample(time, values, stop)] + values[first:last])
            if worst is None or peak > worst[1]:
                worst = (line, peak)
        rows.append((start, address) + worst)
    return rows


def unaddressed_peak(columns, writes):
    return max(volts for _, _, _, volts in word_line_peaks(columns, writes))


def seen_vectors(columns, expected, vdd):
    """MATCH[15:0] read at each sample time, as (time, expected, seen)."""
    time = next(iter(columns.values()))
    rows = []
    for at, vector in expected:
        seen = 0
        for bit in range(WIDTH):
            if sample(time, column(columns, f"v(match{bit})"), at) > vdd / 2:
                seen |= 1 << bit
        rows.append((at, vector, seen))
    return rows


def compare(columns, expected, vdd):
    wrong = 0
    rows = seen_vectors(columns, expected, vdd)
    for _, vector, seen in rows:
        wrong += bin(vector ^ seen).count("1")
    return wrong, WIDTH * len(rows)


def show(argv):
    table, expected_path, vdd = argv[0], argv[1], float(argv[2])
    print("  time ns   expected   MATCH[15:0]")
    for at, vector, seen in seen_vectors(read_table(table), read_expected(expected_path), vdd):
        flag = "" if seen == vector else "   wrong"
        print(f"{at * 1e9:9.1f}   {vector:04x}       {seen:04x}{flag}")


def show_word_lines(table, writes_path):
    print("  start ns   address   highest other line   volts")
    for start, address, line, volts in word_line_peaks(read_table(table), read_writes(writes_path)):
        print(f"{start * 1e9:9.1f}   {address:7d}   {line:18d}   {volts:.4f}")


def main(argv):
    if len(argv) == 4 and argv[0] == "show":
        show(argv[1:])
        return
    if len(argv) == 3 and argv[0] == "show-word-lines":
        show_word_lines(argv[1], argv[2])
        return
    writes_path = timed_path = None
    if len(argv) == 3 and argv[1] not in FLAGS:
        table, expected_path, vdd = argv[0], argv[1], float(argv[2])
    elif len(argv) <= 3 and all(flag in FLAGS for flag in argv[1:]) and len(set(argv[1:])) == len(argv[1:]):
        bench = argv[0] if argv else "pattern"
        run = os.environ.get("SIGNOFF_DIR")
        vdd = os.environ.get("SIGNOFF_VDD")
        if not run or not vdd:
            raise WaveformError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        table, expected_path, vdd = os.path.join(run, f"{bench}.txt"), f"build/stim/{bench}_expect.txt", float(vdd)
        if "--word-lines" in argv:
            writes_path = f"build/stim/{bench}_writes.txt"
        if "--timed" in argv:
            timed_path = f"build/stim/{bench}_timed.txt"
    else:
        raise WaveformError("usage: pattern_check.py [BENCH [--word-lines] [--timed] | TABLE EXPECTED VDD]")
    columns = read_table(table)
    wrong, checked = compare(columns, read_expected(expected_path), vdd)
    print(f"wrong_bits = {wrong}")
    print(f"checked_bits = {checked}")
    if writes_path:
        print(f"wl_unaddressed_v = {unaddressed_peak(columns, read_writes(writes_path)):.4g}")
    if timed_path:
        print(f"search_ns = {slowest_search(columns, read_searches(timed_path), vdd) * 1e9:.4f}")


def slowest_search(columns, searches, vdd):
    """Slowest MATCH edge after CLK (s) over the timed searches. An output
    that ends a search at the wrong value is a wrong bit and is not timed."""
    return max(search_times(columns, searches, vdd, strict=False, settled_before=SAMPLE_BEFORE_EDGE))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WaveformError as error:
        print(f"pattern_check: {error}", file=sys.stderr)
        sys.exit(1)
