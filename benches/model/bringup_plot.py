# ════════════════════════════════════════════════════════════════════════════
#  bringup_plot.py        model lock transient from reset
# ════════════════════════════════════════════════════════════════════════════
"""bringup_plot.py PARAMS PNG [--mode 16] [--rundir DIR]

PARAMS is a parameter table written by the blocks bench.  The C bring-up
runs against the model through the shim, and the band and fine codes that
the logic drives are plotted from reset to lock and 2 us beyond.  The time
at which each step of the bring-up ended is printed, from the first access.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import control, runs, shim, zmodel   # noqa: E402


def step_ends(accesses):
    """(step, end time) from the recorded accesses: each step ends at the
    write that starts the next one, tracking at the read that shows lock."""
    marks = []
    for op, index, value, when in accesses:
        if op == "w" and index == control.CMD and value & control.BAND_SEARCH:
            marks.append(("start-up", when))
        elif op == "w" and index == control.CMD and value & control.GAIN_NORM:
            marks.append(("band search", when))
        elif op == "w" and index == control.CTRL and value & control.TRACK_EN:
            marks.append(("gain normalization", when))
        elif op == "r" and index == control.STATUS and value & control.LOCK:
            marks.append(("tracking to lock", when))
            break
    return marks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("png")
    parser.add_argument("--mode", type=int, default=16, choices=sorted(zmodel.MODES.values()))
    parser.add_argument("--rundir", default=str(ROOT / "build" / "model_plot"))
    args = parser.parse_args()
    divsel = {n: d for d, n in zmodel.MODES.items()}[args.mode]

    params = zmodel.load_params(args.params)
    chip = runs.chip_for(params, divsel)
    run = runs.bringup(chip, divsel, shim.driver(shim.build(args.rundir)))
    if run["lock_s"] is None:
        sys.exit(f"bringup_plot.py: bring-up ended {run['outcome']}")
    runs.track(chip, 500)
    start = run["accesses"][0][3]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = [(h[0] - start) * 1e6 for h in chip.history]
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    top.step(t, [h[1] for h in chip.history], where="post")
    top.set_ylabel("band")
    top.set_title(f"model, C bring-up from reset, {params.corner}, {args.mode * 0.25:g} GHz mode",
                  fontsize=9)
    bottom.step(t, [h[2] for h in chip.history], where="post")
    bottom.axvline(run["lock_s"] * 1e6, color="grey", lw=0.6)
    bottom.text(run["lock_s"] * 1e6, 100, f" lock {run['lock_s'] * 1e6:.1f} us", fontsize=8)
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time from reset release (us)")
    fig.tight_layout()
    fig.savefig(args.png, dpi=80)
    previous = start
    for name, when in step_ends(run["accesses"]):
        print(f"{name:20s} {(when - previous) * 1e6:6.2f} us")
        previous = when
    print(f"lock_us = {run['lock_s'] * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
