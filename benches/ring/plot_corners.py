# ════════════════════════════════════════════════════════════════════════════
#  plot_corners.py        ring tuning curves at three corners
# ════════════════════════════════════════════════════════════════════════════
"""plot_corners.py PNG TT_PARAMS SS_PARAMS FF_PARAMS

Reads the params.json tables that the blocks bench writes and draws fine
codes 0, 512 and 1023 of each corner against the band code.
"""

import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                   # noqa: E402
from matplotlib import ticker                     # noqa: E402

COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
STYLES = {0: ":", 512: "-", 1023: "--"}
TICKS_GHZ = (1, 2, 3, 4, 5, 6, 8, 10)
AXIS_GHZ = (1.0, 12.0)
OUTPUT_GHZ = (3.5, 4.5)


def read(path):
    with open(path) as handle:
        data = json.load(handle)
    table = {}
    for point in data.get("ring") or []:
        table.setdefault(int(point["code"]), []).append((int(point["band"]),
                                                         float(point["f_hz"]) / 1e9))
    if 512 not in table:
        raise SystemExit(f"plot_corners.py: no ring points at code 512 in {path}")
    return {code: sorted(points) for code, points in table.items()}


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__)
    png, paths = argv[1], dict(zip(("tt", "ss", "ff"), argv[2:]))
    fig, axis = plt.subplots(figsize=(6, 4))
    low, high = AXIS_GHZ
    for corner, path in paths.items():
        table = read(path)
        for code, style in STYLES.items():
            if code not in table:
                continue
            bands, freqs = zip(*table[code])
            axis.plot(bands, freqs, style, marker="o", markersize=2, color=COLOURS[corner],
                      label=f"{corner}, fine {code}")
            low, high = min(low, 0.95 * min(freqs)), max(high, 1.05 * max(freqs))
    axis.axhspan(*OUTPUT_GHZ, color="0.9", label="output, 3.5 to 4.5 GHz")

    # plain GHz labels on the log axis
    axis.set_yscale("log")
    axis.set_ylim(low, high)
    axis.yaxis.set_major_locator(ticker.FixedLocator(TICKS_GHZ))
    axis.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_xlabel("band code")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title("ring in the core at three corners (schematic, blocks bench)", fontsize=9)
    axis.legend(fontsize=6, ncol=3)
    axis.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
