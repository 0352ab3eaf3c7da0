# ════════════════════════════════════════════════════════════════════════════
#  lolreplay.py           lock detector RTL on a run's noedge and tmo
# ════════════════════════════════════════════════════════════════════════════
"""replay(noedge, tmo, rundir) takes noedge and tmo as a transistor run's
falling reference edges saw them, one entry a reference cycle, and runs
txc_capture and txc_lockdet on them in Icarus after 300 clean cycles that
lock the detector.  tmo rests at the first entry's level over the clean
cycles, so the first entry never makes a time-out of its own.
"""

import re
import subprocess
from pathlib import Path

import numpy as np

ROOT     = Path(__file__).resolve().parents[2]
IVERILOG = "/usr/local/bin/iverilog"
VVP      = "/usr/local/bin/vvp"
BENCH    = Path(__file__).resolve().parent / "lolreplay_tb.sv"
SOURCES  = (ROOT / "ip" / "rtl" / "txc_filter.sv", ROOT / "ip" / "rtl" / "txc_lockdet.sv")
FIGURES  = ("lock_before", "entries", "events", "misses", "lol")


class ReplayError(ValueError):
    pass


def levels(noedge, tmo):
    """The two lists as (noedge, tmo) pairs; unequal, empty or non-boolean fails."""
    try:
        noedge, tmo = list(noedge), list(tmo)
    except TypeError:
        raise ReplayError("noedge and tmo must be lists of booleans") from None
    if len(noedge) != len(tmo):
        raise ReplayError(f"{len(noedge)} noedge levels against {len(tmo)} tmo levels")
    if not noedge:
        raise ReplayError("no reference cycle to replay")
    for name, values in (("noedge", noedge), ("tmo", tmo)):
        for index, value in enumerate(values):
            if not isinstance(value, (bool, np.bool_)):
                raise ReplayError(f"{name}[{index}] is {value!r}, not a boolean")
    return [(bool(n), bool(t)) for n, t in zip(noedge, tmo)]


def run(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise ReplayError(f"{command[0]} did not run: {error}") from None
    if result.returncode != 0:
        raise ReplayError(f"{Path(command[0]).name} exited with {result.returncode}:\n"
                          f"{(result.stdout + result.stderr)[-2000:]}")
    return result.stdout


def read_figures(text, entries):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) (\d+)", line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ReplayError(f"the replay printed no {', '.join(missing)}:\n{text[-2000:]}")
    if figures["lock_before"] != 1:
        raise ReplayError("the detector did not lock on the clean cycles")
    if figures["entries"] != entries:
        raise ReplayError(f"the replay took {figures['entries']} of {entries} cycles")
    return figures


def replay(noedge, tmo, rundir):
    """dict(lol, misses, events) after the replay and 20 clean cycles."""
    pairs = levels(noedge, tmo)
    # Icarus runs in rundir, so its paths must not be relative to ours
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    image = rundir / "lolreplay.vvp"
    image.unlink(missing_ok=True)
    run([IVERILOG, "-g2012", "-Wall", "-Wno-timescale", "-s", "lolreplay_tb",
         "-o", str(image), str(BENCH), *map(str, SOURCES)], rundir)
    table = rundir / "levels.txt"
    table.write_text("".join(f"{int(n)} {int(t)}\n" for n, t in pairs))
    figures = read_figures(run([VVP, "-n", str(image), f"+levels={table}"], rundir),
                           len(pairs))
    return {"lol": bool(figures["lol"]), "misses": figures["misses"],
            "events": figures["events"]}
