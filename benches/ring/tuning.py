# ════════════════════════════════════════════════════════════════════════════
#  tuning.py              ring tuning curves over band and fine code
# ════════════════════════════════════════════════════════════════════════════
"""tuning.py [--corner tt] [--rundir DIR] [--plot PNG] [--jobs 4]"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import spicerun                                   # noqa: E402

BANDS = [0, 16, 32, 48, 64, 80, 96, 112, 127]
CODES = [0, 512, 1023]


def one_band(deck, rundir, corner, band):
    folder = spicerun.prepare(rundir / f"band{band}", corner)
    text = re.sub(r"set bandlist = \(.*\)", f"set bandlist = ( {band} )", deck)
    path = folder / "ring.sp"
    path.write_text(text)
    values = spicerun.measures(spicerun.run(path, folder))
    return {code: values[f"f_b{band}_c{code}_ghz"] for code in CODES}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir", default=str(ROOT / "build" / "tuning"))
    parser.add_argument("--plot")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    deck = (ROOT / "benches" / "ring" / "ring.sp").read_text()
    rundir = Path(args.rundir)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda b: one_band(deck, rundir, args.corner, b), BANDS))
    table = rundir / "tuning.csv"
    with open(table, "w") as handle:
        handle.write("band," + ",".join(f"code{c}_ghz" for c in CODES) + "\n")
        for band, row in zip(BANDS, results):
            handle.write(f"{band}," + ",".join(f"{row[c]:.5f}" for c in CODES) + "\n")
            print(f"band {band:3d}: " + "  ".join(f"{row[c]:.4f}" for c in CODES) + " GHz")
    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, axis = plt.subplots(figsize=(6, 4))
        for code in CODES:
            axis.plot(BANDS, [row[code] for row in results], "o-", label=f"fine {code}")
        axis.axhspan(3.5, 4.5, color="0.9")
        axis.set_xlabel("band code")
        axis.set_ylabel("ring frequency (GHz)")
        axis.set_title(f"ring tuning, {args.corner} (schematic, benches/ring/ring.sp)")
        axis.legend()
        axis.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(args.plot, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
