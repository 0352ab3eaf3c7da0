# ════════════════════════════════════════════════════════════════════════════
#  bringup.py             C bring-up against the model of a short ring table
# ════════════════════════════════════════════════════════════════════════════
"""bringup.py [--corner tt] [--rundir DIR] [--injection TABLE]

Exits 1 when the C bring-up against the model does not lock in every mode.
"""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import blocks as bench                            # noqa: E402
import spicerun                                   # noqa: E402
from model import blocks, measure, mismatch, runs, shim, zmodel   # noqa: E402

# ── Settings ──────────────────────────────────────────────────────────────

# the injection path and the window sweep cost about 40 CPU minutes at tt,
# so their figures come from this committed table of the blocks bench
INJECTION = Path("tests/cases/model/params_tt.json")
F_REF     = bench.F_REF


class CheckError(RuntimeError):
    pass


# ── Ring ──────────────────────────────────────────────────────────────────

def mode_bands(coarse):
    """The band nearest each mode at fine mid, the period taken as linear
    between the coarse pass's bands."""
    mids = sorted(b for (b, c) in coarse if c == 512)
    periods = [1 / coarse[(b, 512)] for b in mids]
    bands = set()
    for n_div in zmodel.MODES.values():
        bands.add(min(range(128), key=lambda b: abs(1 / np.interp(b, mids, periods)
                                                     - n_div * F_REF)))
    return sorted(bands)


def ring_table(runner):
    """The coarse pass, then codes 0, 512 and 1023 in each mode's band."""
    coarse = runner.submit(bench.RING, "ring", bench.ring_coarse, runner).result()
    guess = bench.TuningGuess(coarse)
    bands = mode_bands(coarse)
    points = dict(coarse)
    points.update(runner.submit(bench.RING, "ring", bench.ring_scan, runner, guess, bands,
                                "ring_modes").result())
    return points, bands


# ── Check ─────────────────────────────────────────────────────────────────

def committed_injection(path, corner):
    table = blocks.read_params(ROOT / path, ("injection", "path"))
    if table["corner"] != corner:
        raise CheckError(f"{path} is of corner {table['corner']}, not {corner}")
    blocks.check_path(table["path"], every_mode=True, where=str(path))
    return table


def measure_and_run(runner, corner, rundir, injection_path):
    figures, notes = {}, []
    started = time.monotonic()
    committed = committed_injection(injection_path, corner)

    dnl_job = runner.submit(bench.SEEDED, "dnl", bench.dnl_run, runner)
    points, bands = ring_table(runner)
    dnl = dnl_job.result()

    # ring figures of each mode's band
    for n_div in zmodel.MODES.values():
        f_mode = n_div * F_REF
        band = min(bands, key=lambda b: abs(points[(b, 512)] - f_mode))
        low, mid, high = (points[(band, c)] for c in (0, 512, 1023))
        tag = zmodel.mode_key(n_div).replace(".", "p")
        figures[f"band_{tag}"] = band
        figures[f"f_code0_ghz_{tag}"] = low / 1e9
        figures[f"f_code512_ghz_{tag}"] = mid / 1e9
        figures[f"f_code1023_ghz_{tag}"] = high / 1e9
        figures[f"fine_span_pct_{tag}"] = 100 * (high - low) / mid
    figures["ring_fmin_ghz"] = points[(127, 0)] / 1e9
    figures["ring_fmax_ghz"] = points[(0, 1023)] / 1e9
    carry_band = min(bands, key=lambda b: abs(points[(b, 512)] - bench.F_MODE))

    entry = {}
    for code in blocks.CARRIES:
        entry[str(code)] = blocks.worst_magnitude({s: dnl[s][code] for s in bench.SEEDS}).value
    entry["worst"] = abs(blocks.worst_magnitude({c: entry[str(c)]
                                                 for c in blocks.CARRIES}).value)
    figures["dac_dnl_lsb"] = entry["worst"]

    # The ring and DAC figures are this run's; the capture range and each
    # mode's theta, delta, time-out and transfer are the committed table's,
    # the same on a clean and a patched copy.
    table = {"format": blocks.FORMAT, "corner": corner, "f_ref_hz": F_REF,
             "ring": [{"band": b, "code": c, "f_hz": f} for (b, c), f in sorted(points.items())],
             "bands": bands, "carry_band": carry_band, "detector": None,
             "injection": committed["injection"], "path": committed["path"],
             "dac_dnl_lsb": entry,
             "source": f"ring and DAC parts simulated at {corner} by benches/blocks/bringup.py; "
                       f"injection and path entries copied from {injection_path}"}
    path = Path(rundir) / "params.json"
    blocks.write_params(path, table)
    notes.append(f"simulated in this run at {corner}: the ring in txc_core (the blocks bench's "
                 f"coarse pass, and codes 0, 512 and 1023 in bands "
                 f"{', '.join(map(str, bands))}) and the fine DAC's DNL over "
                 f"{len(bench.SEEDS)} seeds")
    notes.append(f"not simulated in this run: the capture range and each mode's theta, delta, "
                 f"time-out and injection transfer come from the committed table "
                 f"{injection_path} ({committed.get('source', 'no source given')})")
    notes.append(f"the ring table holds no carry codes, so the model's fine code is linear "
                 f"between codes 0, 512 and 1023 of band {carry_band}")

    model_cpu = time.thread_time() + bench.children_cpu_seconds()
    figures.update(bench.model_part(path, Path(rundir) / "model", notes))
    figures["model_cpu_minutes"] = (time.thread_time() + bench.children_cpu_seconds()
                                    - model_cpu) / 60
    for part in ("ring", "dnl"):
        figures[f"{part}_cpu_minutes"] = runner.cpu.get(part, 0.0) / 60
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["spice_runs"] = runner.runs
    figures["cpu_minutes"] = (bench.children_cpu_seconds() + own.ru_utime + own.ru_stime) / 60
    figures["wall_minutes"] = (time.monotonic() - started) / 60
    return figures, notes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--rundir")
    parser.add_argument("--injection", default=str(INJECTION),
                        help="parameter table, relative to the repository, whose injection "
                             "and path entries the model takes")
    args = parser.parse_args()
    rundir = Path(args.rundir or ROOT / "build" / "bringup-check")
    runner = bench.Runner(rundir, args.corner)
    try:
        figures, notes = measure_and_run(runner, args.corner, rundir, args.injection)
    except (CheckError, bench.BenchError, spicerun.SpiceError, measure.MeasureError,
            blocks.BlocksError, blocks.ParamsError, mismatch.MismatchError, zmodel.ModelError,
            runs.RunError, shim.ShimError, KeyError) as exc:
        print(f"bringup: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    finally:
        runner.pool.shutdown()
    spicerun.print_figures(figures, notes)
    if figures["model_bringup_failures"]:
        print(f"bringup: the C bring-up did not lock in {figures['model_bringup_failures']:g} "
              f"modes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
