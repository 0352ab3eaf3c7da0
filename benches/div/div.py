# ════════════════════════════════════════════════════════════════════════════
#  div.py                 feedback divider testbench driver
# ════════════════════════════════════════════════════════════════════════════
"""div.py [--corner tt] [--temp T] [--vdd V] [--rundir DIR] [--modes 3.5,4.0,4.5]"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spicerun                                   # noqa: E402
from model import divider                         # noqa: E402
from model.measure import MeasureError, read_waveforms  # noqa: E402

# ── Settings ──────────────────────────────────────────────────────────────

F_REF      = 250e6
MODES      = {"3.5": (0, 14), "4.0": (1, 16), "4.5": (2, 18)}
FMAX_GOAL  = {"ss": 6e9, "tt": 8e9, "ff": 10.5e9}
CUT_GOAL   = 0.15          # UI, the earliest injection leaves this much high phase
R_SOURCE   = 100           # ring tap output resistance
RAMP       = 25e-12        # 0 to 100 %, about 15 ps from 20 to 80 %
LEAD       = 6             # ck edges before hold is released
CHIRP_FROM = 0.9           # of the corner's goal
CHIRP_STEP = 1.04          # per reference period
CHIRP_LEN  = 12            # ends at 1.39 times the goal
CUTS       = (0.21, 0.19, 0.17, 0.15, 0.13, 0.11, 0.09, 0.07, 0.05)   # UI, one per period
MAX_STEP   = 1e-12
WORKERS    = 1

DECK = """txc_div testbench, {title}
.include corner.spice
.include cells.spice
.options method=trap

vdd   vdd   0  {{vdd}}
vdl   vdl   0  {{vdd}}

* ring tap p2: source resistance, real edges, the next stage and a band-0 bank
vck   ckg   0  pwl(
{pwl}
+ )
rck   ckg   ck  {r_source}
Nlp   ckl   ck  vdl  vdl  pmos_rvt l=20n nfin=8
Nln   ckl   ck  0    0    nmos_rvt l=20n nfin=8
cckl  ckl   0   {{wire*1f}}
Xbank ck 0 0 0 0 0 0 0 vdl 0 txc_capbank
cck   ck    0   {{wire*1f}}

* mode pins and hold through 1 kohm, hold released in a low ck phase
vs1   s1g   0  {sel1}
vs0   s0g   0  {sel0}
vho   hog   0  pwl(0 {{vdd}} {t_release:.6e} {{vdd}} {t_released:.6e} 0)
rs1   s1g   divsel1  1k
rs0   s0g   divsel0  1k
rho   hog   hold     1k

xdiv  ck divsel1 divsel0 hold tc fdiv vdd 0 txc_div

* window input on tc, control logic input on fdiv
xltc  tc    vdl  0  tcl  BUFx2_ASAP7_75t_R
xlfd  fdiv  vdl  0  fdl  BUFx2_ASAP7_75t_R
ctc   tc    0   {{wire*1f}}
cfd   fdiv  0   {{wire*1f}}

* uic because the TSPC divider has no DC operating point
.tran {max_step:.3e} {t_stop:.6e} 0 {max_step:.3e} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata wave.txt v(ck) v(tc) v(fdiv) v(hold) i(vdd)
.endc
.end
"""


class BenchError(RuntimeError):
    pass


# ── Clock ─────────────────────────────────────────────────────────────────

def pwl_points(periods, highs, vdd, start):
    """PWL of a clock whose period k and high phase k (at half swing) are given."""
    points = [(0.0, 0.0)]
    rise = start
    for period, high in zip(periods, highs):
        if high >= RAMP:
            points += [(rise, 0.0), (rise + RAMP, vdd),
                       (rise + high, vdd), (rise + high + RAMP, 0.0)]
        else:
            # a phase shorter than the ramp is a triangle with the same width at half swing
            peak = vdd * (high + RAMP) / (2 * RAMP)
            points += [(rise, 0.0), (rise + (high + RAMP) / 2, peak),
                       (rise + high + RAMP, 0.0)]
        rise += period
    return points, rise


def pwl_text(points):
    lines, row = [], []
    for time, level in points:
        row.append(f"{time:.6e} {level:.4f}")
        if len(row) == 4:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    return "\n".join(lines)


def chirp(goal, n_div):
    """Lead-in at the start frequency, then one step up every reference period."""
    freqs = [CHIRP_FROM * goal] * (LEAD + 1 + n_div)
    for step in range(1, CHIRP_LEN):
        freqs += [CHIRP_FROM * goal * CHIRP_STEP ** step] * n_div
    periods = [1 / f for f in freqs]
    return periods, [p / 2 for p in periods]


def cut_clock(n_div, launch_index):
    """Mode frequency with one high phase per reference period cut, at the
    edge after tc's launch edge, shorter each period as CUTS lists."""
    ui = 1 / (n_div * F_REF)
    count = launch_index + 1 + len(CUTS) * n_div + 2
    highs = [ui / 2] * count
    periods = [ui] * count
    for step, cut in enumerate(CUTS):
        index = launch_index + 1 + step * n_div
        highs[index] = cut * ui
        periods[index] = highs[index] + ui / 2
    return periods, highs


# ── Runs ──────────────────────────────────────────────────────────────────

def write_corner(rundir, corner, temp, vdd):
    rundir = spicerun.prepare(rundir, corner)
    if os.environ.get("SIGNOFF_HEADER"):
        if temp is not None or vdd is not None:
            raise BenchError("no temperature or supply override under signoff")
    header = (rundir / "corner.spice").read_text()
    if temp is not None:
        header = re.sub(r"(?im)^\.temp\s+\S+", f".temp {temp}", header)
    if vdd is not None:
        header = re.sub(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", header)
    (rundir / "corner.spice").write_text(header)
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header)
    if not match:
        raise BenchError(f"no vdd in {rundir / 'corner.spice'}")
    return float(match.group(1))


def simulate(rundir, corner, temp, vdd_override, title, mode, periods, highs):
    vdd = write_corner(rundir, corner, temp, vdd_override)
    divsel, _ = MODES[mode]
    start = 2 * periods[0]
    points, t_end = pwl_points(periods, highs, vdd, start)
    rises = start + np.concatenate(([0.0], np.cumsum(periods[:-1])))
    t_release = rises[LEAD] + highs[LEAD] + 0.25 * periods[LEAD]
    deck = DECK.format(title=title, pwl=pwl_text(points), r_source=R_SOURCE,
                       sel1="{vdd}" if divsel & 2 else "0",
                       sel0="{vdd}" if divsel & 1 else "0",
                       t_release=t_release, t_released=t_release + 20e-12,
                       max_step=MAX_STEP, t_stop=t_end)
    path = Path(rundir) / "div.sp"
    path.write_text(spicerun.with_iteration_count(deck))
    spicerun.run(path, rundir)
    t, waves = read_waveforms(Path(rundir) / "wave.txt", ["ck", "tc", "fdiv", "hold", "i(vdd)"])
    return vdd, t, waves


def fmax_run(rundir, corner, temp, vdd, mode):
    _, n_div = MODES[mode]
    periods, highs = chirp(FMAX_GOAL[corner], n_div)
    vdd, t, w = simulate(rundir, corner, temp, vdd, f"ck chirp, mode {mode}", mode,
                         periods, highs)
    items = divider.intervals(t, w["ck"], w["tc"], vdd)
    f_max, reached = divider.fmax(items, n_div)
    first = divider.restart_count(t, w["ck"], w["tc"], w["hold"], vdd)
    return {"f_max": f_max, "reached": reached, "restart": first}


def lock_run(rundir, corner, temp, vdd, mode, restart):
    _, n_div = MODES[mode]
    ui = 1 / (n_div * F_REF)
    periods, highs = cut_clock(n_div, LEAD + restart)
    vdd, t, w = simulate(rundir, corner, temp, vdd, f"injection-cut ck, mode {mode}", mode,
                         periods, highs)
    items = divider.intervals(t, w["ck"], w["tc"], vdd)
    phase, reached = divider.min_phase(items, n_div)
    wrong = divider.first_wrong(items, n_div)
    good = items[:wrong] if wrong is not None else [i for i in items if i.closed]
    stop = items[wrong].start if wrong is not None else good[-1].start + n_div * ui
    keep = t <= stop
    timing = divider.tc_timing(t[keep], w["ck"][keep], w["tc"][keep], vdd, ui)
    span = (t >= good[0].start) & (t <= good[-1].start)
    if good[-1].start - good[0].start < ui * n_div:
        span = (t >= good[0].start) & (t <= good[0].start + n_div * ui)
    current = np.trapezoid(w["i(vdd)"][span], t[span]) / (t[span][-1] - t[span][0])
    return {"phase": phase, "reached": reached, "ui": ui, "timing": timing,
            "power": -current * vdd}


# ── Report ────────────────────────────────────────────────────────────────

def report(corner, results):
    goal = FMAX_GOAL[corner]
    lines = []
    worst = {"fmax": np.inf, "phase_ui": 0.0, "phase_ps": 0.0, "setup": np.inf,
             "delay": 0.0}
    for mode, (fm, lk) in results.items():
        tag = f"n{MODES[mode][1]}"
        ui = lk["ui"]
        timing = lk["timing"]
        phase_ui = lk["phase"] / ui
        lines += [
            f"fmax_ghz_{tag} = {fm['f_max'] / 1e9:.3f}",
            f"fmax_found_{tag} = {int(fm['reached'])}",
            f"restart_edges_{tag} = {fm['restart']}",
            f"min_phase_ps_{tag} = {lk['phase'] * 1e12:.2f}",
            f"min_phase_ui_{tag} = {phase_ui:.3f}",
            f"min_phase_found_{tag} = {int(lk['reached'])}",
            f"margin_ui_{tag} = {CUT_GOAL - phase_ui:.3f}",
            f"tc_delay_ps_{tag} = {timing.delay * 1e12:.2f}",
            f"tc_delay_ui_{tag} = {timing.delay / ui:.3f}",
            f"tc_high_ui_{tag} = {timing.high / ui:.3f}",
            f"tc_setup_ui_{tag} = {timing.settle_to_a / ui:.3f}",
            f"power_uw_{tag} = {lk['power'] * 1e6:.2f}",
        ]
        worst["fmax"] = min(worst["fmax"], fm["f_max"])
        worst["phase_ui"] = max(worst["phase_ui"], phase_ui)
        worst["phase_ps"] = max(worst["phase_ps"], lk["phase"])
        worst["setup"] = min(worst["setup"], timing.settle_to_a / ui)
        worst["delay"] = max(worst["delay"], timing.delay / ui)
    lines += [
        f"fmax_ghz = {worst['fmax'] / 1e9:.3f}",
        f"fmax_goal_ghz = {goal / 1e9:.3f}",
        f"min_phase_ps = {worst['phase_ps'] * 1e12:.2f}",
        f"min_phase_ui = {worst['phase_ui']:.3f}",
        f"margin_ui = {CUT_GOAL - worst['phase_ui']:.3f}",
        f"tc_delay_ui = {worst['delay']:.3f}",
        f"tc_setup_ui = {worst['setup']:.3f}",
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(description="feedback divider testbench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--rundir", default=None)
    parser.add_argument("--modes", default="3.5,4.0,4.5")
    args = parser.parse_args()
    if args.corner not in FMAX_GOAL:
        sys.exit(f"div.py: unknown corner {args.corner!r}")
    spicerun.print_revision()
    modes = args.modes.split(",")
    if any(mode not in MODES for mode in modes):
        sys.exit(f"div.py: modes are {', '.join(MODES)}")
    rundir = Path(args.rundir or os.environ.get("SIGNOFF_DIR") or
                  ROOT / "build" / "div" / args.corner)

    # The chirp gives the restart's edge count, which places the cuts.
    def both(mode):
        tag = mode.replace(".", "p")
        fm = fmax_run(rundir / f"fmax_{tag}", args.corner, args.temp, args.vdd, mode)
        lk = lock_run(rundir / f"lock_{tag}", args.corner, args.temp, args.vdd, mode,
                      fm["restart"])
        return fm, lk

    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            done = list(pool.map(both, modes))
    except (spicerun.SpiceError, MeasureError, BenchError) as exc:
        sys.exit(f"div.py: {exc}")
    for line in report(args.corner, dict(zip(modes, done))):
        print(line)


if __name__ == "__main__":
    main()
