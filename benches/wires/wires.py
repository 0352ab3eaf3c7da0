# ════════════════════════════════════════════════════════════════════════════
#  wires.py               every row's margin at single and doubled wires
# ════════════════════════════════════════════════════════════════════════════
"""wires.py [--read DIR[,DIR...]] [--single DIR --single-name TEXT] [--out FILE]"""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
CONFIG  = "signoff/txclock.toml"
LIMITS  = ("signoff/txclock.limits.toml", CONFIG)
BENCHES = ("blocks", "loop", "dac")
RUNDIR  = "build/wires"
OUT     = ROOT / "doc" / "wire_margins.rst"
WIRES   = (1.0, 2.0)
SPARE   = 0.1            # share of the limit a row keeps at doubled wires


class WiresError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    unit: str
    bound: float
    upper: bool          # a max row
    bench: str
    figure: str = ""     # the bench's printed name
    corners: tuple = ()  # the corners that judge the row, every one when empty


# ── Limits ────────────────────────────────────────────────────────────────

def rows(paths=LIMITS, root=ROOT):
    found = {}
    for path in paths:
        data = tomllib.loads((root / path).read_text())
        for spec in data.get("spec", []):
            if spec.get("stretch"):
                continue
            if ("max" in spec) == ("min" in spec):
                continue
            upper = "max" in spec
            found[spec["name"]] = Row(spec["name"], spec.get("about", spec["name"]),
                                      spec.get("unit", ""),
                                      float(spec["max"] if upper else spec["min"]), upper,
                                      *spec["figure"].split(".", 1),
                                      tuple(spec.get("corners", ())))
    return found


def corner_names(paths=LIMITS, root=ROOT):
    names = [c["name"] for path in paths
             for c in tomllib.loads((root / path).read_text()).get("corner", [])]
    if not names:
        raise WiresError("no corner in the limits")
    return names


# ── Figures ───────────────────────────────────────────────────────────────

RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]+)(?:_wire_(?P<wire>[0-9.]+))?$")
PRINTED    = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)$")


def logged(folder, limits, plain_wire=None, corners=None):
    """{row: {wire: [(corner, value)]}} from the benches' own printed figures
    in a signoff run's folder (spec/BENCH/CORNER[_wire_W]/command.log).

    signoff's values.csv leaves out a row that missed a corner, so the
    corners that did run are read where each bench printed them."""
    corners = corners or corner_names()
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise WiresError(f"no {spec}")
    wanted = {}
    for row in limits.values():
        wanted.setdefault((row.bench, row.figure), []).append(row.name)
    table = {}
    for bench in sorted({row.bench for row in limits.values()}):
        for run in sorted((spec / bench).glob("*/command.log")):
            where = RUN_FOLDER.match(run.parent.name)
            if not where or where["corner"] not in corners:
                raise WiresError(f"{run.parent}: names no corner")
            if where["wire"] is not None:
                wire = float(where["wire"])
            elif plain_wire is not None:
                wire = plain_wire
            else:
                raise WiresError(f"{run.parent}: names no wire load")
            for line in run.read_text().splitlines():
                printed = PRINTED.match(line.strip())
                if not printed or (bench, printed["name"]) not in wanted:
                    continue
                try:
                    value = float(printed["value"])
                except ValueError:
                    raise WiresError(f"{run}: '{line.strip()}'") from None
                if not math.isfinite(value):
                    raise WiresError(f"{run}: '{line.strip()}'")
                for name in wanted[(bench, printed["name"])]:
                    if limits[name].corners and where["corner"] not in limits[name].corners:
                        continue
                    points = table.setdefault(name, {}).setdefault(wire, [])
                    points[:] = [p for p in points if p[0] != where["corner"]]
                    points.append((where["corner"], value))
    if not table:
        raise WiresError(f"{spec}: no figure of a row")
    return table


def merged(tables):
    """Figure tables joined; a later table's figure at a corner and wire load
    replaces an earlier one's."""
    joined = {}
    for found in tables:
        for name, each in found.items():
            for wire, points in each.items():
                by_corner = dict(joined.get(name, {}).get(wire, []))
                by_corner.update(points)
                joined.setdefault(name, {})[wire] = sorted(by_corner.items())
    return joined


def margin(row, value):
    """Distance to the limit, positive when met."""
    return row.bound - value if row.upper else value - row.bound


def worst(row, points):
    """(corner, value, margin) of least margin."""
    corner, value = min(points, key=lambda p: margin(row, p[1]))
    return corner, value, margin(row, value)


def thin(row, spare):
    return spare < SPARE * abs(row.bound)


def table(limits, found, benches=BENCHES, wires=WIRES, not_run=()):
    """One entry for each row of the benches: worst corner, figure and margin
    at each wire load, and the corners with a figure at wire = 1 that have
    none at a load (a bench that failed there).  A row without a figure at a
    load fails."""
    entries = []
    for name in sorted(limits):
        row = limits[name]
        if row.bench not in benches:
            continue
        if name in not_run:
            if wires[1] in found.get(name, {}):
                raise WiresError(f"row {name} is named not run but has figures at "
                                 f"wire = {wires[1]:g}")
            single = found.get(name, {}).get(wires[0])
            entries.append((row, {wires[0]: worst(row, single)} if single else None, None))
            continue
        each, absent = {}, {}
        corners = {corner for corner, _ in found.get(name, {}).get(wires[0], [])}
        for wire in wires:
            if wire not in found.get(name, {}):
                raise WiresError(f"row {name}: no figure at wire = {wire:g}")
            each[wire] = worst(row, found[name][wire])
            absent[wire] = sorted(corners - {corner for corner, _ in found[name][wire]})
        entries.append((row, each, absent))
    if not entries:
        raise WiresError("no row of the specification among the figures")
    return entries


# ── Document ──────────────────────────────────────────────────────────────

def number(value):
    return f"{value:.4g}"


def document(entries, command, single=None):
    if single:
        source = (f"The figures at wire = 1 come from {single}, and those at wire = 2 from "
                  f"``{command}``, which runs the benches at every corner with every "
                  "estimated wire load doubled. ")
    else:
        source = (f"The figures come from ``{command}``, which runs the benches at every "
                  "corner with every estimated wire load at its value (wire = 1) and "
                  "doubled (wire = 2). ")
    lines = [
        "..",
        "   Generated by benches/wires/wires.py (make wires); do not edit.",
        "",
        "Margins at doubled wire loads",
        "=============================",
        "",
        source +
        "Each figure is the worst over the corners, and the margin is its distance to the "
        "specification's limit, positive when met. A row is marked thin where its margin at "
        f"wire = 2 is below {SPARE:.0%} of its limit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Wire = 1",
        "     - Margin",
        "     - Wire = 2",
        "     - Margin",
        "     - At wire = 2",
    ]
    for row, each, absent in entries:
        if absent is None:
            first = ([f"     - {number(each[WIRES[0]][1])} ({each[WIRES[0]][0]})",
                      f"     - {number(each[WIRES[0]][2])}"] if each else ["     - none", "     -"])
            lines += [f"   * - {row.name}",
                      f"     - {'at most' if row.upper else 'at least'} {number(row.bound)} {row.unit}",
                      *first, "     - none", "     -", f"     - not run at wire = {WIRES[1]:g}"]
            continue
        (c1, v1, m1), (c2, v2, m2) = each[WIRES[0]], each[WIRES[1]]
        state = "missed" if m2 < 0 else ("thin" if thin(row, m2) else "holds")
        if absent[WIRES[1]]:
            state = f"no figure at {', '.join(absent[WIRES[1]])}"
        lines += [
            f"   * - {row.name}",
            f"     - {'at most' if row.upper else 'at least'} {number(row.bound)} {row.unit}",
            f"     - {number(v1)} ({c1})",
            f"     - {number(m1)}",
            f"     - {number(v2)} ({c2})",
            f"     - {number(m2)}",
            f"     - {state}",
        ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", help="finished runs' folders, comma-separated, instead of "
                                       "running; a later folder's figure at a corner and load "
                                       "replaces an earlier one's")
    parser.add_argument("--single", help="a sign-off run's folder whose figures stand for "
                                         "wire = 1; only wire = 2 is then run")
    parser.add_argument("--single-name", help="the command that made the --single run")
    parser.add_argument("--command", help="the commands that made the --read runs, for the "
                                          "document")
    parser.add_argument("--not-run", default="", help="rows with no run at wire = 2, "
                                                       "comma-separated, listed as such")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args()
    if bool(args.single) != bool(args.single_name):
        parser.error("--single and --single-name go together")
    if args.command and not args.read:
        parser.error("--command names the runs of --read")
    loads = WIRES[1:] if args.single else WIRES
    command = (f"signoff sim {CONFIG} {' '.join(BENCHES)} "
               f"--at wire={','.join(f'{w:g}' for w in loads)} --out {RUNDIR}")
    folders = [Path(f) for f in args.read.split(",")] if args.read else [ROOT / RUNDIR]
    if args.command:
        command = args.command
    if not args.read:
        # a row that misses still leaves its figure; a bench that fails leaves
        # none, and the table names its corner
        done = subprocess.run(command.split(), cwd=ROOT)
        if done.returncode != 0:
            print(f"* {command}: exit {done.returncode}", flush=True)
    limits = rows()
    found = merged([logged(folder, limits) for folder in folders])
    if args.single:
        single = logged(args.single, limits, plain_wire=WIRES[0])
        for name, each in single.items():
            found.setdefault(name, {}).update(each)
    entries = table(limits, found, not_run=[n for n in args.not_run.split(",") if n])
    Path(args.out).write_text(document(entries, command, args.single_name))
    for row, each, absent in entries:
        if absent is None:
            print(f"* {row.name}: not run at wire = {WIRES[1]:g}")
            continue
        print(f"{row.name}_margin_w2 = {each[WIRES[1]][2]:.6g}")
        for corner in absent[WIRES[1]]:
            print(f"* {row.name}: no figure at {corner} with wire = {WIRES[1]:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except WiresError as exc:
        sys.exit(f"wires: {exc}")
