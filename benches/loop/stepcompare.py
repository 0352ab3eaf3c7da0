# ════════════════════════════════════════════════════════════════════════════
#  stepcompare.py         loop figures at two largest time steps
# ════════════════════════════════════════════════════════════════════════════
"""stepcompare.py --step 3.5p|tt=3.5p,ss=3.5p,ff=3p [--options 'vntol=1e-5 abstol=1e-10']
                 [--corners tt,ss,ff] [--rundir build/stepcompare] [--processes 3]
                 [--read-only]"""

import argparse
import hashlib
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spicerun                                   # noqa: E402
from model import blocks                          # noqa: E402

# ── Settings ──────────────────────────────────────────────────────────────

# the step each corner runs at today; ff stopped at 2.5 ps beside d_cosim events
BASE = {"tt": "2.5p", "ss": "2.5p", "ff": "2p"}
REFERENCE = "1.25p"
WORST_MODE = "3.5"         # the largest delta at every corner
DELTA_PS = 0.1             # delta may move by this much
SHARE = 0.1                # every other judged figure by under this share of its margin

# judged figures and their limits: (limit, +1 for a maximum, -1 for a minimum)
LIMITS = {
    "spur_dbc":        (-35.0, +1),
    "locked_cycles":   (40.0, -1),
    "lock_ns":         (120.0, +1),
    "power_mw":        (10.0, +1),
    "step_slips":      (0.0, +1),
    "step_missed":     (0.0, +1),
    "step_agree_pct":  (20.0, +1),
    "fstep_agree_pct": (20.0, +1),
}
SHOWN = ("path_delta_ps", "step_peak_error_ps", "step_code_last", "cpu_minutes",
         "mean_step_ps", "free_run_ghz", "free_code", "fine_gain_ppm")


class CompareError(RuntimeError):
    pass


# ── Runs ──────────────────────────────────────────────────────────────────

def corner_steps(text):
    """{corner: step} from 3.5p (every corner) or tt=3.5p,ss=3.5p,ff=3p."""
    if "=" not in text:
        return {corner: text.strip() for corner in BASE}
    steps = {}
    for item in filter(None, text.split(",")):
        corner, _, step = item.partition("=")
        if corner not in BASE or not step.strip():
            raise CompareError(f"{item!r} is not CORNER=STEP with a corner of "
                               f"{', '.join(BASE)}")
        steps[corner] = step.strip()
    missing = sorted(set(BASE) - set(steps))
    if missing:
        raise CompareError(f"no step given for {', '.join(missing)}")
    return steps


def corner_list(text):
    """The corners to run, tt always among them, since the reference runs there."""
    corners = [item.strip() for item in text.split(",") if item.strip()]
    unknown = [corner for corner in corners if corner not in BASE]
    if unknown or "tt" not in corners:
        raise CompareError(f"{text!r}: corners are {', '.join(BASE)}, with tt among them")
    return corners


def runs(step, corners=tuple(BASE)):
    """(corner, modes, step) of every run: all three modes at tt, the worst
    mode at ss and ff where they are among the corners, each at the base and
    the corner's longer step, and the worst mode at tt at the reference step."""
    steps = corner_steps(step)
    plan = [("tt", "3.5,4.0,4.5", BASE["tt"]), ("tt", "3.5,4.0,4.5", steps["tt"])]
    for corner in [c for c in ("ss", "ff") if c in corners]:
        plan += [(corner, WORST_MODE, BASE[corner]), (corner, WORST_MODE, steps[corner])]
    plan.append(("tt", WORST_MODE, REFERENCE))
    return plan


def folder_name(corner, modes, step, options=""):
    name = f"{corner}_{'all' if ',' in modes else modes.replace('.', 'p')}_{step}"
    return name + "".join(f"_{item.replace('=', '')}" for item in options.split())


# every file whose change moves a loop run's figures
SOURCES = ("ip/spice/*.sp", "ip/rtl/*.sv", "benches/loop/*.py", "benches/loop/*.sv",
           "benches/injpath/*.py", "benches/spicerun.py", "model/*.py")


def sources_key(root=ROOT):
    """A digest of the circuits, the logic and the benches that a run uses."""
    digest = hashlib.sha256()
    for pattern in SOURCES:
        for path in sorted(Path(root).glob(pattern)):
            digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def run_one(rundir, corner, modes, step, processes, options=""):
    """One loop run, or none where its folder already holds a finished one
    made from the same sources: the settings name the folder and the
    sources' digest is kept beside its output, so a run is never repeated
    and a run of another circuit is never kept."""
    folder = rundir / folder_name(corner, modes, step, options)
    key = sources_key()
    try:
        read_figures(folder / "loop.out")
        kept = (folder / "sources.sha256").read_text().strip() if (
            folder / "sources.sha256").exists() else None
        if kept == key:
            print(f"* {folder.name}: finished run kept")
            return 0
        print(f"* {folder.name}: finished run of other sources, run again")
    except CompareError:
        pass
    command = [sys.executable, str(ROOT / "benches/loop/loop.py"), "--corner", corner,
               "--modes", modes, "--maxstep", step, "--rundir", str(folder),
               "--processes", str(processes)]
    if options:
        command += ["--options", options]
    if "4.0" not in modes:
        command.append("--no-step")
    output, code = spicerun.run_process(command, ROOT)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop.out").write_text(output)
    (folder / "sources.sha256").write_text(key + "\n")
    return code


def read_figures(path):
    """The figures a loop run printed, or a CompareError naming what is missing."""
    path = Path(path)
    if not path.exists():
        raise CompareError(f"{path}: no output")
    try:
        return blocks.script_figures(path.read_text())
    except blocks.BlocksError as exc:
        raise CompareError(f"{path}: {exc}") from None


# ── Judgement ─────────────────────────────────────────────────────────────

def base_name(name):
    """The limit's name of a figure, spur_dbc for spur_dbc_3p5."""
    for limit in LIMITS:
        if name == limit or name.startswith(limit + "_"):
            return limit
    return None


def judge(base, longer, names):
    """Rows (name, base, longer, change, allowed, held) for the figures in
    names; a figure missing from either run fails its row."""
    rows = []
    for name in names:
        if name not in base or name not in longer:
            rows.append((name, base.get(name, math.nan), longer.get(name, math.nan),
                         math.nan, math.nan, False))
            continue
        change = longer[name] - base[name]
        if name.startswith("delta_ps"):
            allowed = DELTA_PS
            held = abs(change) <= allowed
        else:
            limit, sense = LIMITS[base_name(name)]
            margin = sense * (limit - base[name])
            allowed = SHARE * margin
            # a figure at its limit has no margin, so it must not move at all
            held = change == 0 if margin <= 0 else abs(change) < allowed
        rows.append((name, base[name], longer[name], change, allowed, held))
    return rows


def judged_names(figures, modes):
    names = []
    for mode in modes:
        tag = mode.replace(".", "p")
        names += [f"delta_ps_{tag}", f"spur_dbc_{tag}", f"locked_cycles_{tag}"]
    if "4.0" in modes:
        names += ["lock_ns", "power_mw", "step_slips", "step_missed", "step_agree_pct",
                  "fstep_agree_pct"]
    return names


def table_lines(sections):
    lines = [f"{'run':<16} {'figure':<22} {'base':>10} {'longer':>10} {'change':>9} "
             f"{'allowed':>9}  held"]
    for title, rows in sections:
        for name, base, longer, change, allowed, held in rows:
            allowed_text = f"{allowed:9.3g}" if not math.isnan(allowed) else f"{'':>9}"
            mark = {True: "yes", False: "no", None: ""}[held]
            lines.append(f"{title:<16} {name:<22} {base:10.4g} {longer:10.4g} "
                         f"{change:+9.3g} {allowed_text}  {mark}")
    return lines


def compare(rundir, step, options="", corners=tuple(BASE)):
    """Every run's rows against its base step, and the reference's against
    the base at tt; returns the lines and the count of rows not held."""
    sections, failed = [], 0
    steps = corner_steps(step)
    for corner, modes, longer_step in runs(step, corners)[1:-1:2]:
        base = read_figures(rundir / folder_name(corner, modes, BASE[corner]) / "loop.out")
        longer = read_figures(rundir / folder_name(corner, modes, longer_step, options)
                              / "loop.out")
        title = f"{corner} {'all' if ',' in modes else modes} {longer_step}"
        rows = judge(base, longer, judged_names(base, modes.split(",")))
        rows += [(name, base.get(name, math.nan), longer.get(name, math.nan),
                  longer.get(name, math.nan) - base.get(name, math.nan), math.nan, None)
                 for name in sorted(base) if name.startswith(SHOWN)]
        failed += sum(1 for row in rows if row[5] is False)
        sections.append((title, rows))
    reference = read_figures(rundir / folder_name("tt", WORST_MODE, REFERENCE) / "loop.out")
    base = read_figures(rundir / folder_name("tt", "3.5,4.0,4.5", BASE["tt"]) / "loop.out")
    longer = read_figures(rundir / folder_name("tt", "3.5,4.0,4.5", steps["tt"], options)
                          / "loop.out")
    for compared, name in ((base, BASE["tt"]), (longer, steps["tt"])):
        rows = judge(reference, compared, judged_names(reference, [WORST_MODE]))
        failed += sum(1 for row in rows if row[5] is False)
        sections.append((f"tt 3.5 {name}/{REFERENCE}", rows))
    return table_lines(sections), failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", required=True,
                        help="the longer largest step, as 3.5p, or a step a corner, as "
                             "tt=3.5p,ss=3.5p,ff=3p")
    parser.add_argument("--options", default="",
                        help="simulator tolerances of the longer runs, as "
                             "'vntol=1e-5 abstol=1e-10'")
    parser.add_argument("--corners", default="tt,ss,ff",
                        help="corners to run, tt among them, as tt after a change to a "
                             "circuit of the loop")
    parser.add_argument("--rundir", default=str(ROOT / "build" / "stepcompare"))
    parser.add_argument("--processes", type=int, default=3,
                        help="ngspice processes of each loop run")
    parser.add_argument("--read-only", action="store_true",
                        help="compare the runs already in the run folder")
    args = parser.parse_args()
    rundir = Path(args.rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    spicerun.print_revision()
    try:
        corners = corner_list(args.corners)
        plan = runs(args.step, corners)
    except CompareError as exc:
        print(f"stepcompare: {exc}", file=sys.stderr)
        return 2
    if args.options:
        print(f"* longer runs with the simulator options {args.options}")
    # the odd runs of the plan, all but the reference, are the longer ones
    options = ["" if index % 2 == 0 or index == len(plan) - 1 else args.options
               for index in range(len(plan))]
    if not args.read_only:
        with ThreadPoolExecutor(len(plan)) as pool:
            codes = list(pool.map(lambda r, o: run_one(rundir, *r, args.processes, o),
                                  plan, options))
        for (corner, modes, step), code in zip(plan, codes):
            if code:
                print(f"* loop run {corner} {modes} at {step} ended with exit {code}")
    try:
        lines, failed = compare(rundir, args.step, args.options, corners)
    except CompareError as exc:
        print(f"stepcompare: {exc}", file=sys.stderr)
        return 1
    text = "\n".join(lines)
    print(text)
    (rundir / "table.txt").write_text(text + "\n")
    print(f"rows_not_held = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
