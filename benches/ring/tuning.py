# ════════════════════════════════════════════════════════════════════════════
#  tuning.py              ring coverage over band and fine code in the core
# ════════════════════════════════════════════════════════════════════════════
"""tuning.py [--corner tt] [--at temp=-40] [--bands 0,127] [--codes 0,512,1023]"""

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


def override(folder, settings):
    """Rewrite the corner header for a crossing (temp, vdd or a parameter)."""
    path = folder / "corner.spice"
    text = path.read_text()
    for name, value in settings.items():
        if name == "temp":
            text, count = re.subn(r"(?m)^\.temp .*$", f".temp {value}", text)
        else:
            text, count = re.subn(rf"(?m)^\.param {name}=.*$", f".param {name}={value}", text)
        if count != 1:
            raise spicerun.SpiceError(f"{name} is not set once in {path}")
    path.write_text(text)


def one_band(deck, rundir, corner, settings, band, codes):
    folder = spicerun.prepare(rundir / f"band{band}", corner)
    override(folder, settings)
    text = re.sub(r"set bandlist = \(.*\)", f"set bandlist = ( {band} )", deck)
    text = re.sub(r"set codelist = \(.*\)", "set codelist = ( " + " ".join(map(str, codes)) + " )", text)
    path = folder / "ring.sp"
    path.write_text(text)
    values = spicerun.measures(spicerun.run(path, folder))
    rows = {}
    for code in codes:
        rows[code] = {name: values[f"{name}_b{band}_c{code}_{unit}"]
                      for name, unit in (("f", "ghz"), ("p", "uw"), ("dinj", "ps"), ("dstage", "ps"))}
    return rows


def figures(table, codes):
    """Coverage figures from a table of band -> code -> results."""
    bands = sorted(table)
    for band in bands:
        for code in codes:
            value = table[band][code]["f"]
            if not value > 0 or value == float("inf"):
                raise ValueError(f"band {band} code {code}: frequency {value!r}")
    out = {}
    low, high = bands[0], bands[-1]
    if 512 in codes:
        out["coarse_range"] = table[low][512]["f"] / table[high][512]["f"]
    if {0, 512, 1023} <= set(codes):
        spans = [(100 * (table[b][0]["f"] / table[b][512]["f"] - 1),
                  100 * (table[b][1023]["f"] / table[b][512]["f"] - 1)) for b in bands]
        out["fine_minus_pct"] = max(s[0] for s in spans)
        out["fine_plus_pct"] = min(s[1] for s in spans)
    # band steps in period, against the mean step from band 0 to band 127
    mid = 512 if 512 in codes else codes[0]
    pairs = [b for b in bands if b + 1 in table]
    if pairs and 0 in table and 127 in table:
        period = {b: 1 / table[b][mid]["f"] for b in bands}
        mean = (period[127] - period[0]) / 127
        ratios = {b: (period[b + 1] - period[b]) / mean for b in pairs}
        out["step_ratio_min"] = min(ratios.values())
        out["step_ratio_max"] = max(ratios.values())
        out["step_worst_band"] = max(ratios, key=lambda b: abs(ratios[b] - 1))
        out["step_pct_max"] = max(100 * (period[b + 1] / period[b] - 1) for b in pairs)
    out["power_uw_max"] = max(table[b][c]["p"] for b in bands for c in codes)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[],
                        help="name=value[,name=value] for a crossing (temp, vdd, rscale, cscale, wire)")
    parser.add_argument("--bands", default=",".join(map(str, BANDS)))
    parser.add_argument("--codes", default=",".join(map(str, CODES)))
    parser.add_argument("--rundir", default=str(ROOT / "build" / "tuning"))
    parser.add_argument("--plot")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    settings = {}
    for item in args.at:
        for pair in item.split(","):
            name, value = pair.split("=")
            settings[name.strip()] = value.strip()
    bands = [int(b) for b in args.bands.split(",")]
    codes = [int(c) for c in args.codes.split(",")]
    deck = (ROOT / "benches" / "ring" / "ring.sp").read_text()
    rundir = Path(args.rundir)

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda b: one_band(deck, rundir, args.corner, settings, b, codes),
                                bands))
    table = dict(zip(bands, results))

    label = args.corner + "".join(f" {k}={v}" for k, v in settings.items())
    print(f"# {label}")
    with open(rundir / "tuning.csv", "w") as handle:
        handle.write("band,code,f_ghz,power_uw,dinj_ps,dstage_ps\n")
        for band in bands:
            for code in codes:
                row = table[band][code]
                handle.write(f"{band},{code},{row['f']:.5f},{row['p']:.1f},"
                             f"{row['dinj']:.2f},{row['dstage']:.2f}\n")
                print(f"band {band:3d} code {code:4d}: {row['f']:.4f} GHz  {row['p']:7.1f} uW  "
                      f"inj {row['dinj']:5.1f} ps  stage {row['dstage']:5.1f} ps")
    for name, value in figures(table, codes).items():
        print(f"{name} = {value:.4g}")

    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, axis = plt.subplots(figsize=(6, 4))
        for code in codes:
            axis.plot(bands, [table[b][code]["f"] for b in bands], "o-", label=f"fine {code}")
        axis.axhspan(3.5, 4.5, color="0.9")
        axis.set_xlabel("band code")
        axis.set_ylabel("ring frequency (GHz)")
        axis.set_title(f"ring tuning in the core, {label}")
        axis.legend()
        axis.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(args.plot, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
