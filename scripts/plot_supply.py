# ==============================================================================
# plot_supply.py     VDDML current of the search bench around each search
# ==============================================================================
"""Usage: plot_supply.py TABLE EXPECTED PNG

Plots the VDDML supply current and CLK of a search run (its search.txt and
build/stim/search_expect.txt) over the three searches.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from search_measure import read_expected
from waveforms import WaveformError, column, read_table


def main(argv):
    if len(argv) != 3:
        raise WaveformError("usage: plot_supply.py TABLE EXPECTED PNG")
    columns = read_table(argv[0])
    searches = read_expected(argv[1])
    time = next(iter(columns.values()))
    current = [-value * 1e6 for value in column(columns, "i(vvddml)")]
    clock = column(columns, "v(clk)")
    start, stop = searches[0][0] - 1e-9, searches[-1][1]
    keep = [k for k, t in enumerate(time) if start <= t <= stop]
    if len(keep) < 3:
        raise WaveformError("too few samples over the searches")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), height_ratios=[3, 1])
    top.plot([time[k] * 1e9 for k in keep], [current[k] for k in keep], linewidth=0.8)
    top.set_ylabel("VDDML current (uA)")
    top.grid(alpha=0.3)
    for edge, _, vector in searches:
        top.annotate(f"{vector:04x}", (edge * 1e9 + 0.3, max(current[k] for k in keep)), fontsize=8, va="top")
    bottom.plot([time[k] * 1e9 for k in keep], [clock[k] for k in keep], linewidth=0.8, color="gray")
    bottom.set_ylabel("CLK (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WaveformError as error:
        print(f"plot_supply: {error}", file=sys.stderr)
        sys.exit(1)
