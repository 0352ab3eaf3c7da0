# ════════════════════════════════════════════════════════════════════════════
#  flow.py                ORFS flow of the control logic and its figures
# ════════════════════════════════════════════════════════════════════════════
"""flow.py [--no-flow] [--threads 2] [--timeout SECONDS]"""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "benches"))

import flow_reports as reports                     # noqa: E402
import spicerun                                    # noqa: E402

# ── Settings ──────────────────────────────────────────────────────────────

DESIGN_CONFIG = ROOT / "flow" / "config.mk"
SDC_FILE      = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT    = ROOT / "flow" / "sta.tcl"
WORK_HOME     = ROOT / "build" / "flow"
STAGE_DIRS    = ("logs", "objects", "reports", "results")
NICKNAME      = "asap7/txc_ctrl/base"
CORNERS       = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    return home


def make_command(threads, *targets):
    return ["make", "-C", flow_home(), f"DESIGN_CONFIG={DESIGN_CONFIG}",
            f"WORK_HOME={WORK_HOME}", f"NUM_CORES={threads}", *targets]


def run(command, log, timeout, env=None):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=timeout, env=env)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout:.0f} s (log {log})") from None
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} ... exited with {result.returncode} (log {log})")


# ── Flow ──────────────────────────────────────────────────────────────────

def run_flow(threads, timeout):
    for name in STAGE_DIRS:
        shutil.rmtree(WORK_HOME / name, ignore_errors=True)
    WORK_HOME.mkdir(parents=True, exist_ok=True)
    run(make_command(threads, "finish"), WORK_HOME / "flow.log", timeout)


def library_files(variable):
    result = subprocess.run(make_command(1, f"print-{variable}"), capture_output=True,
                            text=True, timeout=120)
    for line in result.stdout.splitlines():
        if line.startswith(f"{variable}:"):
            files = line.split(":", 1)[1].split()
            if files and all(Path(name).is_file() for name in files):
                return files
    raise FlowError(f"the flow gives no readable {variable}")


# ── Corner timing ─────────────────────────────────────────────────────────

# Each corner is timed in its own session, so that a clock's latency is
# never taken from the other corner.
def time_corner(corner, threads, timeout):
    results = WORK_HOME / "results" / NICKNAME
    timing = WORK_HOME / "reports" / NICKNAME / f"signoff_{corner}.rpt"
    timing.unlink(missing_ok=True)
    env = dict(os.environ,
               TXC_CORNER=corner,
               TXC_LIB_FILES=" ".join(library_files(CORNERS[corner])),
               TXC_RESULTS_DIR=str(results),
               TXC_SDC_FILE=str(SDC_FILE),
               TXC_TIMING_REPORT=str(timing))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(threads),
               str(STA_SCRIPT)]
    run(command, WORK_HOME / f"signoff_{corner}.log", timeout, env=env)
    return timing


# ── Figures ───────────────────────────────────────────────────────────────

def figures():
    reports_dir = WORK_HOME / "reports" / NICKNAME
    logs_dir = WORK_HOME / "logs" / NICKNAME
    values = {}
    for corner in CORNERS:
        text = reports.read_text(reports_dir / f"signoff_{corner}.rpt")
        values[f"slack_{corner}_ps"] = reports.corner_slack(text, corner)
    values["route_violations"] = reports.route_violations(
        reports.read_text(reports_dir / "5_route_drc.rpt"),
        reports.read_text(logs_dir / "5_2_route.log"))
    # The final stage reports no area once the stage metrics are skipped.
    values["area_um2"] = reports.design_area(reports.read_text(logs_dir / "5_2_route.log"))
    values["cell_count"] = reports.cell_count(reports.read_text(logs_dir / "6_report.log"))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-flow", action="store_true",
                        help="time and read the last flow run without running it again")
    parser.add_argument("--threads", type=int, default=2)
    parser.add_argument("--timeout", type=float, help="seconds for the whole bench, else none")
    args = parser.parse_args()

    spicerun.print_revision()
    start = time.monotonic()
    try:
        if not args.no_flow:
            run_flow(args.threads, args.timeout)
        for corner in CORNERS:
            left = None
            if args.timeout is not None:
                left = args.timeout - (time.monotonic() - start)
                if left <= 0:
                    raise FlowError(f"no time left to time the {corner} corner")
            time_corner(corner, args.threads, left)
        values = figures()
    except (FlowError, reports.ReportError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_minutes = {(time.monotonic() - start) / 60:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
