# ==============================================================================
# waveforms.py       Read ngspice wrdata tables and sample them
# ==============================================================================
import math
import os
import sys
from pathlib import Path


class WaveformError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not increase")
    return columns


def sample(time, values, at):
    """Linear interpolation of values at time at, inside the record only."""
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"sample at {at:.4e} s lies outside {time[0]:.4e} to {time[-1]:.4e} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (at - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def crossing(time, values, level, start, stop, rising):
    """First crossing of level between start and stop, linearly interpolated."""
    for k in range(1, len(time)):
        if time[k] < start or time[k - 1] > stop:
            continue
        a, b = values[k - 1] - level, values[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            t = time[k - 1] + (time[k] - time[k - 1]) * a / (a - b)
            if start <= t <= stop:
                return t
    return None


def column(columns, name):
    if name not in columns:
        raise WaveformError(f"no column {name}")
    return columns[name]


def read_rows(path, parse, shape, what):
    """Rows of a small table written by a stimulus script.

    Blank lines and lines starting with # are skipped; parse turns the fields
    of every other line into a row and raises ValueError for a garbled one.
    shape names the expected fields in the error, what the rows when there
    are none.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            rows.append(parse(line.split()))
        except ValueError:
            raise WaveformError(f"{path}:{number}: expected '{shape}', got {line!r}") from None
    if not rows:
        raise WaveformError(f"{path}: no {what}")
    return rows


def bench_script(name, table, write, measure, argv=None):
    """Command line of a bench script: 'measure [TABLE]' prints the figures of
    TABLE (by default $SIGNOFF_DIR/table), anything else writes the stimulus
    to the folder given (by default build/stim). A waveform fault exits non-zero."""
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["measure"]:
        path = argv[1] if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / table
        try:
            measure(path)
        except WaveformError as error:
            sys.exit(f"{name}: {error}")
    else:
        write(argv[0] if argv else "build/stim")
