# ════════════════════════════════════════════════════════════════════════════
#  run.py                 injection transfer sweep over reference offset
# ════════════════════════════════════════════════════════════════════════════
"""run.py [--corner tt] [--rundir DIR] [--jobs 2] [--reuse]

With --reuse the table is rebuilt from the logs already in the run folders.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import spicerun                                   # noqa: E402

OFFSETS = [round(-0.45 + 0.05 * k, 2) for k in range(19)]

# The reference edge is captured when it makes j rise and p0 falls after it,
# both by the same delays as at zero offset within this share of a UI.
CAPTURE_TOL_UI = 0.02


def simulate(deck, folder, corner, reuse=False):
    if reuse:
        return spicerun.measures((Path(folder) / "injection.log").read_text())
    folder = spicerun.prepare(folder, corner)
    path = folder / "injection.sp"
    path.write_text(deck)
    return spicerun.measures(spicerun.run(path, folder))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir", default=str(ROOT / "build" / "inj"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true")
    args = parser.parse_args()
    rundir = Path(args.rundir)
    deck = (ROOT / "benches" / "injection" / "injection.sp").read_text()
    tdel = float(re.search(r"(?m)^\.param tdel=(\S+)n", deck).group(1)) * 1e-9

    # free-running edges
    free = simulate(deck, rundir / "free", args.corner, args.reuse)
    ta = free["ta_ns"] * 1e-9
    ui = free["period_ps"] * 1e-12
    print(f"free run: {free['freq_ghz']:.4f} GHz, UI {free['period_ps']:.2f} ps, "
          f"A rises at {free['ta_ns']:.4f} ns, receiver delay {free['rx_ps']:.2f} ps")

    # one injected window per offset, the reference train shifted as a whole
    def one_offset(x):
        shift = ta + x * ui - free["ref_ns"] * 1e-9
        if tdel + shift < 0:
            raise spicerun.SpiceError(f"reference delay below zero at x = {x}")
        text = spicerun.set_params(deck, inject=1, tdel=f"{tdel + shift:.6e}",
                          tafree=f"{ta:.6e}", ui=f"{ui:.6e}", tstop=f"{ta + 1.4e-9:.6e}")
        return simulate(text, rundir / f"x{x:+.2f}", args.corner, args.reuse)

    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(one_offset, OFFSETS))

    # capture test against the zero-offset delays
    tol_ps = CAPTURE_TOL_UI * ui * 1e12
    for row in rows:
        made = row["j_low"] > 0 and row["j_fall_ns"] < row["ref_ns"]
        row["ref_to_j_ps"] = (row["j_rise_ns"] - row["ref_ns"]) * 1e3 if made else float("nan")
        row["j_to_p0_ps"] = (row["p0_fall_ns"] - row["j_rise_ns"]) * 1e3 if made else float("nan")
    centre = rows[OFFSETS.index(0.0)]
    for row in rows:
        row["ref_made_j"] = int(abs(row["ref_to_j_ps"] - centre["ref_to_j_ps"]) <= tol_ps)
        row["captured"] = int(row["ref_made_j"]
                              and abs(row["edge_ref_ps"] - centre["edge_ref_ps"]) <= tol_ps)

    columns = ["x_set_ui", "x_ui", "edge_ui", "edge_ref_ps", "ref_to_j_ps", "j_to_p0_ps",
               "ref_made_j", "captured", "q", "noedge", "a_shift_ps"]
    with open(rundir / "injection.csv", "w") as handle:
        handle.write(",".join(columns) + "\n")
        for x, row in zip(OFFSETS, rows):
            row["x_set_ui"] = x
            handle.write(",".join(f"{row[c]:.4f}" for c in columns) + "\n")

    print(f"{'x set':>6} {'x':>7} {'edge-A':>7} {'edge-ref':>9} {'ref-j':>7} {'j-p0':>6}"
          f" {'by j':>5} {'capt':>5} {'q':>2} {'noedge':>6}")
    print(f"{'(UI)':>6} {'(UI)':>7} {'(UI)':>7} {'(ps)':>9} {'(ps)':>7} {'(ps)':>6}")
    for x, row in zip(OFFSETS, rows):
        print(f"{x:+6.2f} {row['x_ui']:+7.3f} {row['edge_ui']:+7.3f} {row['edge_ref_ps']:9.2f}"
              f" {row['ref_to_j_ps']:7.2f} {row['j_to_p0_ps']:6.2f} {row['ref_made_j']:5d}"
              f" {row['captured']:5d}"
              f" {int(row['q']):2d} {int(row['noedge']):6d}")

    # capture range, the run of captured offsets that holds zero
    centre_index = OFFSETS.index(0.0)
    low = high = centre_index
    while low > 0 and rows[low - 1]["captured"]:
        low -= 1
    while high < len(rows) - 1 and rows[high + 1]["captured"]:
        high += 1
    captured = [row["x_ui"] for row in rows[low:high + 1] if row["captured"]]
    shift = max(abs(row["a_shift_ps"]) for row in rows)
    print(f"a_shift_max_ps = {shift:.3f}")
    if captured:
        print(f"capture_min_ui = {min(captured):.3f}")
        print(f"capture_max_ui = {max(captured):.3f}")
    else:
        print("no offset was captured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
