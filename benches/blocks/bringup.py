# ════════════════════════════════════════════════════════════════════════════
#  bringup.py             C bring-up against the model of a short ring run
# ════════════════════════════════════════════════════════════════════════════
"""bringup.py [--corner tt] [--rundir DIR] [--table TABLE]

Exits 1 when the C bring-up against the model does not lock in every mode.
"""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import blocks as bench                            # noqa: E402
import spicerun                                   # noqa: E402
from model import blocks, measure, mismatch, runs, shim, zmodel   # noqa: E402

# ── Settings ──────────────────────────────────────────────────────────────

# the injection path and the window sweep cost about 40 CPU minutes at tt,
# so their figures come from the committed table of the corner
TABLE      = "tests/cases/model/params_{corner}.json"
F_REF      = bench.F_REF
CODES      = (0, 512, 1023)
# The band search's trials reach every band, and the model holds the ring
# flat beyond its outer bands at fine mid, so both end bands are timed at
# code 512.  With the mode bands alone the committed ff table put the
# 4.5 GHz mode in band 1, not 57.
END_BANDS  = (0, 127)
CARRY_MODE = 16


class CheckError(RuntimeError):
    pass


# ── Committed table ───────────────────────────────────────────────────────

def committed_table(path, corner):
    """The corner's committed table, which must name the run it came from."""
    table = blocks.read_params(path, ("ring", "injection", "path", "dac_dnl_lsb"))
    if table["corner"] != corner:
        raise CheckError(f"{path} is of corner {table['corner']}, not {corner}")
    source = table.get("source")
    if not isinstance(source, str) or not source.strip():
        raise CheckError(f"{path} names no source run")
    blocks.check_path(table["path"], every_mode=True, where=str(path))
    return table


def mode_bands(table):
    """{N: band} nearest each mode at fine mid, by the committed ring."""
    try:
        ring = zmodel.Ring(table["ring"], table["carry_band"])
    except zmodel.ModelError as exc:
        raise CheckError(f"committed ring: {exc}") from None
    bands = {n: zmodel.nearest_band(ring, n * F_REF, table["bands"])
             for n in zmodel.MODES.values()}
    if len(set(bands.values())) != len(bands):
        raise CheckError(f"modes share a band: {bands}")
    if set(bands.values()) & set(END_BANDS):
        raise CheckError(f"a mode lies in an end band: {bands}")
    return bands, ring


# ── Ring run ──────────────────────────────────────────────────────────────

def ring_steps(bands, guess):
    """(band, code, length) of the one ring run.

    Band 0 at fine mid, the mode bands at codes 0, 512 and 1023 in
    alternate order, then band 127 at fine mid, so that no step moves the
    DAC by more than half its range.  guess(band, code) sizes each step.
    """
    points = [(END_BANDS[0], 512)]
    for number, band in enumerate(sorted(set(bands.values()))):
        codes = CODES if number % 2 == 0 else CODES[::-1]
        points += [(band, code) for code in codes]
    points.append((END_BANDS[1], 512))
    steps = [(points[0][0], points[0][1], bench.T_START)]
    steps += [(b, c, bench.step_length(guess(b, c), 2)) for b, c in points]
    return steps


def run_table(points, bands, committed, corner, table_path):
    """The model's table: this run's ring, the committed injection figures."""
    return {"format": blocks.FORMAT, "corner": corner, "f_ref_hz": F_REF,
            "ring": [{"band": b, "code": c, "f_hz": f} for (b, c), f in sorted(points.items())],
            "bands": sorted(set(bands.values())), "carry_band": bands[CARRY_MODE],
            "detector": committed["detector"], "injection": committed["injection"],
            "path": committed["path"], "dac_dnl_lsb": committed["dac_dnl_lsb"],
            "source": f"ring simulated at {corner} by benches/blocks/bringup.py; detector, "
                      f"injection, path and dac_dnl_lsb entries copied from {table_path}"}


# ── Check ─────────────────────────────────────────────────────────────────

def bringup_modes(params, driver, figures, notes):
    """The C bring-up in every mode; the count of modes left without lock."""
    failures = 0
    for divsel in runs.MODES:
        n = zmodel.MODES[divsel]
        tag = zmodel.mode_key(n).replace(".", "p")
        try:
            chip = runs.chip_for(params, divsel)
        except zmodel.ModelError as exc:
            raise CheckError(f"model of the {zmodel.mode_key(n)} GHz mode: {exc}") from None
        run = runs.bringup(chip, divsel, driver)
        report = run["report"]
        figures[f"bringup_band_{tag}"] = report["band"]
        figures[f"bringup_gain_{tag}"] = report["gain"]
        if run["lock_s"] is None:
            failures += 1
            figures[f"bringup_lock_us_{tag}"] = 1e3
            notes.append(f"{zmodel.mode_key(n)} GHz mode: bring-up ended {run['outcome']} in "
                         f"step {report['step']}, band {report['band']}, gain {report['gain']}")
        else:
            figures[f"bringup_lock_us_{tag}"] = run["lock_s"] * 1e6
    figures["bringup_failures"] = failures
    return failures


def measure_and_run(runner, corner, rundir, table_path):
    figures, notes = {}, []
    started = time.monotonic()
    committed = committed_table(ROOT / table_path, corner)
    bands, guess = mode_bands(committed)

    # ring
    steps = ring_steps(bands, guess.frequency)
    points = runner.submit(bench.RING, "ring", bench.run_steps, runner, "ring", steps,
                           [2] * len(steps)).result()
    old = {(p["band"], p["code"]): p["f_hz"] for p in committed["ring"]}
    for n, band in bands.items():
        tag = zmodel.mode_key(n).replace(".", "p")
        low, mid, high = (points[(band, c)] for c in CODES)
        figures[f"band_{tag}"] = band
        figures[f"f_code512_ghz_{tag}"] = mid / 1e9
        figures[f"fine_span_pct_{tag}"] = 100 * (high - low) / mid
        if (band, 512) in old:
            figures[f"f_code512_shift_pct_{tag}"] = 100 * (mid / old[(band, 512)] - 1)
    notes.append(f"ring at {corner}: bands {', '.join(str(b) for b in sorted(bands.values()))} "
                 f"at codes 0, 512 and 1023, bands {END_BANDS[0]} and {END_BANDS[1]} at 512, "
                 f"one run of {sum(s[2] for s in steps) * 1e9:.1f} ns")
    notes.append(f"from {table_path}: {committed['source']}")
    notes.append("f_code512_shift_pct is this run's mode band at code 512 against the "
                 "committed table's")

    # model
    model_start = time.thread_time() + bench.children_cpu_seconds()
    path = Path(rundir) / "params.json"
    blocks.write_params(path, run_table(points, bands, committed, corner, table_path))
    driver = shim.driver(shim.build(Path(rundir) / "model"))
    params = zmodel.load_params(path)
    failures = bringup_modes(params, driver, figures, notes)
    figures["model_cpu_minutes"] = (time.thread_time() + bench.children_cpu_seconds()
                                    - model_start) / 60

    # cost
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["ring_cpu_minutes"] = runner.cpu.get("ring", 0.0) / 60
    figures["spice_runs"] = runner.runs
    figures["cpu_minutes"] = (bench.children_cpu_seconds() + own.ru_utime + own.ru_stime) / 60
    figures["wall_minutes"] = (time.monotonic() - started) / 60
    return figures, notes, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--rundir")
    parser.add_argument("--table", help="committed table, relative to the repository, of the "
                                        "corner (default " + TABLE + ")")
    args = parser.parse_args()
    rundir = Path(args.rundir or ROOT / "build" / "bringup-check" / args.corner)
    table = args.table or TABLE.format(corner=args.corner)
    spicerun.print_revision()
    runner = bench.Runner(rundir, args.corner)
    try:
        figures, notes, failures = measure_and_run(runner, args.corner, rundir, table)
    except (CheckError, bench.BenchError, spicerun.SpiceError, measure.MeasureError,
            blocks.BlocksError, blocks.ParamsError, mismatch.MismatchError, zmodel.ModelError,
            runs.RunError, shim.ShimError, KeyError) as exc:
        print(f"bringup: {args.corner}: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    finally:
        runner.pool.shutdown()
    spicerun.print_figures(figures, notes)
    if failures:
        print(f"bringup: {args.corner}: the C bring-up did not lock in {failures} of "
              f"{len(runs.MODES)} modes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
