# ════════════════════════════════════════════════════════════════════════════
#  injpath.py             injection path on the whole ring: delta and theta
# ════════════════════════════════════════════════════════════════════════════
"""injpath.py [--corner tt] [--modes 3.5,4.0,4.5] [--rundir DIR] [--ladder wide]"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spicerun                                   # noqa: E402
from model import blocks, measure                 # noqa: E402

# ── Settings ──────────────────────────────────────────────────────────────

F_REF    = 250e6
T_REF    = 1 / F_REF
T_INJ    = 7e-9            # injection and hold raised, bias settled
T_FIRST  = 12.2e-9         # first reference edge, over a divider period later, so the ring stands in its window
T_HOLD   = 12.8e-9         # hold released after the first edge, before the next window
SETTLE   = 1               # reference cycles at the nominal period before the ladder
MAXSTEP  = 2.5e-12
MAXSTEPS = {"tt": 2.5e-12, "ss": 2.5e-12, "ff": 2e-12}   # as the loop bench: ff stops on a time step too small at 2.5 ps
EDGE     = 20e-12
MISSING  = None
# Reference period offsets in ps, one a cycle. The injection clears the
# ring's phase every cycle, so a cycle's decision follows its own period and
# the error its window started from. The far offsets give the transfer at a
# late and an early ring, as the loop's step and lock runs start, each
# followed by a nominal cycle; the missing edge, last, gives the time-out.
LADDERS = {
    "wide":   (-12, -9, -6, -4, -2.5, -1.5, -0.5, 0.5, 1.5, 2.5, 4, 6, 9, 12),
    "narrow": (-6, -3, -1.5, -0.5, 0.5, 1.5, 3, 6),
    # up and back down, for the decision's hysteresis (make injpath LADDER=updown)
    "updown": (-6, -3, -1.5, -0.5, 0.5, 1.5, 3, 6, 3, 1.5, 0.5, -0.5, -1.5, -3, -6),
}
# The 4.0 GHz mode's late point is the -1 % step run's 0.16 UI late ring,
# which the comparison model needs, so a nominal cycle follows it to give
# its transfer. In the other modes the late point, -0.1 UI, comes last: a
# window that misses it times out, and then serves as the time-out in place
# of the missing edge's.
FAR_UI   = {"3.5": (0.2, 0, -0.1), "4.0": (0.2, 0, -0.16, 0), "4.5": (0.2, 0, -0.1)}
CORE_PS  = 15              # ladder cycles whose error lies this near the lock point fit the fixed point

BITS_F = [f"f{k}" for k in range(9, -1, -1)]
BITS_B = [f"b{k}" for k in range(6, -1, -1)]
SAVED  = ["ref", "ckp", "q", "noedge", "xcore.p0", "xcore.p1", "xcore.p4", "xcore.j",
          "xcore.w", "xcore.tc"]
REPLICA = "xcore.xpd.rep"

DECK = """injection path: txc_core with the fine code held and a period ladder on ref
.include corner.spice
.include cells.spice
.include levels.spice

vdd    vdd    0  {{vdd}}

* reference through 200 ohm with 20 ps edges
vref   refsrc 0  {ref}
rref   refsrc refin 200

* control pins through 1 kohm; hold stands the ring in the first window
ven    ens    0  {{vdd}}
vinj   injs   0  pwl(0 0 {t_inj:.6e} 0 {t_inj_on:.6e} {{vdd}})
vhold  holds  0  pwl(0 0 {t_inj:.6e} 0 {t_inj_on:.6e} {{vdd}} {t_hold:.6e} {{vdd}} {t_hold_off:.6e} 0)
vdivh  divhs  0  pwl(0 {{vdd}} 1n {{vdd}} 1.02n 0)
vpdrst pdrs   0  pwl(0 {{vdd}} 2n {{vdd}} 2.02n 0)
vds1   ds1s   0  {ds1}
vds0   ds0s   0  {ds0}
ren    ens    en      1k
rinj   injs   inj_en  1k
rhold  holds  hold    1k
rdivh  divhs  divhold 1k
rpdrst pdrs   pdrst   1k
rds1   ds1s   divsel1 1k
rds0   ds0s   divsel0 1k

* band and fine bits, static through 1 kohm
{bits}

Xcore refin en divhold inj_en hold pdrst {fbits} {bbits} divsel1 divsel0
+     ckp ckn ref q noedge tmo fdiv vdd 0 txc_core

* serializer clock inputs
Xlp    ckp vdd 0 ckpl INVx8_ASAP7_75t_R
Xln    ckn vdd 0 cknl INVx8_ASAP7_75t_R
Cckp   ckp 0 {{wire*10f}}
Cckn   ckn 0 {{wire*10f}}

.ic v(xcore.p0)=0 v(xcore.p1)={{vdd}} v(xcore.p2)=0 v(xcore.p3)={{vdd}}
.options method=trap
.save {saved}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* uic: the TSPC divider has no DC operating point to find
tran 0.5p {t_stop:.6e} 0 {maxstep:.4g} uic
wrdata waves.txt {saved}
.endc
.end
"""

MODES = {"3.5": (0, 14), "4.0": (1, 16), "4.5": (2, 18)}


class InjPathError(RuntimeError):
    pass


# ── Deck ──────────────────────────────────────────────────────────────────

def schedule(ladder, mode, far=True):
    """Offsets in ps of every cycle after the first edge: settle, ladder, and
    with far the far points and the missing edge."""
    ui = 1 / (MODES[mode][1] * F_REF)
    if not far:
        return [0.0] * SETTLE + list(ladder)
    return ([0.0] * SETTLE + list(ladder) + [round(x * ui * 1e12, 2) for x in FAR_UI[mode]]
            + [MISSING])


def late_cycle(ladder, mode):
    """Cycle of the late far point, counted from the first edge."""
    offsets = schedule(ladder, mode)
    return len(offsets) - len(FAR_UI[mode]) + FAR_UI[mode].index(min(FAR_UI[mode]))


def reference_edges(offsets):
    """Times of every reference edge of the run from the first, a missing one
    included at its nominal time, and whether each is sent."""
    times, sent = [T_FIRST], [True]
    for offset in offsets:
        times.append(times[-1] + T_REF + (offset or 0.0) * 1e-12)
        sent.append(offset is not MISSING)
    return np.array(times), np.array(sent)


def reference_pwl(times, sent):
    """The run's edges, after earlier ones at T_REF from the start, which
    settle the receiver's self-bias before the window is armed."""
    early = [times[0] - k * T_REF for k in range(int(times[0] / T_REF), 0, -1)]
    rises = [r for r in early if r > 0.1e-9] + [r for r, s in zip(times, sent) if s]
    points = ["0 0"]
    for rise in rises:
        fall = rise + T_REF / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}",
                   f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def saved_vectors(folder):
    """The saved nodes, with the detector's replica output where it has one."""
    cells = (Path(folder) / "cells.spice").read_text()
    if ".subckt txc_bbpd" not in cells:
        raise InjPathError(f"no txc_bbpd in {folder}/cells.spice")
    block = cells.split(".subckt txc_bbpd", 1)[1].split(".ends", 1)[0]
    return SAVED + ([REPLICA] if " rep " in block else [])


def deck_text(mode, band, code, times, sent, saved, maxstep=MAXSTEP):
    divsel, _ = MODES[mode]
    bits = []
    for name in BITS_F + BITS_B:
        value = code if name[0] == "f" else band
        high = (value >> int(name[1:])) & 1
        bits.append(f"v{name} {name}s 0 {'{vdd}' if high else '0'}")
        bits.append(f"r{name} {name}s {name} 1k")
    return DECK.format(
        ref=reference_pwl(times, sent), t_inj=T_INJ, t_inj_on=T_INJ + 20e-12,
        t_hold=T_HOLD, t_hold_off=T_HOLD + 20e-12,
        ds1="{vdd}" if divsel & 2 else "0", ds0="{vdd}" if divsel & 1 else "0",
        bits="\n".join(bits), fbits=" ".join(BITS_F), bbits=" ".join(BITS_B),
        saved=" ".join(f"v({v})" for v in saved), t_stop=times[-1] + 1.0e-9,
        maxstep=maxstep)


# ── Figures ───────────────────────────────────────────────────────────────

def turnover(offsets, early):
    """Offset at which the decision turns from late to early, by linear
    interpolation between the two ladder steps either side.

    A longer reference period brings J later against A, so early decisions
    lie on the high side.  More than one turn, or none, is an error."""
    order = np.argsort(offsets)
    x = np.asarray(offsets, dtype=float)[order]
    d = np.asarray(early, dtype=bool)[order]
    turns = np.flatnonzero(d[1:] != d[:-1])
    if len(turns) == 0:
        side = "early" if d[0] else "late"
        raise InjPathError(f"every decision is {side} from {x[0] * 1e12:+.2f} to "
                           f"{x[-1] * 1e12:+.2f} ps: the turn lies outside the ladder")
    if len(turns) > 1 or d[0]:
        pattern = "".join("E" if v else "L" for v in d)
        raise InjPathError(f"decisions over the ladder are not one late-to-early turn "
                           f"({pattern})")
    k = turns[0]
    return 0.5 * (x[k] + x[k + 1]), 0.5 * (x[k + 1] - x[k])


def analyse(t, cols, vdd, n_div, times, sent):
    """Per reference cycle after the first: the period J saw, J less A (the
    error, positive for an early ring), the decision, the stage's delay from
    J, the replica's from A and the period of A into the window; and the
    ring's free period and delay from the cycles between windows."""
    half = 0.5 * vdd
    edges = {name: measure.crossings(t, cols[name], half, "rise")
             for name in ("xcore.j", "xcore.p4", "ckp")}
    j_rise, a_rise, ck_rise = edges["xcore.j"], edges["xcore.p4"], edges["ckp"]
    out_fall = measure.crossings(t, cols["xcore.p0"], half, "fall")
    rep = cols.get(REPLICA)
    rep_fall = measure.crossings(t, rep, half, "fall") if rep is not None else None
    ui = T_REF / n_div

    def j_near(when, span):
        inside = j_rise[np.abs(j_rise - when) < span]
        if len(inside) != 1:
            raise InjPathError(f"{len(inside)} J edges within {span * 1e12:.0f} ps of "
                               f"{when * 1e9:.3f} ns")
        return inside[0]

    previous = j_near(times[0], 0.5e-9)
    rows = []
    for k in range(1, len(times)):
        # a missing edge's J comes at the time-out, up to a UI after A; after
        # a window that timed out already, the ring has walked and the run
        # ends there
        if sent[k]:
            t_j = j_near(times[k], 0.5e-9)
        elif rows and rows[-1]["noedge"]:
            break
        else:
            t_j = j_near(times[k] + 0.5 * ui, 1.2 * ui)
        a_near = a_rise[np.argmin(np.abs(a_rise - t_j))]
        a_before = a_rise[a_rise < a_near - 1e-12]
        out_after = out_fall[out_fall > t_j - 5e-12]
        if not len(a_before) or not len(out_after):
            raise InjPathError(f"cycle {k}: no A edge before the window or no out edge")
        after = t_j + 0.8e-9
        row = {"cycle": k, "sent": bool(sent[k]), "t_j": t_j, "period": t_j - previous,
               "error": t_j - a_near,
               "early": bool(np.interp(after, t, cols["q"]) > half),
               "noedge": bool(np.interp(after, t, cols["noedge"]) > half),
               "d_j": out_after[0] - t_j, "a_period": a_near - a_before[-1],
               "d_rep": np.nan, "out_less_rep": np.nan}
        if rep is not None:
            rep_after = rep_fall[rep_fall > a_near - 5e-12]
            if not len(rep_after):
                raise InjPathError(f"cycle {k}: no replica edge after A")
            row["d_rep"] = rep_after[0] - a_near
            row["out_less_rep"] = out_after[0] - rep_after[0]
        rows.append(row)
        previous = t_j

    # free cycles: A periods and A-to-out delays more than two ring periods
    # from every window's J
    windows = np.array([r["t_j"] for r in rows])

    def far(values):
        return np.array([np.min(np.abs(windows - x)) > 2 * ui for x in values])

    a_free = a_rise[(a_rise > times[0]) & (a_rise < windows[-1])]
    periods = np.diff(a_free)
    keep = far(a_free[:-1]) & far(a_free[1:])
    if keep.sum() < n_div:
        raise InjPathError(f"only {keep.sum()} free A periods")
    d_a = [nxt[0] - x for x in a_free[far(a_free)]
           for nxt in [out_fall[out_fall > x]] if len(nxt) and nxt[0] - x < 0.5 * ui]
    ck = ck_rise[(ck_rise > times[0]) & (ck_rise < windows[-1])]
    return rows, {"t_free": float(np.median(periods[keep])), "d_a": float(np.median(d_a)),
                  "delta_ck": measure.free_periods(ck, windows, n_div, T_REF)}


def fixed_point(rows, n_div, t_free, theta):
    """The reference period at which the error repeats itself at theta.

    Each window's error follows its own period and, through the stage's
    delay from J, the error of the window before, so a monotonic ladder
    reads a turn slightly off the locked one. A plane through the ladder
    cycles near theta, e_k = a*P_k + b*e_(k-1) + c, gives the period at which
    e_k = e_(k-1) = theta."""
    use = [(r["period"], prev["error"], r["error"]) for prev, r in zip(rows[:-1], rows[1:])
           if r["ladder"] and prev["sent"] and abs(r["error"] - theta) < CORE_PS * 1e-12]
    if len(use) < 4:
        raise InjPathError(f"{len(use)} ladder cycles near the lock point, 4 needed")
    data = np.array(use)
    matrix = np.column_stack([data[:, 0], data[:, 1], np.ones(len(data))])
    (a, b, c), *_ = np.linalg.lstsq(matrix, data[:, 2], rcond=None)
    if not a > 0:
        raise InjPathError(f"the error does not grow with the period (slope {a:.3g})")
    return (theta * (1 - b) - c) / a


def read_waves(path, saved):
    """The run's waveforms, each run of equal times cut to its last row."""
    clean = path.with_name("waves_unique.txt")
    clean.write_text(blocks.drop_repeated_times(path.read_text()))
    return measure.read_waveforms(clean, saved)


def measure_ladders(rundir, corner, mode, band, code, maxstep=MAXSTEP, vdd=None, far=True,
                    measure=None):
    """measure_path on the narrow ladder, and once more on the wide one in
    rundir/wide when the turn lies past it; also the ladder's name, the CPU
    seconds of both runs and the first run's error, if any."""
    measure = measure or measure_path
    before = spicerun.thread_cpu_seconds()
    try:
        figures, points = measure(rundir, corner, mode, band, code, LADDERS["narrow"],
                                  maxstep, vdd, far)
        return figures, points, "narrow", spicerun.thread_cpu_seconds() - before, None
    except InjPathError as exc:
        # a code a few steps off puts the turn past the narrow ladder's
        # +-6 ps; the wide one reaches +-12 ps
        if "outside the ladder" not in str(exc):
            raise
        first = exc
    figures, points = measure(Path(rundir) / "wide", corner, mode, band, code, LADDERS["wide"],
                              maxstep, vdd, far)
    return figures, points, "wide", spicerun.thread_cpu_seconds() - before, first


def measure_path(rundir, corner, mode, band, code, ladder=LADDERS["narrow"],
                 maxstep=MAXSTEP, vdd=None, far=True):
    """One run of the whole core at band and code: its figures in a dict, and
    the transfer points.  Without far, the run stops after the ladder, and
    gives delta and theta but no transfer or time-out."""
    _, n_div = MODES[mode]
    vdd = vdd or float(spicerun.corner_table()[corner]["vdd"])
    ui = T_REF / n_div
    folder = spicerun.prepare(Path(rundir), corner)
    offsets = schedule(ladder, mode, far)
    times, sent = reference_edges(offsets)
    deck = folder / "injpath.sp"
    saved = saved_vectors(folder)
    deck.write_text(spicerun.with_iteration_count(
        deck_text(mode, band, code, times, sent, saved, maxstep)))
    before = spicerun.thread_cpu_seconds()
    spicerun.run(deck, folder, timeout=3600)
    cpu_s = spicerun.thread_cpu_seconds() - before
    t, cols = read_waves(folder / "waves.txt", saved)
    rows, free = analyse(t, cols, vdd, n_div, times, sent)
    for row, offset in zip(rows, offsets):
        row["ladder"] = offset is not MISSING and offset in ladder and row["cycle"] > SETTLE
    ladder_rows = [r for r in rows if r["ladder"]][:len(ladder)]
    late = next((r for r in rows if r["cycle"] == late_cycle(ladder, mode)), None) if far else None
    if any(r["noedge"] for r in rows if r["sent"] and r is not late):
        raise InjPathError(f"mode {mode}: a window with its reference edge timed out")
    late_missed = bool(late and late["noedge"])

    # lock point: the decision's turn in J less A, then the period that holds it
    errors = [r["error"] for r in ladder_rows]
    e_turn, e_res = turnover(errors, [r["early"] for r in ladder_rows])
    theta = e_turn
    if not np.isnan(ladder_rows[0]["out_less_rep"]):
        # the arbiter compares out with rep, so within the decisions' bracket
        # the lock point is where the two edges meet
        order = np.argsort(errors)
        gaps = np.array([ladder_rows[i]["out_less_rep"] for i in order])
        sorted_errors = np.array(errors)[order]
        if np.all(np.diff(gaps) < 0) and gaps[0] > 0 > gaps[-1]:
            meet = float(np.interp(0.0, gaps[::-1], sorted_errors[::-1]))
            if abs(meet - e_turn) <= e_res:
                theta = meet
    period = fixed_point(rows, n_div, free["t_free"], theta)
    delta = n_div * free["t_free"] - period

    # parts: the injected edge against the free stage's edge from the armed
    # A, the shift of A in the armed cycle, and what the following cycles add
    near = sorted(ladder_rows, key=lambda r: abs(r["error"] - theta))[:2]
    d_j = float(np.mean([r["d_j"] for r in near]))
    a_shift = float(np.mean([r["a_period"] for r in near])) - free["t_free"]
    injected = theta + d_j - free["d_a"]
    rest = delta + injected + a_shift

    # transfer for the model: the error each window left, from the next one's
    points = []
    for row, nxt in zip(rows[:-1], rows[1:]):
        if row["sent"] and nxt["sent"] and not nxt["noedge"]:
            left = nxt["error"] - (nxt["period"] - n_div * free["t_free"])
            points.append((row["error"] / ui, left / ui))
    missing = [late] if late_missed else [r for r in rows if not r["sent"]]
    if far and (len(missing) != 1 or not missing[0]["noedge"]):
        raise InjPathError("the window without a reference edge did not time out")

    with open(folder / "cycles.csv", "w") as handle:
        handle.write("cycle,sent,period_offset_ps,error_ps,early,noedge,d_j_ps,d_rep_ps,"
                     "out_less_rep_ps,a_period_ps\n")
        for r in rows:
            handle.write(f"{r['cycle']},{int(r['sent'])},{(r['period'] - T_REF) * 1e12:.3f},"
                         f"{r['error'] * 1e12:.3f},{int(r['early'])},{int(r['noedge'])},"
                         f"{r['d_j'] * 1e12:.3f},{r['d_rep'] * 1e12:.3f},"
                         f"{r['out_less_rep'] * 1e12:.3f},{r['a_period'] * 1e12:.3f}\n")
    figures = {
        "band": band, "code": code, "f_free_ghz": 1e-9 / free["t_free"],
        "delta_ps": delta * 1e12, "theta_ps": theta * 1e12, "theta_res_ps": e_res * 1e12,
        "injected_ps": injected * 1e12, "a_shift_ps": a_shift * 1e12, "rest_ps": rest * 1e12,
        "drift_ps": free["delta_ck"] * 1e12,
        "cpu_minutes": cpu_s / 60,
    }
    if far:
        figures["timeout_ui"] = missing[0]["error"] / ui
        figures["late_captured"] = 0 if late_missed else 1
    else:
        points = []
    if not np.isnan(near[0]["out_less_rep"]):
        figures["out_less_rep_ps"] = float(np.mean([r["out_less_rep"] for r in near])) * 1e12
    return figures, points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--modes", default="3.5,4.0,4.5")
    parser.add_argument("--rundir")
    parser.add_argument("--ladder", default="narrow", choices=sorted(LADDERS))
    parser.add_argument("--band", type=int, help="band and code for one mode, else calibrated")
    parser.add_argument("--code", type=int)
    parser.add_argument("--maxstep", type=float, help="largest time step in s, else the corner's")
    args = parser.parse_args()
    rundir = Path(args.rundir or ROOT / "build" / "injpath" / args.corner)
    modes = args.modes.split(",")
    maxstep = args.maxstep or MAXSTEPS.get(args.corner, MAXSTEP)
    spicerun.print_revision()

    def one(mode):
        if args.band is not None:
            band, code = args.band, args.code
        else:
            # run as a script, this folder stands first on the path and hides
            # the package of the same name that the loop bench imports
            here = Path(__file__).resolve().parent
            sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != here]
            sys.path.insert(0, str(ROOT / "benches" / "loop"))
            import loop
            ctx = loop.calibrate(args.corner, mode, rundir / f"cal{mode}", f"{maxstep * 1e12:g}p")
            band, code = ctx.band, ctx.preset
        print(f"* mode {mode}: band {band}, code {code}", flush=True)
        return measure_path(rundir / f"mode{mode}", args.corner, mode, band, code,
                            LADDERS[args.ladder], maxstep)

    with ThreadPoolExecutor(len(modes)) as pool:
        results = dict(zip(modes, pool.map(one, modes)))
    for mode, (values, points) in results.items():
        print(f"* mode {mode}: " + ", ".join(f"{k} {v:.4g}" for k, v in values.items()))
        print(f"* mode {mode} transfer (UI): "
              + " ".join(f"({x:+.4f},{e:+.4f})" for x, e in points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
