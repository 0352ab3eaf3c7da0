#!/usr/bin/env python3
# ════════════════════════════════════════════════════════════════════════════
#  logic.py               control logic RTL bench in Icarus
# ════════════════════════════════════════════════════════════════════════════
"""Prints one line per case, then failures, listed_misses and
reset_unknowns.  A failing case named in misses.txt counts as a listed miss,
not as a failure.  Exits
non-zero when the bench could not run: a failed build, a missing or
unreadable results.xml, a missing case or a simulation past its time.
"""

import argparse
import json
import os
import resource
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spicerun                                   # noqa: E402

MODULES   = ("reset_cases", "loop_cases")
TOPLEVEL  = "txc_ctrl"


class BenchFailure(RuntimeError):
    pass


# ── Expected cases ────────────────────────────────────────────────────────

def expected_cases():
    corners = sorted(p.stem.split("_", 1)[1]
                     for p in (ROOT / "tests" / "cases" / "model").glob("params_*.json"))
    names = ["reset"]
    names += [f"bringup/corner={c}/divsel={d}" for c in corners for d in (0, 1, 2)]
    names += [f"steps/corner={c}/divsel={d}" for c in corners for d in (0, 1, 2)]
    names += ["rail_step", "band_out_of_range"]
    names += [f"ref_absent/pclk_ns={p}" for p in (10.0, 8.0)]
    names += ["ref_stopped"]
    names += [f"pulses_left_out/pulses={p}" for p in (1, 3)]
    names += ["time_out_noedge_held"] + [f"time_outs_in_a_row/run={r}" for r in (3, 4)]
    names += ["pulse_then_stop", "stop_in_hold"]
    names += [f"ref_moved/factor={f}" for f in (0.5, 2.0)]
    names += [f"band_boundary/point={k}" for k in range(8)]
    names += ["gear"]
    names += [f"clock_delay/delay_ps={d}" for d in (60, 120)]
    names += ["fdiv_phase"]
    return names


# ── Build and run ─────────────────────────────────────────────────────────

def build(rundir):
    from cocotb_tools.runner import get_runner
    from model import shim

    library = shim.build(rundir)
    runner = get_runner("icarus")
    sources = sorted((ROOT / "ip" / "rtl").glob("*.sv"))
    if not sources:
        raise BenchFailure("no RTL under ip/rtl")
    try:
        runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=rundir / "sim_build",
                     timescale=("1ns", "1ps"), always=True,
                     log_file=rundir / "build.log")
    except (SystemExit, Exception) as error:
        raise BenchFailure(f"RTL build failed ({error}); see {rundir / 'build.log'}")
    return library


def simulate(rundir, library, cases=None):
    """The cocotb run in its own process group.  The sign-off's own limit on
    the bench stops a hung run; a wall limit here failed under CI's load."""
    env = dict(os.environ)
    env["LOGIC_RUNDIR"] = str(rundir)
    env["LOGIC_SHIM"] = str(library)
    if cases:
        env["LOGIC_CASES"] = cases
    command = [sys.executable, str(Path(__file__).resolve()), "--simulate", str(rundir)]
    with open(rundir / "sim.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            process.wait()
        except BaseException:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise


def simulate_here(rundir):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    path = os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])
    try:
        runner.test(test_module=",".join(MODULES), hdl_toplevel=TOPLEVEL,
                    hdl_toplevel_lang="verilog",
                    build_dir=rundir / "sim_build", test_dir=rundir,
                    results_xml=str(rundir / "results.xml"), timescale=("1ns", "1ps"),
                    test_filter=os.environ.get("LOGIC_CASES"),
                    extra_env={"PYTHONPATH": path,
                               "LOGIC_RUNDIR": os.environ["LOGIC_RUNDIR"],
                               "LOGIC_SHIM": os.environ["LOGIC_SHIM"]})
    except SystemExit:
        pass


# ── Results ───────────────────────────────────────────────────────────────

def read_misses(path, names):
    """{case: reason} of the listed misses; an unknown case or a line
    without a reason fails."""
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise BenchFailure(f"{path} line {number}: no reason")
        if words[0] not in names:
            raise BenchFailure(f"{path} line {number}: no case {words[0]}")
        misses[words[0]] = words[1].strip()
    return misses


def read_results(path):
    if not path.is_file():
        raise BenchFailure(f"{path} is missing")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchFailure(f"{path} is unreadable: {error}")
    results = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        results[name] = not failed
    return results


def read_unknowns(path):
    try:
        table = json.loads(path.read_text())
        return int(table["idle"]) + int(table["pclk"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchFailure(f"reset count in {path} unreadable: {error}")


def main():
    parser = argparse.ArgumentParser(description="control logic RTL bench")
    parser.add_argument("--rundir", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--cases", help="regular expression of the cases to run")
    parser.add_argument("--simulate", type=Path, help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.simulate:
        simulate_here(args.simulate.resolve())
        return 0

    spicerun.print_revision()
    rundir = args.rundir.resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    for stale in ("results.xml", "reset.json"):
        (rundir / stale).unlink(missing_ok=True)
    try:
        library = build(rundir)
        simulate(rundir, library, args.cases)
        results = read_results(rundir / "results.xml")
        missing = [] if args.cases else [n for n in expected_cases() if n not in results]
        misses = read_misses(HERE / "misses.txt", expected_cases())
        for name, passed in results.items():
            if name in misses:
                state = "pass, listed as a miss" if passed else "fail, listed miss"
            else:
                state = "pass" if passed else "fail"
            print(f"{name:40s} {state}")
        if missing:
            raise BenchFailure(f"cases missing from results.xml: {', '.join(missing)}")
        # a run of chosen cases may leave the reset test out
        unknowns = None
        if not args.cases or "reset" in results:
            unknowns = read_unknowns(rundir / "reset.json")
    except BenchFailure as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {sum(1 for n, passed in results.items() if not passed and n not in misses)}")
    print(f"listed_misses = {sum(1 for n, passed in results.items() if not passed and n in misses)}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
