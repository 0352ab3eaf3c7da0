# ════════════════════════════════════════════════════════════════════════════
#  crossings.py           block benches at the corner crossings
# ════════════════════════════════════════════════════════════════════════════
"""crossings.py [--benches blocks] [--parts ring,dnl,div,window] [--table doc/crossings.rst] [--only NAME]

Runs each bench through `signoff sim` at the four crossings, side by side,
and writes the figures as a table. It is not a sign-off.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/txclock.toml"

# name, corner, --at settings, window sweep mode: the 4.5 GHz mode where the
# bias current is slow and the 3.5 GHz mode where it is fast, the extreme
# modes of the window sweep, one at each crossing
CROSSINGS = [
    ("ss_cold",        "ss", ["temp=-40"],                  "4.5"),
    ("ff_hot_low",     "ff", ["temp=105", "vdd=0.665"],     "3.5"),
    ("ss_fast_rc",     "ss", ["rscale=0.8", "cscale=0.8"],  "3.5"),
    ("ff_slow_rc",     "ff", ["rscale=1.2", "cscale=1.2"],  "4.5"),
]

# figures of the table, in order, with the limit each is read against
FIGURES = [
    ("ring_fmin_ghz",     "GHz", "max 3.5"),
    ("ring_fmax_ghz",     "GHz", "min 4.5"),
    ("band_overlap_pct",  "%",   "min 25"),
    ("fine_span_pct",     "%",   "min 3"),
    ("duty_min_pct",      "%",   "min 45"),
    ("duty_max_pct",      "%",   "max 55"),
    ("dac_dnl_lsb",       "LSB", "max 1"),
    ("delta_min_ps",      "ps",  ""),
    ("delta_max_ps",      "ps",  ""),
    ("div_fmax_ghz",      "GHz", ""),
    ("div_margin_ui",     "UI",  "min 0"),
    ("window_capture_lo_ui", "UI", "max -0.5"),
    ("window_capture_hi_ui", "UI", "min 0.3"),
    ("window_timeout_ui",     "UI", "min 0.3"),
    ("window_timeout_max_ui", "UI", "max 0.5"),
    ("window_w_rise_ui",      "UI", ""),
    ("window_min_half_pct",   "%",  "min 25"),
    ("window_max_half_pct",   "%",  "max 100"),
    ("window_back_periods",   "",   ""),
]

LINE = re.compile(r"(?m)^([A-Za-z_]\w*) = ([-+0-9.eE]+|nan|inf)\s*$")


class CrossingError(RuntimeError):
    pass


def where(corner, settings):
    """signoff's run folder name for a corner and its --at settings."""
    pairs = sorted(s.split("=") for s in settings)
    words = [corner] + [f"{k}_{float(v)}" if k == "temp" else f"{k}_{v}" for k, v in pairs]
    return "_".join(words)


def read_figures(text):
    figures = {name: float(value) for name, value in LINE.findall(text)}
    if not figures:
        raise CrossingError("no figures in the bench's output")
    return figures


def tree_copy(folder):
    """The project's tracked files, so that runs side by side keep their own
    build folders; signoff empties a bench's folder at every run."""
    if folder.exists():
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.split()
    for name in files:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    (folder / ".venv").symlink_to(ROOT / ".venv")
    return folder


def run_one(bench, name, corner, settings, parts, mode):
    tree = tree_copy(ROOT / "build" / "crossings" / bench / name / "tree")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for setting in settings:
        command += ["--at", setting]
    environment = dict(os.environ, BLOCKS_WINDOW_MODES=mode)
    if parts:
        environment["BLOCKS_PARTS"] = parts
    proc = subprocess.run(command, cwd=tree, capture_output=True, text=True, env=environment)
    folder = tree / "build" / "signoff" / f"txclock.sim.{bench}" / "spec" / bench / where(corner, settings)
    log = folder / "command.log"
    if not log.exists():
        # the tree holds this one run, so its only run folder is the one
        found = list(folder.parent.glob("*/command.log"))
        if len(found) == 1:
            log = found[0]
    if not log.exists():
        raise CrossingError(f"{name}: no log at {log} (signoff exit {proc.returncode})\n"
                            f"{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    text = log.read_text()
    keep = ROOT / "build" / "crossings" / bench / name
    keep.mkdir(parents=True, exist_ok=True)
    (keep / "command.log").write_text(text)
    (keep / "signoff.out").write_text(proc.stdout + proc.stderr)
    # signoff exits 1 when a row misses at the crossing; the bench's figures
    # still stand, and the table reads them against their limits
    if proc.returncode not in (0, 1):
        raise CrossingError(f"{name}: signoff sim exit {proc.returncode}, see {keep / 'signoff.out'}")
    return read_figures(text)


def kept(bench, name):
    """Figures of a finished run kept from an earlier call, or None."""
    log = ROOT / "build" / "crossings" / bench / name / "command.log"
    if not log.exists():
        return None
    try:
        return read_figures(log.read_text())
    except CrossingError:
        return None


def table(results, runs, parts):
    lines = [
        ".. generated by benches/crossings/crossings.py; do not edit",
        "",
        "The table gives the blocks bench's figures at the four crossings, "
        f"each from one `signoff sim` run named below with the parts {parts} "
        "(schematic). The window part sweeps one of its two extreme modes at each crossing: "
        + ", ".join(f"{name} {mode} GHz" for name, _, _, mode in CROSSINGS)
        + ". A figure of a part not run reads not run.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Unit",
        "     - Limit",
    ]
    for name, _, _, _ in CROSSINGS:
        lines.append(f"     - {name}")
    for figure, unit, limit in FIGURES:
        lines.append(f"   * - {figure}")
        lines.append(f"     - {unit}")
        lines.append(f"     - {limit}")
        for name, _, _, _ in CROSSINGS:
            value = results.get(name, {}).get(figure)
            lines.append(f"     - {'not run' if value is None else f'{value:.4g}'}")
    lines += ["", "Runs:", ""]
    lines += [f"* {name}: ``{run}``" for name, run in runs.items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", default="blocks")
    parser.add_argument("--table", default=str(ROOT / "doc" / "crossings.rst"))
    parser.add_argument("--parts", default="ring,dnl,div,window",
                        help="parts of the blocks bench, the shortest bench of each block")
    parser.add_argument("--only")
    parser.add_argument("--keep", action="store_true",
                        help="reuse the figures of crossings whose kept log holds them")
    args = parser.parse_args()

    results, runs, failed = {}, {}, []
    for bench in args.benches.split(","):
        chosen = [c for c in CROSSINGS if not args.only or c[0] == args.only]
        for name, corner, settings, mode in chosen:
            runs[name] = " ".join([f"BLOCKS_WINDOW_MODES={mode} signoff sim", CONFIG, bench,
                                   "--corner", corner] + [f"--at {s}" for s in settings])
        if args.keep:
            for name, *_ in chosen:
                figures = kept(bench, name)
                if figures:
                    results.setdefault(name, {}).update(figures)
            chosen = [c for c in chosen if c[0] not in results]
        with ThreadPoolExecutor(max(1, len(chosen))) as pool:
            jobs = {name: pool.submit(run_one, bench, name, corner, settings, args.parts, mode)
                    for name, corner, settings, mode in chosen}
        for name, job in jobs.items():
            try:
                results.setdefault(name, {}).update(job.result())
            except CrossingError as exc:
                print(f"crossings: {exc}", file=sys.stderr)
                failed.append(name)
    Path(args.table).write_text(table(results, runs, args.parts))
    for name in results:
        for figure, value in results[name].items():
            print(f"{name}.{figure} = {value:.6g}")
    if failed:
        print(f"crossings: failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
