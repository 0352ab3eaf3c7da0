# ════════════════════════════════════════════════════════════════════════════
#  blocks.py              block figures at one corner, and the model table
# ════════════════════════════════════════════════════════════════════════════
"""blocks.py [--corner tt] [--rundir DIR] [--parts ring,duty,dnl,delta,inject,path,noise,model,div,window]

The parts inject, div and window call benches/window/window.py (a short
sweep in the 4.0 GHz mode for inject) and benches/div/div.py in folders of
the run folder; div and window are not run by default.  The path part runs
benches/injpath/injpath.py in each mode at the band and code that the ring
part's table gives.  The model part runs the z-domain model and the C
bring-up on the table that the other parts wrote, so it needs ring, dnl,
path and inject (or window).  The noise part (benches/noise/noise.py)
estimates the integrated jitter at each mode's path band and code, with
the injection share of the path part's transfer, so it needs ring and path.

Mismatch is a 10 mV threshold sigma per transistor (delvtrand), drawn per
instance from seeds 1 to 16, 10 mV/sqrt(m) for an instance with m.  Each
seeded duty run ends with one window with no reference, whose time-out is
read against its bounds over the seeds.
"""

import argparse
import os
import re
import resource
import sys
import itertools
import queue
import threading
import time
from concurrent.futures import Future
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "injpath"))
sys.path.insert(0, str(ROOT / "benches" / "noise"))

import injpath                                    # noqa: E402
import noise                                      # noqa: E402
import spicerun                                   # noqa: E402
from model import blocks, measure, mismatch, phasenoise, runs, shim, zmodel   # noqa: E402

# ── Settings ──────────────────────────────────────────────────────────────

PARTS         = ("ring", "duty", "dnl", "delta", "inject", "path", "noise", "model", "div",
                 "window")
# the divider and full window benches take over half the bench's CPU, so the
# signoff run leaves them to their own make targets
# the detector's 16-seed mismatch part takes about a fifth of the bench's CPU,
# and no row judges it, so it runs with make blocks PARTS=...,delta
DEFAULT_PARTS = ("ring", "duty", "dnl", "inject", "path", "noise", "model")
PATH_SPAN     = 64                # codes between the path part's two free-run points
PATH_PERIODS  = 8
PATH_SETTLE   = 10e-9             # at ss the bias brings the ring to 0.1 % by 7 ns and to 0.02 % by 10 ns
F_REF         = 250e6
F_MODE        = 4.0e9
F_LOW         = 3.5e9
F_HIGH        = 4.5e9
SEEDS         = range(1, 17)
# a thread for every job the bench can have waiting, so that a seeded job
# waiting for a core at its low rank never holds a thread that the ring's
# chain needs (the pool of cores, not this count, bounds the simulations)
JOBS          = int(os.environ.get("BLOCKS_JOBS", "48"))
RING          = 0                 # ranks of the waiting runs, lowest first
SEEDED        = 1
# ranks in the pool of cores shared with the other benches (spicerun.Core):
# the ring's chain and the injection path, which the model waits on, first
# after the loop's; the DAC's short runs, which are the dac bench itself,
# with the loop's; the one long injection sweep beside the loop's long runs;
# the seeded duty runs last, to fill the cores at the end
POOL_RANKS    = {"ring": 1, "path": 1, "noise": 1, "dnl": 0, "inject": 2, "duty": 3, "delta": 3,
                 "div": 3, "window": 3}
# without it txc_bbpd has no operating point at -40 C; the DAC's nA steps
# must not see it (0.12 to 0.17 LSB at ss)
SHUNT         = "rshunt=1e9"
MAXSTEP       = 2.5e-12           # 4 ps aborted at tt with a time step too small
# at ff nearly every ring deck stopped at 2.5 ps and ran again at 2.25 ps, so
# ff starts there rather than repeat a run from zero
STEPS         = {"tt": 2.5e-12, "ss": 2.5e-12, "ff": 2.25e-12}
T_START       = 7e-9              # bias start-up and first period settled to 0.1 %; at ss and -40 C the ring starts 3.9 ns in
T_DUTY        = 4e-9              # at ss the ring starts about 3 ns in (seed 6 at 2.98 ns), and its period is then within 1 %
DUTY_PERIODS  = 2
OUTPUTS       = ("ckp", "ckn")
CARRY_PERIODS = 4
GUESS_ERROR   = 0.015             # coarse pass's tuning guess against the scan
EXTEND        = 3                 # bands added where the scan fell short
COARSE        = (0, 16, 32, 48, 64, 96, 127)
FIXED         = (32, 512)
CARRY_CODES   = (0, 127, 128, 255, 256, 511, 512, 767, 768, 1023)
DUTY_BLOCKS   = {"txc_stage", "txc_injstage", "txc_capbank", "txc_outbuf"}
WINDOW_BLOCKS = {"txc_window"}
WINDOW_SEED   = 100               # the window's draws come from seed + 100, so that the duty draws stay as they were
TIMEOUT_FLOOR = 0.3               # UI, the late capture edge
TIMEOUT_LIMIT = 0.5               # UI, where the time-out's half-period reaches the whole period
DNL_BLOCKS    = {"txc_bias", "txc_finedac"}
PD_BLOCKS     = {"txc_bbpd", "txc_injstage"}
G_TABLE       = "injection_transfer.csv"

DIV_NAMES     = ("fmax_ghz", "min_phase_ui", "margin_ui")
WINDOW_NAMES  = ("capture_lo_ui", "capture_hi_ui", "timeout_ui", "timeout_max_ui",
                 "windows_per_ref", "min_pulse_ps", "g_slope", "w_rise_ui", "min_half_pct",
                 "max_half_pct", "back_periods", "not_back")
INJECT_NAMES  = ("capture_lo_ui", "capture_hi_ui", "timeout_ui", "g_slope", "w_rise_ui",
                 "min_half_pct", "max_half_pct", "back_periods", "not_back")

BITS_F = [f"f{k}" for k in range(9, -1, -1)]
BITS_B = [f"b{k}" for k in range(6, -1, -1)]


class BenchError(RuntimeError):
    pass


# ── Core deck ─────────────────────────────────────────────────────────────

CORE = """blocks: txc_core with static control and stepped band and fine bits
.include corner.spice
.include cells.spice
.include levels.spice
{library}
vdd    vdd    0  {{vdd}}

* reference idle, 200 ohm source and its route
vref   refsrc 0  0
rref   refsrc refin 200
Crefin refin  0  {{wire*1f}}

* control pins through 1 kohm, injection off
ven    ens    0  {{vdd}}
{inj}
vhold  holds  0  0
vdivh  divhs  0  pwl(0 {{vdd}} 1n {{vdd}} 1.02n 0)
vpdrst pdrs   0  pwl(0 {{vdd}} 2n {{vdd}} 2.02n 0)
vds1   ds1s   0  0
{ds0}
ren    ens    en      1k
rinj   injs   inj_en  1k
rhold  holds  hold    1k
rdivh  divhs  divhold 1k
rpdrst pdrs   pdrst   1k
rds1   ds1s   divsel1 1k
rds0   ds0s   divsel0 1k

* band and fine bits, 1 kohm PWL sources stepped during the run
{bits}

* core and the serializer clock inputs
{core}
{loads}
Cckp   ckp 0 {{wire*10f}}
Cckn   ckn 0 {{wire*10f}}

.ic v(xcore.p0)=0 v(xcore.p1)={{vdd}} v(xcore.p2)=0 v(xcore.p3)={{vdd}}
.options method=trap
.save {saved}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* uic: the TSPC divider has no DC operating point to find
{run}
wrdata waves.txt {saved}
.endc
.end
"""

CORE_LINE = ("Xcore refin en divhold inj_en hold pdrst " + " ".join(BITS_F) + " "
             + " ".join(BITS_B) + " divsel1 divsel0 ckp ckn ref q noedge tmo fdiv vdd 0 txc_core")
LOAD_LINES = ["Xlp ckp vdd 0 ckpl INVx8_ASAP7_75t_R",
              "Xln ckn vdd 0 cknl INVx8_ASAP7_75t_R"]


def bit_sources(steps):
    """PWL sources for the band and fine bits; steps are (band, code, length)."""
    lines = []
    for name, width, index in [(b, 7, 0) for b in BITS_B] + [(f, 10, 1) for f in BITS_F]:
        weight = int(name[1:])
        points, t, previous = [], 0.0, None
        for step in steps:
            value = "{vdd}" if (step[index] >> weight) & 1 else "0"
            if previous is None:
                points.append(f"0 {value}")
            elif value != previous:
                points.append(f"{t:.6e} {previous} {t + 20e-12:.6e} {value}")
            previous = value
            t += step[2]
        lines.append(f"v{name} {name}s 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}s {name} 1k")
    return "\n".join(lines)


INJ_OFF = "vinj   injs   0  0"
DS0_HIGH = "vds0   ds0s   0  {vdd}"
RUN = "tran 0.5p {t_stop:.6e} 0 {maxstep:.4g} uic"

# One window with no reference after the last step, in the 3.5 GHz mode: the
# divider changes its ratio as the step ends, injection is enabled while tc
# is low, and the run stops 2.5 periods after J falls. The divider's count
# is not known ahead, so the deck finds tc while paused.
TIMEOUT_RUN = """stop when time = {t_end:.6e}
tran 0.5p {t_stop:.6e} 0 {maxstep:.4g} uic
meas tran tcr when v(xcore.tc)={half:.4g} rise=LAST
meas tran tcf when v(xcore.tc)={half:.4g} fall=LAST
let ten = {t_end:.6e} + 20p
if tcr > tcf
  let ten = tcr + {wait:.4e}
end
alter @vinj[pulse] = [ 0 {vdd:.4g} $&ten 20p 20p 1u 2u ]
delete all
stop when v(xcore.j) < {half:.4g}
resume
let tend = time[length(time)-1] + {after:.4e}
delete all
stop when time > $&tend
resume"""
TIMEOUT_SAVED = ["xcore.p4", "xcore.j", "xcore.tc", "ref", "noedge"]
TIMEOUT_SPAN  = 40               # periods after the steps at most, should no window come


def core_deck(steps, saved, library="", core=CORE_LINE, loads=LOAD_LINES,
              maxstep=MAXSTEP, timeout=None):
    """The core deck over the steps; timeout, (vdd, period), adds the
    window with no reference after them."""
    t_stop = sum(step[2] for step in steps)
    inj, ds0, run = INJ_OFF, DS0_HIGH, RUN.format(t_stop=t_stop, maxstep=maxstep)
    if timeout is not None:
        vdd, period = timeout
        inj = "vinj   injs   0  pulse(0 {vdd} 1u 20p 20p 1u 2u)"
        ds0 = f"vds0   ds0s   0  pwl(0 {{vdd}} {t_stop:.6e} {{vdd}} {t_stop + 20e-12:.6e} 0)"
        run = TIMEOUT_RUN.format(t_end=t_stop, t_stop=t_stop + TIMEOUT_SPAN * period,
                                 maxstep=maxstep, half=0.5 * vdd, vdd=vdd, wait=3 * period,
                                 after=2.5 * period)
    return CORE.format(library=library, bits=bit_sources(steps), core=core,
                       loads="\n".join(loads), saved=" ".join(f"v({s})" for s in saved),
                       inj=inj, ds0=ds0, run=run)


def step_times(steps):
    edges = np.cumsum([0.0] + [s[2] for s in steps])
    return list(zip(edges[:-1], edges[1:]))


# ── Runs ──────────────────────────────────────────────────────────────────

class Workers:
    """JOBS threads taking the waiting job of lowest rank first.

    The ring's chain (coarse pass, scans, carries) is the longest path, so it
    goes ahead of the seeded runs queued before it.
    """

    def __init__(self, count):
        self.queue = queue.PriorityQueue()
        self.order = itertools.count()
        self.closed = False
        self.threads = [threading.Thread(target=self.work, daemon=True) for _ in range(count)]
        for thread in self.threads:
            thread.start()

    def submit(self, rank, function, *args):
        future = Future()
        self.queue.put((rank, next(self.order), future, function, args))
        return future

    def work(self):
        while True:
            _, _, future, function, args = self.queue.get()
            if future is None:
                return
            if self.closed or not future.set_running_or_notify_cancel():
                future.cancel()
                continue
            try:
                future.set_result(function(*args))
            except BaseException as exc:
                future.set_exception(exc)

    def shutdown(self):
        """Drop the jobs not started, wait for the running ones."""
        self.closed = True
        for _ in self.threads:
            self.queue.put((float("inf"), next(self.order), None, None, None))
        for thread in self.threads:
            thread.join()


class Runner:
    """ngspice runs in their own folders, at most JOBS at once."""

    def __init__(self, rundir, corner, step=MAXSTEP):
        self.rundir = Path(rundir)
        self.corner = corner
        self.pool = Workers(JOBS)
        self.lock = threading.Lock()
        self.runs = 0
        self.step = step
        self.cpu = {}
        self.iterations = {}
        self.uncounted = {}
        self.spans = {}

    def folder(self, name):
        return spicerun.prepare(self.rundir / name, self.corner)

    def spice(self, folder, deck_name, deck, retries=3):
        """Run deck in folder; a time step too small retries with 10 % smaller steps.

        The step that last worked is kept for the decks that follow, since at
        ff nearly every ring deck needed the retry."""
        path = folder / deck_name
        text = spicerun.with_iteration_count(
            deck.replace(f"0 {MAXSTEP:.4g} uic", f"0 {self.step:.4g} uic"))
        for attempt in range(retries + 1):
            path.write_text(text)
            try:
                log = spicerun.run(path, folder)
                found = re.search(r"0 ([0-9.e+-]+) uic", text)
                if found:
                    with self.lock:
                        self.step = min(self.step, float(found.group(1)))
                return log
            except spicerun.SpiceError:
                log = folder / (path.stem + ".log")
                if not log.exists() or "too small" not in log.read_text() or attempt == retries:
                    raise
                found = re.search(r"0 ([0-9.e+-]+) uic", text)
                if not found:
                    raise
                step = float(found.group(1))
                text = text.replace(f"0 {step:.4g} uic", f"0 {0.9 * step:.4g} uic")
            finally:
                with self.lock:
                    self.runs += 1

    def submit(self, rank, part, function, *args):
        return self.pool.submit(rank, self.charged, part, function, args)

    def charged(self, part, function, args):
        """One job, its processes' CPU and its time span added to part's."""
        spicerun.set_rank(POOL_RANKS[part])
        before, start = spicerun.thread_cpu_seconds(), time.monotonic()
        counted_before, uncounted_before = spicerun.thread_iterations()
        try:
            return function(*args)
        finally:
            spent, stop = spicerun.thread_cpu_seconds() - before, time.monotonic()
            counted, uncounted = spicerun.thread_iterations()
            with self.lock:
                self.cpu[part] = self.cpu.get(part, 0.0) + spent
                self.iterations[part] = (self.iterations.get(part, 0)
                                         + counted - counted_before)
                self.uncounted[part] = (self.uncounted.get(part, 0)
                                        + uncounted - uncounted_before)
                first, last = self.spans.get(part, (start, stop))
                self.spans[part] = (min(first, start), max(last, stop))


def vdd_of(corner):
    return float(os.environ.get("SIGNOFF_VDD") or spicerun.corner_table()[corner]["vdd"])


def read_waves(folder, names):
    raw = folder / "waves.txt"
    clean = folder / "waves_unique.txt"
    clean.write_text(blocks.drop_repeated_times(raw.read_text()))
    return measure.read_waveforms(clean, names)


def library_text(folder):
    """Cells of the run folder and the levels it includes."""
    text = (folder / "cells.spice").read_text()
    for line in (folder / "levels.spice").read_text().splitlines():
        if line.lower().startswith(".include"):
            text += "\n" + Path(line.split(None, 1)[1].strip()).read_text()
    return text


# ── Ring ──────────────────────────────────────────────────────────────────

def run_steps(runner, name, steps, periods):
    """Frequency at each (band, code, length) step of one core transient."""
    folder = runner.folder(name)
    vdd = vdd_of(runner.corner)
    runner.spice(folder, "steps.sp", core_deck(steps, ["xcore.p4"]))
    t, cols = read_waves(folder, ["xcore.p4"])
    edges = measure.crossings(t, cols["xcore.p4"], 0.5 * vdd, "rise")
    found = {}
    for (band, code, _), (start, stop), count in zip(steps, step_times(steps), periods):
        found[(band, code)] = blocks.step_frequency(edges, start, stop, count)
    return found


def step_length(f_guess, periods, margin=1.2):
    # two edges dropped, the timed periods, and half a period of slack
    return margin * (periods + 2.5) / f_guess


class TuningGuess:
    """Period linear in the band code, scaled by the fine code's share."""

    def __init__(self, coarse):
        bands = np.array([b for (b, c) in coarse if c == 512], dtype=float)
        periods = np.array([1 / coarse[(b, 512)] for b in bands.astype(int)])
        self.slope, self.offset = np.polyfit(bands, periods, 1)
        self.down = coarse[(127, 0)] / self.mid(127)
        self.up = coarse[(0, 1023)] / self.mid(0)

    def mid(self, band):
        return 1 / (self.offset + self.slope * band)

    def at(self, band, code):
        scale = 1 + (self.up - 1) * (code - 512) / 511 if code >= 512 else \
            1 - (1 - self.down) * (512 - code) / 512
        return self.mid(band) * scale


def ring_coarse(runner):
    # half-range code steps only, because a full-range step leaves a slow tail
    points = [(0, 1023)] + [(b, 512) for b in COARSE] + [(127, 0)]
    guess = lambda b: 5.2e9 * 0.6 * 68 / (68 + b)      # slower than any corner
    steps = [(0, 512, T_START)] + [(b, c, step_length(guess(b), 2)) for b, c in points]
    return run_steps(runner, "ring_coarse", steps, [2] * len(steps))


def scan_bands(guess):
    """Bands that may be in use, with one band of margin at each end."""
    wide = [b for b in range(128)
            if guess.at(b, 1023) * (1 + GUESS_ERROR) >= F_LOW
            and guess.at(b, 0) * (1 - GUESS_ERROR) <= F_HIGH]
    if not wide:
        raise BenchError("no band reaches the range in use by the coarse pass")
    return list(range(max(0, wide[0] - 1), min(127, wide[-1] + 1) + 1))


def scan_short(points, scanned):
    """Bands beyond the scan's ends that the bands in use call for."""
    ranges = {b: (points[(b, 0)], points[(b, 1023)]) for b in scanned}
    used = blocks.bands_in_use(ranges, F_LOW, F_HIGH)
    more = []
    if used[0] - 1 >= 0 and used[0] - 1 not in scanned:
        more += range(max(0, scanned[0] - EXTEND), scanned[0])
    if used[-1] + 1 <= 127 and used[-1] + 1 not in scanned:
        more += range(scanned[-1] + 1, min(127, scanned[-1] + EXTEND) + 1)
    return more


def scan_steps(guess, bands):
    """Codes 0, 512, 1023 of every band, in alternate order.

    A band change then keeps its fine code and no step moves the DAC by more
    than half its range, because a large DAC step leaves a slow tail (0.3 %
    over 2 ns for 0 to 1023 at tt).
    """
    steps = []
    for number, band in enumerate(bands):
        codes = (0, 512, 1023) if number % 2 == 0 else (1023, 512, 0)
        steps += [(band, code, step_length(guess.at(band, code), 2)) for code in codes]
    return steps


def split_scan(guess, bands):
    """Bands cut into two runs of about equal simulated time."""
    lengths = np.cumsum([sum(s[2] for s in scan_steps(guess, [b])) for b in bands])
    cut = int(np.searchsorted(lengths, lengths[-1] / 2)) + 1
    cut = min(max(cut, 1), len(bands) - 1)
    return bands[:cut], bands[cut:]


def ring_scan(runner, guess, bands, name):
    steps = scan_steps(guess, bands)
    steps = [(bands[0], steps[0][1], T_START)] + steps
    return run_steps(runner, name, steps, [2] * len(steps))


def ring_carries(runner, guess, band):
    steps = [(band, 0, T_START)]
    steps += [(band, code, step_length(guess.at(band, code), CARRY_PERIODS))
              for code in CARRY_CODES]
    return run_steps(runner, "ring_carries", steps, [2] + [CARRY_PERIODS] * len(CARRY_CODES))


def ring_figures(points, scanned):
    ranges = {b: (points[(b, 0)], points[(b, 1023)]) for b in scanned}
    used = blocks.bands_in_use(ranges, F_LOW, F_HIGH)
    for end in (used[0] - 1, used[-1] + 1):
        if 0 <= end <= 127 and end not in scanned:
            raise BenchError(f"bands in use reach the scan's end (band {end} not timed)")
    overlap = blocks.band_overlap_pct(ranges, F_LOW, F_HIGH)
    span = blocks.fine_span_pct({b: (points[(b, 0)], points[(b, 512)], points[(b, 1023)])
                                 for b in used})
    return used, overlap, span


# ── Duty ──────────────────────────────────────────────────────────────────

def duty_seed(runner, seed, duty_bands, guess):
    """Duty of each output at each of duty_bands, and the time-out of one
    window with no reference after them (in UI, the last band being the
    3.5 GHz one)."""
    folder = runner.folder(f"duty_s{seed:02d}")
    vdd = vdd_of(runner.corner)
    core, library = mismatch.uniquify(library_text(folder), [CORE_LINE] + LOAD_LINES)
    library = mismatch.apply(library, seed, subckts=DUTY_BLOCKS)
    library = mismatch.apply(library, seed + WINDOW_SEED, subckts=WINDOW_BLOCKS)
    (folder / "mismatch.spice").write_text(library)
    steps = [(duty_bands[0], 512, T_DUTY)]
    # the linear guess ran 22 % fast at band 12 at ss, so the steps get more room
    steps += [(b, 512, step_length(guess.at(b, 512), DUTY_PERIODS, margin=1.6))
              for b in duty_bands]
    saved = list(OUTPUTS) + TIMEOUT_SAVED
    deck = core_deck(steps, saved, library=".include mismatch.spice",
                     core=core[0], loads=core[1:],
                     timeout=(vdd, 1 / guess.at(duty_bands[-1], 512)))
    runner.spice(folder, "duty.sp", deck)
    t, cols = read_waves(folder, saved)
    duties = {output: [] for output in OUTPUTS}
    for start, stop in step_times(steps)[1:]:
        for output in OUTPUTS:
            try:
                duties[output].append(step_duty(t, cols[output], vdd, start, stop))
            except BenchError as exc:
                raise BenchError(f"seed {seed}, {output}: {exc}") from None
    try:
        timeout = seed_timeout(t, cols, vdd, step_times(steps)[-1][1])
    except BenchError as exc:
        raise BenchError(f"seed {seed}: {exc}") from None
    return duties, timeout


def step_duty(t, v, vdd, start, stop):
    """Mean duty of one output over the last DUTY_PERIODS periods of a step,
    each period from one of its own rising crossings to the next."""
    rises = measure.crossings(t, v, 0.5 * vdd, "rise")
    rises = rises[(rises > start) & (rises <= stop)][2:]
    if len(rises) < DUTY_PERIODS + 1:
        raise BenchError(f"{len(rises)} edges in a duty step")
    # a quarter period either side keeps the end crossings inside the slice
    quarter = 0.25 * (rises[-1] - rises[-2])
    inside = (t >= rises[-DUTY_PERIODS - 1] - quarter) & (t <= rises[-1] + quarter)
    duty = measure.duty_pct(t[inside], v[inside], 0.5 * vdd)
    if len(duty.each) != DUTY_PERIODS:
        raise BenchError(f"{len(duty.each)} periods timed, {DUTY_PERIODS} expected")
    return duty.mean


def seed_timeout(t, cols, vdd, t_from):
    """Time-out in UI of the one window after t_from: J's rise after A's
    rise, over A's period before the window.  The window must have no
    reference edge, and noedge must be clear at the open and set after."""
    half = 0.5 * vdd
    j_fall = measure.crossings(t, cols["xcore.j"], half, "fall")
    j_fall = j_fall[j_fall > t_from]
    if len(j_fall) != 1:
        raise BenchError(f"{len(j_fall)} windows opened after the duty steps, 1 expected")
    opened = j_fall[0]
    j_rise = measure.crossings(t, cols["xcore.j"], half, "rise")
    j_rise = j_rise[j_rise > opened]
    if not len(j_rise):
        raise BenchError("J never rose, so the window did not time out")
    closed = j_rise[0]
    a_rise = measure.crossings(t, cols["xcore.p4"], half, "rise")
    before, after = a_rise[a_rise < opened][-5:], a_rise[a_rise > opened]
    if len(before) < 5 or not len(after):
        raise BenchError("too few A edges about the window")
    # four periods, since the prescaler loads alternate edges
    period = (before[-1] - before[0]) / 4
    if not after[0] < closed:
        raise BenchError("J rose before A, so the window closed without a time-out")
    ref_rise = measure.crossings(t, cols["ref"], half, "rise")
    if np.any((ref_rise > opened - period) & (ref_rise <= closed)):
        raise BenchError("the reference rose inside the window")
    read = min(closed + 0.8 * period, t[-1])
    if np.interp(opened, t, cols["noedge"]) > half or np.interp(read, t, cols["noedge"]) < half:
        raise BenchError("noedge did not go from clear at the open to set after the time-out")
    return float((closed - after[0]) / period)


def timeout_spread(timeouts, early=None):
    """Shortest and longest seeded time-out against its bounds: longer than
    the late capture edge, shorter than TIMEOUT_LIMIT and than the early
    capture edge where an injection sweep gave it."""
    if not timeouts:
        raise BenchError("no seeded time-out")
    ceiling = TIMEOUT_LIMIT if early is None else min(TIMEOUT_LIMIT, -early)
    return {"seed_timeout_min_ui": min(timeouts), "seed_timeout_max_ui": max(timeouts),
            "seed_timeout_floor_ui": TIMEOUT_FLOOR, "seed_timeout_ceiling_ui": ceiling,
            "seed_timeout_outside": sum(1 for x in timeouts
                                        if not TIMEOUT_FLOOR < x < ceiling)}


# ── DAC ───────────────────────────────────────────────────────────────────

DAC = """blocks: fine DAC current at the carries, one bias and DAC per seed
.include corner.spice
.include cells.spice
.include dnl.spice
.param code = 0
.func bit(x,k) {{floor(x/pwr(2,k)) - 2*floor(x/pwr(2,k+1))}}
vdd   vdd  0  {{vdd}}
ven   ens  0  {{vdd}}
ren   ens  en 1k
{bits}
{copies}
.options method=trap
.control
foreach value {codes}
  alterparam code = $value
  reset
  op
  print {probes}
end
.endc
.end
"""


def dnl_run(runner):
    folder = runner.folder("dnl")
    library = library_text(folder)
    copies, texts, probes = [], [], []
    for seed in SEEDS:
        lines = [f"Xbias{seed} en vbn{seed} vbp{seed} vdd 0 txc_bias",
                 "Xdac{0} {1} io{0} vdd 0 txc_finedac".format(seed, " ".join(BITS_F))]
        renamed, text = mismatch.uniquify(library, lines)
        texts.append(mismatch.apply(text, seed, subckts=DNL_BLOCKS))
        # a zero-volt source is the current probe between DAC and bias
        copies += renamed + [f"vm{seed} io{seed} vbp{seed} 0",
                             f"Cvbp{seed} vbp{seed} 0 {{wire*1f}}",
                             f"Cvbn{seed} vbn{seed} 0 {{wire*1f}}"]
        probes.append(f"i(vm{seed})")
    (folder / "dnl.spice").write_text("\n".join(texts))
    bits = "\n".join(f"v{b} {b}s 0 {{vdd*bit(code,{b[1:]})}}\nr{b} {b}s {b} 1k"
                     for b in BITS_F)
    deck = DAC.format(bits=bits, copies="\n".join(copies),
                      codes=" ".join(str(c) for c in CARRY_CODES), probes=" ".join(probes))
    log = runner.spice(folder, "dnl.sp", deck)
    values = re.findall(r"(?m)^i\(vm(\d+)\)\s*=\s*([-+0-9.eE]+)", log)
    if len(values) != len(SEEDS) * len(CARRY_CODES):
        raise BenchError(f"dnl: {len(values)} currents printed, "
                         f"{len(SEEDS) * len(CARRY_CODES)} expected")
    currents = {seed: {} for seed in SEEDS}
    for index, (seed, value) in enumerate(values):
        # the probe reads the current drawn from vbp into the DAC as negative
        currents[int(seed)][CARRY_CODES[index // len(SEEDS)]] = -float(value)
    return {seed: blocks.dnl_lsb(currents[seed]) for seed in SEEDS}


# ── Detector ──────────────────────────────────────────────────────────────

DETECTOR = """blocks: detector threshold and injection stage delays, one seed
.include corner.spice
.include cells.spice
.include mismatch.spice
.options method=trap {shunt}
.param tda = {t_edge:.4g}
.param tdj = {t_edge:.4g}

* supplies, and the ring's bias with the fine DAC at mid code
vdd   vdd  0  {{vdd}}
xbias vdd vbn vbp vdd 0 txc_bias
xdac  hi lo lo lo lo lo lo lo lo lo vbp vdd 0 txc_finedac
cvbn  vbn  0  {{wire*1f}}
cvbp  vbp  0  {{wire*1f}}
vhi   hi   0  {{vdd}}
vlo   lo   0  0

* A from a ring stage, loaded as p4 is and by the free stage copy besides
vas   as   0 pulse({{vdd}} 0 {{tda}} 15p 15p 2n 4n)
xba   as   vdd 0 ad BUFx2_ASAP7_75t_R
xsa   ad   a  vbn vbp vdd 0 txc_stage
xka   a    {band} vdd 0 txc_capbank
* the window's tap
Nwtp  wt   a  vdd vdd pmos_rvt l=20n nfin=2
Nwtn  wt   a  0   0   nmos_rvt l=20n nfin=2
cwt   wt   0  {{wire*0.15f}}
ca    a    0  {{wire*1f}}

* J from a kit buffer
vjs   js   0 pulse(0 {{vdd}} {{tdj}} 15p 15p 2n 4n)
xbj   js   vdd 0 j BUFx2_ASAP7_75t_R
cj    j    0  {{wire*1f}}

* detector, reset to a late decision before the edges
vrst  rsts 0 pwl(0 {{vdd}} {t_reset:.4g} {{vdd}} {t_released:.4g} 0)
rrst  rsts rst 1k
{pd}
cq    q       0  {{wire*1f}}
cne   noedge  0  {{wire*1f}}
xlq   q      vdd 0 lq  BUFx2_ASAP7_75t_R
xln   noedge vdd 0 lne BUFx2_ASAP7_75t_R

* injection stage from j with w high, its out into the detector
{ij}
{loads_j}

* the same stage free, w low and j high, with the detector's out gates as dummies
{ia}
{loads_a}
Ndap  vdd  outa vdd vdd pmos_lvt l=20n nfin=2 m=2
Ndan  0    outa 0   0   nmos_rvt l=20n nfin=2

.tran 0.5p {t_stop:.4g} 0 1p

.control
* A passes one stage more than j, about 22 ps at tt, so the bracket of +-20 ps
* is centred where a and j cross together
run
meas tran ta0 when v(a)={half} rise=1
meas tran tj0 when v(j)={half} rise=1
let centre = {t_edge:.4g} - (ta0 - tj0)

* bisection on the A drive delay, 8 halvings to 0.16 ps
let lo_td = centre - 20p
let hi_td = centre + 20p
set lo_td = "$&lo_td"
set hi_td = "$&hi_td"
foreach end $lo_td $hi_td
  alterparam tda = $end
  reset
  run
  meas tran qend find v(q) at={t_read:.4g}
  echo end_q = $&qend
end
set skew_early = 0
set skew_late = 0
repeat 8
  let mid = ($lo_td + $hi_td)/2
  set mid = "$&mid"
  alterparam tda = $mid
  reset
  run
  meas tran tam when v(a)={half} rise=1
  meas tran tjm when v(j)={half} rise=1
  meas tran qend find v(q) at={t_read:.4g}
  let skew = tjm - tam
  if qend > {half}
    set skew_early = "$&skew"
    set lo_td = $mid
  else
    set skew_late = "$&skew"
    set hi_td = $mid
  end
end
let mid = ($lo_td + $hi_td)/2
set mid = "$&mid"
alterparam tda = $mid
reset
run
meas tran ta when v(a)={half} rise=1
meas tran tj when v(j)={half} rise=1
meas tran tfa when v(outa)={half} fall=1 from=$&ta
meas tran tfj when v(outj)={half} fall=1 from=$&tj
let da_ps = (tfa - ta)*1e12
let dj_ps = (tfj - tj)*1e12
let theta_ps = ($skew_early + $skew_late)/2*1e12
print da_ps dj_ps theta_ps
.endc
.end
"""

# the detector is reset until T_RESET, the edges come at T_EDGE and q is read
# at T_READ, once the enable has closed the arbiter
T_RESET = 0.1e-9
T_EDGE  = 0.35e-9
T_READ  = 0.6e-9
T_STOP  = 0.65e-9


def p0_loads(node, tag, band):
    """The loads of p0 on node: its bank, stage 1 with its bank and the loads
    of p1, the window's w gate and the route."""
    bits = " ".join(band_bits(band))
    return "\n".join([
        f"xk{tag}0  {node} {bits} vdd 0 txc_capbank",
        f"xs{tag}1  {node} {tag}1 vbn vbp vdd 0 txc_stage",
        f"xk{tag}1  {tag}1 {bits} vdd 0 txc_capbank",
        f"xs{tag}2  {tag}1 {tag}2 vbn vbp vdd 0 txc_stage",
        f"N{tag}tp  {tag}3 {tag}1 vdd vdd pmos_rvt l=20n nfin=4",
        f"N{tag}tn  {tag}3 {tag}1 0   0   nmos_rvt l=20n nfin=4",
        f"N{tag}w   vdd {node} vdd 0 nmos_lvt l=20n nfin=3",
        f"c{tag}0   {node} 0 {{wire*1f}}",
        f"c{tag}1   {tag}1 0 {{wire*1f}}",
        f"c{tag}2   {tag}2 0 {{wire*1f}}",
        f"c{tag}3   {tag}3 0 {{wire*0.15f}}"])


def band_bits(band):
    """b6 to b0 of band as the deck's hi and lo nodes."""
    if not 0 <= band <= 127:
        raise BenchError(f"band {band} is not a band code")
    return ["hi" if (band >> k) & 1 else "lo" for k in range(6, -1, -1)]


def delta_deck(pd, ia, ij, band, vdd):
    return DETECTOR.format(
        shunt=SHUNT, pd=pd, ia=ia, ij=ij, band=" ".join(band_bits(band)),
        loads_j=p0_loads("outj", "j", band), loads_a=p0_loads("outa", "a", band),
        half=f"{0.5 * vdd:.4g}", t_edge=T_EDGE, t_reset=T_RESET,
        t_released=T_RESET + 20e-12, t_read=T_READ, t_stop=T_STOP)


def delta_seed(runner, seed, band):
    """theta, d_J and d_A of one seed with the banks at band."""
    folder = runner.folder(f"delta_s{seed:02d}")
    vdd = vdd_of(runner.corner)
    bits = " ".join(band_bits(band))
    lines = [f"xpd a outj j hi rst {bits} q noedge vbn vbp vdd 0 txc_bbpd",
             "xia a lo hi outa vbn vbp vdd 0 txc_injstage"]
    copies, library = mismatch.uniquify(library_text(folder), lines)
    # both copies stand for the ring's one injection stage, so they share its draw
    shared = copies[1].split()[-1]
    ij = f"xij a hi j outj vbn vbp vdd 0 {shared}"
    (folder / "mismatch.spice").write_text(mismatch.apply(library, seed, subckts=PD_BLOCKS))
    log = runner.spice(folder, "delta.sp", delta_deck(copies[0], copies[1], ij, band, vdd))
    ends = [float(v) > 0.5 * vdd for v in re.findall(r"(?m)^end_q = ([-+0-9.eE]+)", log)]
    if ends != [True, False]:
        raise BenchError(f"seed {seed}: the threshold is not inside +-20 ps (q high at the "
                         f"ends: {ends})")
    values = spicerun.measures(log)
    for name in ("da_ps", "dj_ps", "theta_ps"):
        if name not in values:
            raise BenchError(f"seed {seed}: no {name} in {folder / 'delta.log'}")
    return values["theta_ps"] * 1e-12, values["dj_ps"] * 1e-12, values["da_ps"] * 1e-12


# ── Divider and window benches ────────────────────────────────────────────

SCRIPTS = {"div":    ["benches/div/div.py"],
           "window": ["benches/window/window.py", "--jobs", "1"],
           "inject": ["benches/window/window.py", "--jobs", "1", "--modes", "4.0",
                      "--offsets", "short"]}


def bench_script(runner, part, names):
    """Run another bench's script in its own folder and read its figures."""
    folder = runner.rundir / part
    folder.mkdir(parents=True, exist_ok=True)
    script = ROOT / SCRIPTS[part][0]
    if not script.exists():
        raise BenchError(f"{part}: no script {script}")
    command = [sys.executable, str(script), *SCRIPTS[part][1:],
               "--corner", runner.corner, "--rundir", str(folder)]
    # BLOCKS_WINDOW_MODES narrows the window sweep's modes, as in the
    # crossings runs, which sweep the mode with the time-out nearest its bound
    if part == "window" and os.environ.get("BLOCKS_WINDOW_MODES"):
        command += ["--modes", os.environ["BLOCKS_WINDOW_MODES"]]
    # one ngspice at a time inside, so the script holds exactly one worker
    env = dict(os.environ, TXC_RANK=str(spicerun.current_rank()))
    output, code = spicerun.run_process(command, ROOT, env=env)
    (folder / f"{part}.out").write_text(output)
    with runner.lock:
        runner.runs += 1
    if code != 0:
        raise BenchError(f"{part}: {SCRIPTS[part][0]} exit {code}, "
                         f"see {folder / (part + '.out')}")
    values = blocks.script_figures(output)
    # the script's ngspice runs are its own process's, so their iterations
    # reach this thread only through its output
    counted, uncounted = script_iterations(values)
    with runner.lock:
        runner.iterations[part] = runner.iterations.get(part, 0) + counted
        runner.uncounted[part] = runner.uncounted.get(part, 0) + uncounted
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{part}: {SCRIPTS[part][0]} printed no {', '.join(missing)}")
    return folder, {name: values[name] for name in names}


def script_iterations(values):
    """(Newton iterations, uncounted runs) that a bench script printed; a
    script that prints no count is one uncounted run."""
    if "newton_iterations" not in values:
        return 0, 1
    counted, uncounted = values["newton_iterations"], values.get("uncounted_runs", 0)
    if any(v < 0 or v != int(v) for v in (counted, uncounted)):
        raise BenchError(f"newton_iterations = {counted:g} and uncounted_runs = "
                         f"{uncounted:g} are not counts")
    return int(counted), int(uncounted)


def g_table(folder):
    """Injection transfer of the 4.0 GHz mode, else of the first mode swept."""
    paths = sorted(folder.rglob(G_TABLE))
    if not paths:
        raise BenchError(f"window: no {G_TABLE} under {folder}")
    path = next((p for p in paths if p.parent.name == "mode4.0"), paths[0])
    return path, blocks.read_transfer(path)


# ── Injection path ────────────────────────────────────────────────────────

def path_points(ring_points, carry_band, bands):
    """(band, code) of each mode from the ring table, or the reason there is
    none: the band nearest the mode at fine mid and its code nearest N*f_ref."""
    ring = zmodel.Ring(ring_points, carry_band)
    chosen = {}
    for mode, (_, n_div) in injpath.MODES.items():
        try:
            chosen[mode] = zmodel.lock_point(ring, n_div * F_REF, bands)
        except zmodel.ModelError as exc:
            chosen[mode] = str(exc)
    return chosen


def path_run(runner, mode, band, code):
    """The injection-path bench in one mode at band, from a free run that
    refines the table's code; a time step too small retries with 10 %
    smaller steps, as the ring decks do."""
    _, n_div = injpath.MODES[mode]
    f_target = n_div * F_REF
    # the scan times each code two periods after a DAC step, whose tail left
    # its points up to 1 % off at ss, against the ladder's 0.15 %
    other = code + PATH_SPAN if code + PATH_SPAN <= 1023 else code - PATH_SPAN
    steps = [(band, code, PATH_SETTLE)] + [(band, c, step_length(f_target, PATH_PERIODS))
                                       for c in (code, other)]
    timed = run_steps(runner, f"path_free_{mode}", steps, [2, PATH_PERIODS, PATH_PERIODS])
    table_code = code
    code = blocks.code_for([(c, timed[(band, c)]) for c in (code, other)], f_target)
    note = (f"injection path, {mode} GHz mode: free run {timed[(band, table_code)] / 1e9:.5f} GHz "
            f"at code {table_code} and {timed[(band, other)] / 1e9:.5f} GHz at {other}, "
            f"so code {code}")

    folder = runner.rundir / "path" / f"mode{mode}"
    step = runner.step
    for attempt in range(4):
        try:
            figures, points, _, cpu_s, first = injpath.measure_ladders(
                folder, runner.corner, mode, band, code, step, vdd_of(runner.corner))
            figures["cpu_minutes"] = cpu_s / 60
            if first is not None:
                note += f"; {first}, so again with the wide ladder"
            return blocks.path_entry(figures, points), note
        except spicerun.SpiceError:
            logs = [folder / "injpath.log", folder / "wide" / "injpath.log"]
            if attempt == 3 or not any(log.exists() and "too small" in log.read_text()
                                       for log in logs):
                raise
            step *= 0.9
        finally:
            with runner.lock:
                runner.runs += 1


def mode_tag(mode):
    return mode.replace(".", "p")


# ── Model ─────────────────────────────────────────────────────────────────

def model_part(path, folder, notes):
    """The model on the table just written: the C bring-up through the shim
    in every mode at that mode's delta, +-1 % steps after it, and the
    findings' runs."""
    folder.mkdir(parents=True, exist_ok=True)
    driver = shim.driver(shim.build(folder))
    params = zmodel.load_params(path, every_mode=False)
    figures = runs.corner_figures(params, driver, notes)
    try:
        figures.update(runs.findings(params, driver, notes))
    except zmodel.ModelError as exc:
        notes.append(f"no findings' runs: {exc}")
        figures.update(model_gap_lsb=params.dnl_worst, model_gap_limit_lsb=1e3,
                       model_phase_lock_us=1e3, model_phase_failures=runs.PHASES,
                       model_out_of_range_misses=len(runs.OUT_OF_RANGE))
    try:
        figures.update(runs.gear_sweep(params))
    except ValueError as exc:
        notes.append(f"no gear sweep: {exc}")
        figures.update(model_gear_limit_lsb=1e3, model_gear_returns=1e3)
    margins = [runs.phase_margin_deg(params, d) for d in runs.MODES
               if zmodel.MODES[d] in params.paths]
    figures["model_phase_margin_deg"] = min(margins) if margins else 0.0
    used = ", ".join(f"{zmodel.mode_key(n)} GHz {params.paths[n].delta_s * 1e12:+.2f} ps"
                     for n in sorted(params.paths))
    notes.append(f"the model ran each mode at its injection-path delta, N*T_free - T_ref: "
                 f"{used or 'none measured'}")
    notes.append("settle_us, limit_cycle_lsb and lock_us are model figures, worst over the "
                 "three modes")
    return figures


# ── Bench ─────────────────────────────────────────────────────────────────

def run(corner, rundir, parts, step=MAXSTEP):
    runner = Runner(rundir, corner, step)
    try:
        figures, notes = measure_parts(runner, corner, rundir, parts)
        notes.append(f"largest time step {step * 1e12:g} ps, {runner.step * 1e12:.4g} ps "
                     f"after any retries")
        return figures, notes
    finally:
        # a failed part stops the runs not yet started
        runner.pool.shutdown()


def measure_parts(runner, corner, rundir, parts):
    figures, notes = {}, []
    started = time.monotonic()
    table = {"format": blocks.FORMAT, "corner": corner, "f_ref_hz": F_REF,
             "ring": None, "bands": [], "carry_band": -1, "detector": None,
             "injection": None, "path": None, "dac_dnl_lsb": None}
    jobs = {}

    # independent of the ring: DAC, divider, window
    if {"ring", "duty", "delta", "path"} & set(parts):
        jobs["coarse"] = runner.submit(RING, "ring", ring_coarse, runner)
    if "dnl" in parts:
        jobs["dnl"] = runner.submit(SEEDED, "dnl", dnl_run, runner)
    if "div" in parts:
        jobs["div"] = runner.submit(SEEDED, "div", bench_script, runner, "div", DIV_NAMES)
    if "window" in parts:
        jobs["window"] = runner.submit(SEEDED, "window", bench_script, runner, "window",
                                       WINDOW_NAMES)
    if "inject" in parts:
        jobs["inject"] = runner.submit(SEEDED, "inject", bench_script, runner, "inject",
                                       INJECT_NAMES)

    # ring: coarse pass, then the bands that may be in use, then the carries
    if "coarse" in jobs:
        coarse = jobs["coarse"].result()
        guess = TuningGuess(coarse)
        points = dict(coarse)
        figures["ring_fmin_ghz"] = coarse[(127, 0)] / 1e9
        figures["ring_fmax_ghz"] = coarse[(0, 1023)] / 1e9
        figures["ring_b32_c512_ghz"] = coarse[FIXED] / 1e9
        mode_band = min(range(128), key=lambda b: abs(guess.mid(b) - F_MODE))
        low_band = min(range(128), key=lambda b: abs(guess.mid(b) - F_LOW))
        high_band = min(range(128), key=lambda b: abs(guess.mid(b) - F_HIGH))
        if "delta" in parts:
            # the detector's banks at the 4.0 GHz band of the coarse pass
            jobs["delta"] = [runner.submit(SEEDED, "delta", delta_seed, runner, s, mode_band)
                             for s in SEEDS]
            figures["delta_band"] = mode_band
        if mode_band in (high_band, low_band):
            # a slow corner's fastest band can be nearest both 4.5 and 4.0 GHz
            mode_band = (high_band + low_band) // 2
        duty_bands = [high_band, mode_band, low_band]
        if len(set(duty_bands)) < 3:
            raise BenchError(f"duty bands {duty_bands} are not three bands")
        if "ring" in parts:
            scanned = scan_bands(guess)
            first, second = split_scan(guess, scanned)
            jobs["scan"] = [runner.submit(RING, "ring", ring_scan, runner, guess, first,
                                          "ring_scan_a"),
                            runner.submit(RING, "ring", ring_scan, runner, guess, second,
                                          "ring_scan_b")]
        if "duty" in parts:
            jobs["duty"] = [runner.submit(SEEDED, "duty", duty_seed, runner, s, duty_bands,
                                          guess) for s in SEEDS]
        if "ring" in parts:
            for job in jobs["scan"]:
                points.update(job.result())
            for number in range(4):
                more = scan_short(points, scanned)
                if not more:
                    break
                notes.append(f"bands {more[0]} to {more[-1]} added to the scan")
                points.update(runner.submit(RING, "ring", ring_scan, runner, guess, more,
                                            f"ring_scan_{number + 1}").result())
                scanned = sorted(set(scanned) | set(more))
            used, overlap, span = ring_figures(points, scanned)
            carry_band = min(used, key=lambda b: abs(points[(b, 512)] - F_MODE))
            points.update(runner.submit(RING, "ring", ring_carries, runner, guess,
                                        carry_band).result())
            figures["band_overlap_pct"] = overlap.value
            figures["band_overlap_band"] = overlap.key
            figures["fine_span_pct"] = span.value
            figures["fine_span_band"] = span.key
            figures["bands_in_use_low"] = used[0]
            figures["bands_in_use_high"] = used[-1]
            figures["carry_band"] = carry_band
            table.update(ring=[{"band": b, "code": c, "f_hz": f}
                               for (b, c), f in sorted(points.items())],
                         bands=scanned, carry_band=carry_band)
            notes.append(f"bands {scanned[0]} to {scanned[-1]} timed, "
                         f"{used[0]} to {used[-1]} in use")
            top, bottom = coarse[(0, 1023)], coarse[(127, 0)]
            if top < F_HIGH:
                notes.append(f"no band reaches {F_HIGH / 1e9:.2g} GHz (band 0 at fine 1023 runs "
                             f"at {top / 1e9:.4g} GHz), so the overlap covers "
                             f"{F_LOW / 1e9:.2g} to {top / 1e9:.4g} GHz only")
            if bottom > F_LOW:
                notes.append(f"no band reaches down to {F_LOW / 1e9:.2g} GHz (band 127 at fine 0 "
                             f"runs at {bottom / 1e9:.4g} GHz), so the overlap covers "
                             f"{bottom / 1e9:.4g} to {F_HIGH / 1e9:.2g} GHz only")

    # injection path of each mode at the band and code from the ring table
    if "path" in parts:
        jobs["path"] = {}
        for mode, chosen in path_points(table["ring"], table["carry_band"],
                                        table["bands"]).items():
            if isinstance(chosen, str):
                notes.append(f"no injection-path run in the {mode} GHz mode: {chosen}")
                continue
            band, code = chosen
            notes.append(f"injection path, {mode} GHz mode: band {band}, code {code} from the "
                         f"ring table")
            jobs["path"][mode] = runner.submit(RING, "path", path_run, runner, mode, band, code)

    if "duty" in parts:
        seeded = [job.result() for job in jobs["duty"]]
        timeouts = [timeout for _, timeout in seeded]
        duties = {(output, band, seed): each[output][k]
                  for seed, (each, _) in zip(SEEDS, seeded)
                  for output in OUTPUTS for k, band in enumerate(duty_bands)}
        low, high = blocks.duty_extremes(duties)
        figures["duty_min_pct"] = low.value
        figures["duty_max_pct"] = high.value
        sigmas = []
        for output in OUTPUTS:
            stats = blocks.duty_stats([d for key, d in duties.items() if key[0] == output])
            figures[f"duty_{output}_min_pct"] = stats.minimum
            figures[f"duty_{output}_max_pct"] = stats.maximum
            figures[f"duty_{output}_sigma_pct"] = stats.sigma
            sigmas.append(stats.sigma)
        figures["duty_sigma_pct"] = max(sigmas)
        notes.append(f"duty of ckp and ckn at bands {duty_bands}, seeds {SEEDS[0]} to "
                     f"{SEEDS[-1]}; lowest {low.key[0]} at band {low.key[1]}, seed "
                     f"{low.key[2]}, highest {high.key[0]} at band {high.key[1]}, seed "
                     f"{high.key[2]}; duty_sigma_pct is the larger output's")

    if "dnl" in parts:
        dnl = jobs["dnl"].result()
        entry = {}
        for code in blocks.CARRIES:
            worst = blocks.worst_magnitude({s: dnl[s][code] for s in SEEDS})
            figures[f"dac_dnl_lsb_{code}"] = worst.value
            entry[str(code)] = worst.value
        worst = blocks.worst_magnitude({c: entry[str(c)] for c in blocks.CARRIES})
        # the row judges the magnitude, so the sign stays in the carry figures
        figures["dac_dnl_lsb"] = abs(worst.value)
        entry["worst"] = abs(worst.value)
        table["dac_dnl_lsb"] = entry

    if "delta" in parts:
        results = [job.result() for job in jobs["delta"]]
        deltas = [blocks.delta_s(*r) for r in results]
        stats = blocks.seed_stats(deltas)
        figures["delta_min_ps"] = stats.minimum * 1e12
        figures["delta_max_ps"] = stats.maximum * 1e12
        figures["delta_mean_ps"] = stats.mean * 1e12
        figures["delta_sigma_ps"] = stats.sigma * 1e12
        theta = float(np.mean([r[0] for r in results]))
        figures["theta_mean_ps"] = theta * 1e12
        table["detector"] = {"theta_s": theta, "delta_s": stats.mean,
                             "delta_sigma_s": stats.sigma, "delta_each_s": deltas}
        notes.append(f"detector part at band {figures['delta_band']}, the 4.0 GHz band of "
                     f"the coarse pass; delta = theta + d_J - d_A per seed")

    if "div" in parts:
        _, values = jobs["div"].result()
        figures.update({f"div_{k}": v for k, v in values.items()})

    # the full sweep, where it ran, gives the table its capture range
    for part in ("inject", "window"):
        if part in parts:
            folder, values = jobs[part].result()
            figures.update({f"{part}_{k}": v for k, v in values.items()})
            path, rows = g_table(folder)
            notes.append(f"capture range from {part}/{path.relative_to(folder)}")
            table["injection"] = {"g_table": rows, "g_slope": values["g_slope"],
                                  "capture_lo_ui": values["capture_lo_ui"],
                                  "capture_hi_ui": values["capture_hi_ui"],
                                  "timeout_ui": values["timeout_ui"]}

    if "duty" in parts:
        early = table["injection"]["capture_lo_ui"] if table["injection"] else None
        figures.update(timeout_spread(timeouts, early))
        notes.append(f"seeded time-out: one window with no reference after each duty run, in "
                     f"the 3.5 GHz mode at band {duty_bands[-1]}, the window's draws from seeds "
                     f"{SEEDS[0] + WINDOW_SEED} to {SEEDS[-1] + WINDOW_SEED}; its ceiling is "
                     + ("0.5 UI, since no injection sweep ran" if early is None else
                        "the lesser of 0.5 UI and the injection sweep's early capture edge"))

    if "path" in parts:
        table["path"] = dict.fromkeys(blocks.PATH_MODES)
        failed = 3 - len(jobs["path"])
        for mode, job in jobs["path"].items():
            try:
                entry, note = job.result()
                notes.append(note)
            except (injpath.InjPathError, spicerun.SpiceError, measure.MeasureError,
                    blocks.ParamsError, blocks.BlocksError, BenchError) as exc:
                # the model fails this mode's rows, so the bench goes on to print them
                notes.append(f"injection path, {mode} GHz mode: {type(exc).__name__}: {exc}")
                failed += 1
                continue
            table["path"][mode] = entry
            tag = mode_tag(mode)
            figures.update({
                f"path_band_{tag}": entry["band"],
                f"path_code_{tag}": entry["code"],
                f"path_f_free_ghz_{tag}": entry["f_free_hz"] / 1e9,
                f"path_delta_ps_{tag}": entry["delta_s"] * 1e12,
                f"path_theta_ps_{tag}": entry["theta_s"] * 1e12,
                f"path_timeout_ui_{tag}": entry["timeout_ui"],
                f"path_a_shift_ps_{tag}": entry["a_shift_s"] * 1e12,
                f"path_injected_ps_{tag}": entry["injected_s"] * 1e12,
                f"path_rest_ps_{tag}": entry["rest_s"] * 1e12,
                f"path_cpu_minutes_{tag}": entry["cpu_minutes"]})
        figures["path_failures"] = failed
        notes.append("path figures come from benches/injpath/injpath.py on the whole core, "
                     "delta = N*T_free - T_ref at the lock point")

    path = Path(rundir) / "params.json"
    blocks.write_params(path, table)
    if "noise" in parts:
        jobs["noise"] = runner.submit(RING, "noise", noise.run_noise, runner,
                                      sys.modules[__name__], table, runner.rundir / "path",
                                      vdd_of(corner))
    if "model" in parts:
        model_cpu = time.thread_time() + children_cpu_seconds()
        model_start = time.monotonic()
        figures.update(model_part(path, Path(rundir) / "model", notes))
        figures["model_cpu_minutes"] = (time.thread_time() + children_cpu_seconds()
                                        - model_cpu) / 60
        figures["model_wall_minutes"] = (time.monotonic() - model_start) / 60
    if "noise" in parts:
        try:
            values, more = jobs["noise"].result()
            figures.update(values)
            notes += more
        except (noise.NoiseBenchError, phasenoise.NoiseError, spicerun.SpiceError,
                measure.MeasureError) as exc:
            # a failed estimate fails the jitter rows; the other parts' figures stand
            notes.append(f"no jitter estimate: {type(exc).__name__}: {exc}")
            figures["jitter_ps"] = 1e3
            figures["noise_failures"] = 1
    for part in PARTS:
        if part in runner.cpu:
            first, last = runner.spans[part]
            figures[f"{part}_cpu_minutes"] = runner.cpu[part] / 60
            figures[f"{part}_wall_minutes"] = (last - first) / 60
            if runner.uncounted[part]:
                notes.append(f"{part}: {runner.uncounted[part]} ngspice runs or bench scripts "
                             f"printed no iteration count, so no {part}_iterations_m is given")
            else:
                figures[f"{part}_iterations_m"] = runner.iterations[part] / 1e6
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["spice_runs"] = runner.runs
    figures["cpu_minutes"] = (children_cpu_seconds() + own.ru_utime + own.ru_stime) / 60
    figures["wall_minutes"] = (time.monotonic() - started) / 60
    notes.append("cpu_minutes counts the bench's own process and every process it ran, a "
                 "part's cpu_minutes its simulations, and a part's wall_minutes runs from "
                 "its first simulation's start to its last one's end")
    notes.append("a part's iterations_m is the Newton iterations of its ngspice runs in "
                 "millions, which the load on the other cores does not change")
    return figures, notes


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def step_argument(text):
    """A largest time step in seconds, or as a SPICE value (3.5p)."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(p?)s?\s*", text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time step")
    value = float(match.group(1)) * (1e-12 if match.group(2) else 1.0)
    if not 0.1e-12 <= value <= 10e-12:
        raise argparse.ArgumentTypeError(f"{text!r} is not between 0.1 and 10 ps")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--rundir")
    # BLOCKS_PARTS narrows the parts where the command line is signoff's,
    # as in the crossings runs
    parser.add_argument("--parts", default=os.environ.get("BLOCKS_PARTS",
                                                          ",".join(DEFAULT_PARTS)))
    parser.add_argument("--maxstep", type=step_argument, default=None,
                        help="largest time step, as 2.5p; else the corner's")
    parser.add_argument("--require-lock", action="store_true",
                        help="exit 1 when the C bring-up against the model ends without "
                             "lock in any mode")
    args = parser.parse_args()
    parts = [p for p in args.parts.split(",") if p]
    unknown = sorted(set(parts) - set(PARTS))
    if unknown:
        parser.error(f"unknown parts {unknown}, choose from {','.join(PARTS)}")
    if "path" in parts and "ring" not in parts:
        parser.error("the path part needs ring")
    if "noise" in parts and not {"ring", "path"} <= set(parts):
        parser.error("the noise part needs ring and path")
    if "model" in parts and (not {"ring", "dnl", "path"} <= set(parts)
                             or not {"inject", "window"} & set(parts)):
        parser.error("the model part needs ring, dnl, path and inject or window")
    rundir = Path(args.rundir or os.environ.get("SIGNOFF_DIR")
                  or ROOT / "build" / "blocks" / args.corner)
    spicerun.print_revision()
    try:
        figures, notes = run(args.corner, rundir, parts,
                             args.maxstep or STEPS.get(args.corner, min(STEPS.values())))
    except (BenchError, spicerun.SpiceError, measure.MeasureError, blocks.BlocksError,
            blocks.ParamsError, mismatch.MismatchError, zmodel.ModelError, runs.RunError,
            shim.ShimError, injpath.InjPathError, KeyError) as exc:
        print(f"blocks: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    spicerun.print_figures(figures, notes)
    if args.require_lock:
        if "model_bringup_failures" not in figures:
            print("blocks: --require-lock needs the model part", file=sys.stderr)
            return 1
        if figures["model_bringup_failures"]:
            print(f"blocks: the C bring-up did not lock in "
                  f"{figures['model_bringup_failures']:g} modes", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
