# ════════════════════════════════════════════════════════════════════════════
#  plot_corners.py        ring tuning curves at three corners
# ════════════════════════════════════════════════════════════════════════════
"""plot_corners.py PNG TT_CSV SS_CSV FF_CSV

Reads the tuning.csv files that tuning.py writes and draws fine codes 0 and
1023 of each corner against the band code.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                   # noqa: E402

COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


def read(path):
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            table.setdefault(int(row["code"]), []).append((int(row["band"]), float(row["f_ghz"])))
    if not table:
        raise SystemExit(f"plot_corners.py: no rows in {path}")
    return {code: sorted(points) for code, points in table.items()}


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__)
    png, paths = argv[1], dict(zip(("tt", "ss", "ff"), argv[2:]))
    fig, axis = plt.subplots(figsize=(6, 4))
    for corner, path in paths.items():
        table = read(path)
        low, high = min(table), max(table)
        for code, style in ((low, "--"), (high, "-")):
            bands, freqs = zip(*table[code])
            axis.plot(bands, freqs, style, marker="o", markersize=3, color=COLOURS[corner],
                      label=f"{corner}, fine {code}")
    axis.axhspan(3.5, 4.5, color="0.9")
    axis.set_yscale("log")
    axis.set_xlabel("band code")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title("ring tuning in the core at three corners (schematic)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
