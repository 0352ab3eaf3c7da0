# ════════════════════════════════════════════════════════════════════════════
#  zmodel.py              sampled model of the injection-locked loop
# ════════════════════════════════════════════════════════════════════════════
"""Times in seconds, frequencies in hertz, edge errors positive for an early
ring.  The loop advances one armed ring edge at a time:

    e_f[n] = e[n-1] + T_ref*(1 - N*f_ref/F_b(c[n]))    free-running edge
    d[n]   = sign(e_f[n] - theta)   inside the window, none outside
    e[n]   = g(e_f[n])              x_lo <= e_f[n] <= x_hi, injection
    e[n]   = e_f[n] - t_o           otherwise, time-out
    acc[n+1] = acc[n] - K[n]*d[n-L],  c[n] = floor(acc[n])

The first line is carried as the time of each armed edge, so that the wrap
at T_ref, slips and cycles without a reference edge come out of the timing
itself.  A time-out leaves the ring t_o late, and the next reference then
comes about t_o early, where g holds the window's bounded early injection.
The filter is the RTL's, bit for bit (Filter below).
"""

import math
from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

from model import blocks

F_REF    = 250e6
MODES    = {0: 14, 1: 16, 2: 18}          # divsel to N


class ModelError(ValueError):
    pass


# ── Ring tuning F_b(c) ────────────────────────────────────────────────────

class Ring:
    """Ring frequency at any band and fine code from the measured table.

    The period at fine mid is linear between the bands timed at code 512.
    The fine span about mid comes from the nearest band timed at codes 0 and
    1023, and the shape between them from the carry band, whose codes on
    both sides of every major carry carry the DAC's steps.
    """

    def __init__(self, points, carry_band):
        table = {(int(p["band"]), int(p["code"])): float(p["f_hz"]) for p in points}
        mids = sorted(b for (b, c) in table if c == 512)
        if len(mids) < 2:
            raise ModelError("the ring table holds fewer than two bands at code 512")
        self.mid_bands = np.array(mids, dtype=float)
        self.mid_periods = np.array([1 / table[(b, 512)] for b in mids])
        spans = sorted(b for b in mids if (b, 0) in table and (b, 1023) in table)
        if not spans:
            raise ModelError("no band of the ring table is timed at codes 0, 512 and 1023")
        self.span_bands = np.array(spans)
        self.up = {b: table[(b, 1023)] / table[(b, 512)] for b in spans}
        self.down = {b: table[(b, 0)] / table[(b, 512)] for b in spans}

        carry = int(carry_band)
        codes = sorted(c for (b, c) in table if b == carry)
        if not {0, 512, 1023} <= set(codes):
            raise ModelError(f"carry band {carry} is not timed at codes 0, 512 and 1023")
        f = {c: table[(carry, c)] for c in codes}
        low, high = [c for c in codes if c <= 512], [c for c in codes if c >= 512]
        self.low_codes = np.array(low, dtype=float)
        self.low_shape = np.array([(f[512] - f[c]) / (f[512] - f[0]) for c in low])
        self.high_codes = np.array(high, dtype=float)
        self.high_shape = np.array([(f[c] - f[512]) / (f[1023] - f[512]) for c in high])
        self.gap = None

    def place_gap(self, code, lsb):
        """Put an extra step of lsb LSB between code and code+1 (DR-3 run)."""
        self.gap = (int(code), float(lsb))

    def mid(self, band):
        return 1.0 / float(np.interp(band, self.mid_bands, self.mid_periods))

    def frequency(self, band, code):
        code = min(max(int(code), 0), 1023)
        nearest = int(self.span_bands[np.argmin(np.abs(self.span_bands - band))])
        f_mid = self.mid(band)
        if code >= 512:
            share = float(np.interp(code, self.high_codes, self.high_shape))
            f = f_mid * (1 + (self.up[nearest] - 1) * share)
        else:
            share = float(np.interp(code, self.low_codes, self.low_shape))
            f = f_mid * (1 - (1 - self.down[nearest]) * share)
        if self.gap is not None and code > self.gap[0]:
            f += self.gap[1] * self.lsb_hz(band)
        return f

    def lsb_hz(self, band):
        nearest = int(self.span_bands[np.argmin(np.abs(self.span_bands - band))])
        return self.mid(band) * (self.up[nearest] - self.down[nearest]) / 1023


# ── Injection transfer g ──────────────────────────────────────────────────

class Injection:
    """Capture range, time-out and e = g(e_f), all in UI of the ring.

    rows (x, edge) give the shape of the transfer, h(x) = x - edge(x), over
    the captured offsets; the injection-path bench's points (x, e) enter as
    (x, x - e).  Their early side holds the bounded early injection, where a
    reference before W's rise (about -0.25 UI) is injected at W's rise, and
    a reference before capture_lo is not taken at all.  delta, the ring's
    drift a cycle at the lock point, pins its offset, g(theta) = theta -
    delta, so that the lock point lies where F_b(c) leaves the ring delta
    early each cycle.
    strength scales the share of the error that an injection removes (1 in
    the model, 0.5 or 2 in the tests that must see a wrong model fail).
    """

    def __init__(self, rows, capture_lo, capture_hi, timeout, theta_ui, delta_ui,
                 strength=1.0):
        if not capture_lo < 0 < capture_hi:
            raise ModelError(f"capture range {capture_lo} to {capture_hi} UI holds no zero")
        if not 0 < timeout < 1:
            raise ModelError(f"time-out {timeout} UI outside 0 to 1")
        kept = sorted((x, x - edge) for x, edge in rows
                      if capture_lo - 1e-9 <= x <= capture_hi + 1e-9)
        if len(kept) < 2:
            raise ModelError("fewer than two captured offsets in the injection transfer")
        self.x = np.array([k[0] for k in kept])
        self.h = np.array([k[1] for k in kept])
        self.lo, self.hi, self.timeout = capture_lo, capture_hi, timeout
        self.theta, self.delta, self.strength = theta_ui, delta_ui, strength

    def captures(self, x):
        return self.lo <= x <= self.hi

    def g(self, x):
        shape = float(np.interp(x, self.x, self.h)) - float(np.interp(self.theta, self.x, self.h))
        replaced = self.theta - self.delta + shape
        return x + self.strength * (replaced - x)


# ── Filter (txc_filter.sv) ────────────────────────────────────────────────

class Filter:
    """The RTL integral filter, register for register, one call a ref edge."""

    RUN_LAST, QUIET, RAIL = 16, 64, 32
    ACC_MAX = (1 << 18) - 1

    def __init__(self, latency=2):
        self.latency = latency
        self.reset()

    def reset(self):
        self.gear = False
        self.tracking = False
        self.pipe = [(False, False)] * (self.latency - 1)
        self.run = self.quiet = self.rail_count = 0
        self.last_early = False
        self.acc = (512 << 8) | 0x80

    @property
    def fine(self):
        return self.acc >> 8

    @property
    def slewing(self):
        return self.run > self.RUN_LAST

    @property
    def rail(self):
        return self.rail_count == self.RAIL

    def clock(self, track, load, preset, ki, early, noedge):
        valid, decided_early = self.pipe[0] if self.pipe else (track and not load and not noedge, early)
        reversal = valid and self.run != 0 and decided_early != self.last_early
        if not valid:
            run_next = self.run
        elif reversal:
            run_next = 1
        elif self.run > self.RUN_LAST:
            run_next = self.run
        else:
            run_next = self.run + 1
        gear = run_next > self.RUN_LAST and self.quiet == 0
        self.gear = gear and valid
        step = 4 * ki if gear else ki

        fine = self.fine
        rail_count = 0 if (not self.tracking or fine not in (0, 1023)) else \
            min(self.rail_count + 1, self.RAIL)
        if load or not self.tracking:
            run, quiet, last_early = 0, 0, self.last_early
        else:
            run = run_next
            last_early = decided_early if valid else self.last_early
            quiet = self.QUIET if reversal else max(self.quiet - 1, 0)
        if load:
            acc = (preset << 8) | 0x80
        elif valid:
            acc = min(max(self.acc - step if decided_early else self.acc + step, 0), self.ACC_MAX)
        else:
            acc = self.acc

        self.pipe = self.pipe[1:] + [(track and not load and not noedge, early)] if self.pipe else []
        self.tracking = track and not load
        self.run, self.quiet, self.last_early = run, quiet, last_early
        self.acc, self.rail_count = acc, rail_count
        return self.fine


# ── Reference ─────────────────────────────────────────────────────────────

class Reference:
    """Rising reference edges; the period can change or the edges stop."""

    def __init__(self, f_ref=F_REF, start=1e-9):
        self.schedule = [(0.0, 1.0 / f_ref)]
        self.start = start
        self.made = []
        self.next = start
        self.left_out = set()

    def leave_out(self, t, count):
        """The next count edges after t are left out; returns their times."""
        edge = self.next
        while edge is not None and edge <= t:
            edge = self.following(edge)
        times = []
        while edge is not None and len(times) < count:
            times.append(edge)
            edge = self.following(edge)
        if len(times) < count:
            raise ModelError(f"only {len(times)} reference edges after {t:.4g} s to leave out")
        self.left_out.update(times)
        return times

    def change(self, t, period):
        """From time t on, edges every period seconds (None stops them)."""
        self.schedule.append((t, period))

    def edges_until(self, t):
        while self.next is not None and self.next <= t:
            if self.next not in self.left_out:
                self.made.append(self.next)
            self.next = self.following(self.next)
        return self.made

    def following(self, edge):
        period = self.period_at(edge)
        for start, value in sorted(s for s in self.schedule if s[0] > edge):
            if period is not None and edge + period <= start:
                return edge + period
            if value is None:
                period = None
            elif period is None:
                return start
            else:
                period = value
                if edge + period > start:
                    return edge + period
        return None if period is None else edge + period

    def period_at(self, t):
        period = None
        for start, value in self.schedule:
            if start <= t:
                period = value
        return period

    def nearest(self, t, t_known):
        """The edge nearest t among those made up to t_known."""
        edges = self.edges_until(t_known)
        if not edges:
            return None
        index = np.searchsorted(edges, t)
        near = [edges[i] for i in (index - 1, index) if 0 <= i < len(edges)]
        return min(near, key=lambda e: abs(e - t))

    def first_after(self, t, t_known):
        edges = self.edges_until(t_known)
        index = np.searchsorted(edges, t, side="right")
        return edges[index] if index < len(edges) else None


# ── Plant: ring, divider, window and detector ────────────────────────────

@dataclass
class Window:
    t_j: float
    x: float | None            # e_f, reference less A's free edge
    early: bool
    noedge: bool
    timeout: bool = False      # J raised by the time-out, so tmo changes


@dataclass
class Events:
    fdiv: list = field(default_factory=list)
    windows: list = field(default_factory=list)


class Plant:
    """The analog core as the control logic sees it.

    Controls are en, divhold, inj_en, hold, divsel, band and fine, as the
    logic drives them; advance(t) returns the fdiv rising edges and the
    windows whose J rose before t.  scale multiplies every ring frequency
    (the free-running steps).
    """

    def __init__(self, ring, injection, reference=None, start_phase=0.37, fdiv_delay=0.0):
        # reference edges are taken at J, where the detector sees them
        self.ring, self.injection = ring, injection
        self.fdiv_delay = fdiv_delay
        self.reference = reference or Reference()
        self.start_phase = start_phase
        self.scale = 1.0
        self.armed = None
        self.holding = False
        self.time = 0.0

    def period(self, controls):
        n = MODES.get(controls["divsel"])
        if n is None:
            raise ModelError(f"divsel {controls['divsel']} is not a mode")
        return n / (self.scale * self.ring.frequency(controls["band"], controls["fine"])), n

    def advance(self, t_until, controls):
        events = Events()
        running = controls["en"] and not controls["divhold"]
        if not running:
            self.armed, self.time = None, t_until
            return events
        if controls["hold"]:
            self.holding = True
        if self.armed is None:
            span, _ = self.period(controls)
            self.armed = self.time + self.start_phase * span
        while True:
            span, n = self.period(controls)
            ui = span / n
            edge = self.armed
            if controls["inj_en"] or self.holding:
                # a window needs the reference up to its time-out, a window
                # under hold up to the next reference edge
                wait = 1.5 / F_REF if self.holding else self.injection.timeout * ui
                if edge + wait > t_until:
                    break
                out, window = self.inject(edge, ui, t_until)
                events.windows.append(window)
            else:
                if edge > t_until:
                    break
                out = edge
            events.fdiv.append(out + self.fdiv_delay)
            self.armed = out + span
        self.time = t_until
        return events

    def inject(self, edge, ui, t_known):
        """Output edge and window for the armed edge at time edge."""
        injection, reference = self.injection, self.reference
        if self.holding:
            # hold keeps J low from this tc until the following reference edge
            ref = reference.first_after(edge, t_known)
            if ref is None:
                # the ring would stand until ref_lost lowers hold; the model
                # lets it go after a time-out's length, with tmo still
                late = edge + injection.timeout * ui
                return late, Window(late, None, False, True)
            self.holding = False
            out = ref - injection.g(injection.theta) * ui
            return out, Window(ref, None, False, False)

        ref = reference.nearest(edge, t_known)
        x = None if ref is None else (ref - edge) / ui
        if x is not None and injection.captures(x):
            out = ref - injection.g(x) * ui
            return out, Window(ref, x * ui, x > injection.theta, False)

        # no reference edge in the capture range: J rises at the time-out
        late = edge + injection.timeout * ui
        return late, Window(late, None if x is None else x * ui, False, True, timeout=True)


# ── Tracking alone ────────────────────────────────────────────────────────

def track(ring, band, injection, divsel, x0, code0, cycles, ki=128, latency=2):
    """The loop from the first window of tracking: edge error x0 there and
    the filter loaded with code0.  Returns per cycle the window's edge error
    (nan where it missed or slipped), the code in force and whether the gear
    acted."""
    t_ref = 1 / F_REF
    start = 10 * t_ref
    plant = Plant(ring, injection, Reference(start=start))
    plant.armed, plant.time = start - x0, start - t_ref
    loop_filter = Filter(latency)
    for _ in range(3):
        loop_filter.clock(False, True, code0, ki, False, False)
    xs, codes, gears = [], [], []
    for k in range(cycles):
        code = loop_filter.fine
        controls = {"en": True, "divhold": False, "inj_en": True, "hold": False,
                    "divsel": divsel, "band": band, "fine": code}
        events = plant.advance(start + (k + 0.5) * t_ref, controls)
        # a slip leaves a cycle with no window or with two
        window = events.windows[-1] if events.windows else Window(0.0, None, False, True)
        xs.append(window.x if window.x is not None and len(events.windows) == 1 else math.nan)
        codes.append(code)
        loop_filter.clock(True, False, code0, ki, window.early, window.noedge)
        gears.append(loop_filter.gear)
    return np.array(xs), np.array(codes, dtype=float), np.array(gears)


# ── Lock point ────────────────────────────────────────────────────────────

def nearest_band(ring, f_target, bands=range(128)):
    """The band whose frequency at fine mid lies nearest f_target; the lower
    band of a tie."""
    return min(sorted(bands), key=lambda b: abs(ring.mid(b) - f_target))


def lock_code(ring, band, f_target):
    """The code, with its fraction, at which F_b(c) meets f_target, linear
    between codes."""
    f = np.array([ring.frequency(band, c) for c in range(1024)])
    if not f[0] <= f_target <= f[-1]:
        raise ModelError(f"band {band} runs {f[0] / 1e9:.5g} to {f[-1] / 1e9:.5g} GHz over its "
                         f"fine codes, short of {f_target / 1e9:.5g} GHz")
    rising = np.flatnonzero((f[:-1] <= f_target) & (f[1:] > f_target))
    if not len(rising):
        return 1023.0
    k = int(rising[0])
    return k + float((f_target - f[k]) / (f[k + 1] - f[k]))


def lock_point(ring, f_target, bands=range(128)):
    """(band, code): the band nearest f_target at fine mid and the code of
    that band whose frequency lies nearest f_target."""
    band = nearest_band(ring, f_target, bands)
    exact = lock_code(ring, band, f_target)
    code = int(exact)
    return band, code + int(exact - code > 0.5)


# ── Parameters ────────────────────────────────────────────────────────────

class InjectionPath(NamedTuple):
    band: int
    code: int
    theta_s: float           # detector threshold, J less A
    delta_s: float           # N*T_free - T_ref at the lock point
    timeout_ui: float
    transfer: tuple          # (x_ui, e_ui), the error a window started from and the one it left


def mode_key(n_div):
    return f"{n_div * F_REF / 1e9:.1f}"


@dataclass
class LoopParams:
    corner: str
    ring: Ring
    paths: dict              # N to InjectionPath, the modes measured
    capture_lo: float
    capture_hi: float
    dnl_worst: float
    ki: int = 128
    latency: int = 2

    def path(self, f_out):
        n = int(round(f_out / F_REF))
        if n not in self.paths:
            raise ModelError(f"no injection-path figures for the {mode_key(n)} GHz mode")
        return self.paths[n]

    def delta_s(self, f_out):
        return self.path(f_out).delta_s

    def injection(self, f_out, drift_s=None, strength=1.0):
        """The mode's transfer, pinned where the ring drifts drift_s a cycle
        (T_ref - N*T_free, the model's sign), by default the path's own."""
        path = self.path(f_out)
        drift = -path.delta_s if drift_s is None else drift_s
        rows = [(x, x - e) for x, e in path.transfer]
        return Injection(rows, self.capture_lo, self.capture_hi, path.timeout_ui,
                         path.theta_s * f_out, drift * f_out, strength)


def load_params(path, every_mode=True):
    """The blocks bench's table at path.

    theta, delta, the transfer and the time-out of each mode come from its
    injection-path run, the capture range from the window sweep.  A missing
    or garbled table, or one without the ring, path, injection and DAC
    parts, fails with ParamsError; with every_mode False a mode whose path
    run is null is left out, and asking for it fails with ModelError.
    """
    required = ("ring", "injection", "dac_dnl_lsb") + (("path",) if every_mode else ())
    table = blocks.read_params(path, required)
    if table["path"] is None:
        raise blocks.ParamsError(f"{path}: 'path' was not measured")
    injection = table["injection"]
    paths = {}
    for n in MODES.values():
        entry = table["path"][mode_key(n)]
        if entry is not None:
            paths[n] = InjectionPath(int(entry["band"]), int(entry["code"]), entry["theta_s"],
                                     entry["delta_s"], entry["timeout_ui"],
                                     tuple(tuple(p) for p in entry["transfer"]))
    return LoopParams(
        corner=table["corner"],
        ring=Ring(table["ring"], table["carry_band"]),
        paths=paths,
        capture_lo=injection["capture_lo_ui"],
        capture_hi=injection["capture_hi_ui"],
        dnl_worst=table["dac_dnl_lsb"]["worst"])
