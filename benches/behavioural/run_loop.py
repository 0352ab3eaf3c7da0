#!/usr/bin/env python3
# ════════════════════════════════════════════════════════════════════════════
#  run_loop.py            behavioural loop run and lock report
# ════════════════════════════════════════════════════════════════════════════
"""usage: run_loop.py [RUNDIR]     (default build/beh)"""

import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402

DECK = ROOT / "benches" / "behavioural" / "loop.sp"
SOURCES = [ROOT / "benches" / "loop" / "track_top.sv", ROOT / "ip" / "rtl" / "txc_filter.sv"]

REF_PERIOD = 4e-9
UI = REF_PERIOD / 16
CYCLES = 80
FIRST_OFFSET = 0.2 * UI
TRACK_EDGE = 5
LOCK_ERROR = 5e-12
LOCK_CODE = 2.0
SETTLED_CYCLES = 20


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(edges, t):
    later = edges[edges > t]
    return later[0] if len(later) else np.nan


def simulate(rundir, tref, inject, tstop):
    (rundir / "loop_setup.spice").write_text(
        f".param tref  = {tref:.6e}\n.param inj   = {inject}\n.param tstop = {tstop:.6e}\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spicerun.run(DECK, rundir)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    data = np.loadtxt(rundir / "loop_waves.txt", skiprows=1)
    names = ["time", "ref", "p0", "p4", "j", "w", "tc", "q", "noedge", "code", "vctl", "span"]
    return {name: data[:, k] for k, name in enumerate(names)}, cpu


def main():
    rundir = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "beh").resolve()
    spicerun.prepare(rundir, "tt")
    subprocess.run(["iverilog", "-g2012", "-o", str(rundir / "track_top.vvp"),
                    *map(str, SOURCES)], check=True)

    # ── Free run, first window ──────────────────────────────────────────────
    # The ring runs identically in both passes until the first window, so the
    # free pass places the reference 0.2 UI after A in that window.
    waves, _ = simulate(rundir, 2e-9, 0, 9e-9)
    half = 0.5 * float(np.max(waves["p4"]))
    t = waves["time"]
    rise_a = crossings(t, waves["p4"], half)
    open_time = first_after(crossings(t, waves["p0"], half), first_after(crossings(t, waves["tc"], half), 0))
    edge_a = first_after(rise_a, open_time)
    free_period = np.mean(np.diff(rise_a[-8:]))
    tref = edge_a + FIRST_OFFSET
    while tref > 1.5e-9:
        tref -= REF_PERIOD
    tref += REF_PERIOD
    window = int(round((edge_a + FIRST_OFFSET - tref) / REF_PERIOD))

    # ── Locked run ──────────────────────────────────────────────────────────
    tstop = tref + CYCLES * REF_PERIOD + 1e-9
    waves, cpu = simulate(rundir, tref, 1, tstop)
    t = waves["time"]
    rise_a = crossings(t, waves["p4"], half)
    rise_j = crossings(t, waves["j"], half)
    rise_ref = crossings(t, waves["ref"], half)

    rows = []
    for k in range(window, CYCLES):
        edge = tref + k * REF_PERIOD
        near_a = rise_a[np.abs(rise_a - edge) < 0.6 * UI]
        near_j = rise_j[np.abs(rise_j - edge) < 0.6 * UI]
        if len(near_a) != 1 or len(near_j) != 1:
            rows.append((k, np.nan, np.nan, np.nan, np.nan, np.nan))
            continue
        sample = np.searchsorted(t, edge + 1e-9)
        code = np.interp(edge - 0.5e-9, t, waves["code"])
        rows.append((k, near_a[0] - near_j[0], code,
                     waves["q"][sample] > half, waves["noedge"][sample] > half,
                     near_j[0] - first_after(rise_ref, edge - 0.5 * UI)))
    rows = np.array(rows, dtype=float)

    print(f"{'cycle':>5} {'error_ps':>9} {'code':>5} {'q':>2} {'noedge':>6}")
    for k, error, code, q, noedge, _ in rows:
        print(f"{int(k):5d} {error*1e12:9.2f} {code:5.0f} {q:2.0f} {noedge:6.0f}")

    # ── Lock ────────────────────────────────────────────────────────────────
    final_code = np.mean(rows[-SETTLED_CYCLES:, 2])
    inside = (np.abs(rows[:, 1]) <= LOCK_ERROR) & (np.abs(rows[:, 2] - final_code) <= LOCK_CODE)
    outside = np.nonzero(~inside)[0]
    lock_row = outside[-1] + 1 if len(outside) else 0
    locked = lock_row < len(rows) - SETTLED_CYCLES
    held = rows[lock_row:] if locked else rows[-1:]

    print(f"free_run_freq_ghz      = {1e-9/free_period:.5f}")
    print(f"first_window_ref_ui    = {-(rows[0, 1] + rows[0, 5])/UI:.3f}")
    print(f"first_window_error_ui  = {rows[0, 1]/UI:.3f}")
    print(f"ref_to_j_ps            = {np.nanmean(rows[:, 5])*1e12:.2f}")
    print(f"lock_cycle             = {int(rows[lock_row, 0]) if locked else -1}")
    print(f"lock_after_track       = {int(rows[lock_row, 0]) - TRACK_EDGE if locked else -1}")
    print(f"final_code_mean        = {final_code:.2f}")
    print(f"locked_error_max_ps    = {np.max(np.abs(held[:, 1]))*1e12:.2f}")
    print(f"locked_error_mean_ps   = {np.mean(held[:, 1])*1e12:.2f}")
    print(f"locked_code_span       = {np.max(held[:, 2]) - np.min(held[:, 2]):.0f}")
    print(f"noedge_cycles          = {int(np.sum(rows[:, 4]))}")
    print(f"cpu_s_per_100ns        = {cpu/(tstop*1e7):.1f}")
    print(f"locked                 = {int(locked)}")
    return 0 if locked else 1


if __name__ == "__main__":
    sys.exit(main())
