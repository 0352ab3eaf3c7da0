# ════════════════════════════════════════════════════════════════════════════
#  measure.py             figures from ngspice transient waveforms
# ════════════════════════════════════════════════════════════════════════════
"""Times are in seconds, frequencies in hertz and levels in volts."""

from pathlib import Path
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    pass


class CycleErrors(NamedTuple):
    err: np.ndarray
    counts: np.ndarray


class Lock(NamedTuple):
    locked: np.ndarray
    index: int | None
    time: float | None
    locked_cycles: int
    worst_error: float | None


class Spur(NamedTuple):
    dbc: float
    lower: float
    upper: float
    worst: float


class Duty(NamedTuple):
    each: np.ndarray
    mean: float


# ── Waveform files ────────────────────────────────────────────────────────

def read_waveforms(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns (time, {name: column}).  A name matches its column without regard
    to case, and a bare node name also matches its v(name) column.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]

    def error(reason):
        return MeasureError(f"{path}: {reason}")

    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error("no such file") from None
    except OSError as exc:
        raise error(f"cannot read ({exc.strerror})") from None

    lines = text.splitlines()
    first = next((index for index, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise error("empty file")

    header = lines[first].lower().split()
    if all(_is_number(word) for word in header):
        raise error(f"line {first + 1} holds no column names (write it with wr_vecnames set)")
    if header[0] != "time":
        raise error(f"first column is {header[0]!r}, not time")
    if header.count("time") > 1:
        raise error("time appears more than once (write it with wr_singlescale set)")

    columns = {}
    for name in names:
        key = name.lower()
        if key not in header and f"v({key})" in header:
            key = f"v({key})"
        if key not in header:
            raise error(f"no column {name!r} (columns: {' '.join(header)})")
        columns[name] = header.index(key)

    body = lines[first + 1:]
    if not any(line.strip() for line in body):
        raise error("no data rows")

    # The fast parser gives no line numbers, so a file it rejects is scanned
    # again line by line to name the fault.
    try:
        data = np.loadtxt(body, ndmin=2, comments=None)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        for number, line in enumerate(body, first + 2):
            words = line.split()
            if words and len(words) != len(header):
                raise error(f"line {number}: expected {len(header)} columns, found {len(words)}")
            for word in words:
                if not _is_number(word) or not np.isfinite(float(word)):
                    raise error(f"line {number}: {word!r} is not a finite number")
        raise error("data rows cannot be read")

    # ngspice prints time to numdgt digits, so the tiny steps it takes at a
    # hard corner of a run can print one time on several rows; the last of
    # each such run is kept
    numbers = np.array([number for number, line in enumerate(body, first + 2) if line.strip()])
    repeated = np.append(np.diff(data[:, 0]) == 0, False)
    data, numbers = data[~repeated], numbers[~repeated]
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step <= 0):
        bad = int(np.argmax(step <= 0)) + 1
        raise error(f"time does not increase at line {numbers[bad]} "
                    f"({time[bad - 1]:.6g} then {time[bad]:.6g})")
    return time, {name: data[:, index] for name, index in columns.items()}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ── Edges ─────────────────────────────────────────────────────────────────

def crossings(t, v, level, edge):
    """Times where v crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("t and v must be 1-D arrays of equal length")

    # A sample exactly on the level counts as above it, so rising and
    # falling crossings always alternate.
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def duty_pct(t, v, level):
    """Duty in percent of every whole period from one rising crossing to the next."""
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    if len(rise) < 2:
        raise MeasureError("fewer than two rising crossings, no whole period")

    each = []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling crossings in the period at {start:.6g} s")
        each.append(100.0 * (inside[0] - start) / (stop - start))
    each = np.array(each)
    return Duty(each, float(np.mean(each)))


# ── Cycle errors and lock ─────────────────────────────────────────────────

def cycle_errors(out_edges, ref_edges, n_div):
    """Error and output edge count of every reference cycle.

    Cycle k runs from reference edge k to edge k + 1, so the last reference
    edge only closes the last cycle.  err[k] is the reference edge time less
    the nearest output edge time (positive when the output is early).
    counts[k] is the number of output edges from half an output period
    before reference edge k to half an output period before edge k + 1,
    so an edge that jitters across a reference edge is counted once.
    """
    out = _increasing(out_edges, "output edges")
    ref = _increasing(ref_edges, "reference edges")
    if n_div < 1 or int(n_div) != n_div:
        raise MeasureError(f"n_div must be a positive integer, not {n_div!r}")
    if len(out) < 1 or len(ref) < 2:
        raise MeasureError("need one output edge and two reference edges at least")

    start = ref[:-1]
    after = np.searchsorted(out, start)
    below = out[np.clip(after - 1, 0, len(out) - 1)]
    above = out[np.clip(after, 0, len(out) - 1)]
    nearest = np.where(np.abs(start - below) <= np.abs(above - start), below, above)
    err = start - nearest

    half = np.diff(ref) / (2 * n_div)
    bounds = np.append(start - half, ref[-1] - half[-1])
    counts = np.diff(np.searchsorted(out, bounds, side="left"))
    return CycleErrors(err, counts)


def lock_figures(err, counts, fine, n_div, tol=5e-12, code_tol=2, hold=40,
                 *, times=None, start=None):
    """Lock flags and figures per reference cycle.

    A cycle is locked when |err| <= tol, its count equals n_div and its fine
    code lies within code_tol of the mean code over the final `hold` cycles
    (fine=None skips the code test).  index is the first cycle of the final
    run of locked cycles, None when the last cycle is not locked.  time is
    times[index] - start, start being times[0] unless given.  worst_error is
    the error of largest magnitude inside the final locked run.
    """
    err = np.asarray(err, dtype=float)
    counts = np.asarray(counts)
    cycles = len(err)
    if len(counts) != cycles or (fine is not None and len(fine) != cycles):
        raise MeasureError("err, counts and fine must have one value per cycle")
    if cycles == 0:
        raise MeasureError("no cycles")

    locked = (np.abs(err) <= tol) & (counts == n_div)
    if fine is not None:
        fine = np.asarray(fine, dtype=float)
        centre = np.mean(fine[-hold:])
        locked &= np.abs(fine - centre) <= code_tol

    index = _final_run(locked)
    if index is None:
        return Lock(locked, None, None, 0, None)

    time = None
    if times is not None:
        times = np.asarray(times, dtype=float)
        if len(times) != cycles:
            raise MeasureError("times must have one value per cycle")
        time = float(times[index] - (times[0] if start is None else start))
    run = err[index:]
    worst = float(run[np.argmax(np.abs(run))])
    return Lock(locked, index, time, cycles - index, worst)


def shortest_half_period(t, v, level, start=None):
    """The shortest time between adjacent rising and falling crossings."""
    edges = np.sort(np.concatenate([crossings(t, v, level, "rise"),
                                    crossings(t, v, level, "fall")]))
    if start is not None:
        edges = edges[edges >= start]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} edges, too few for a half-period")
    return float(np.min(np.diff(edges)))


def gap_recovery(errors, counts, windows, noedges, n_div, last_gap, tol=5e-12):
    """Cycles whose window timed out, and the reference periods after the
    last pulse left out at which the final run of in-phase cycles begins.

    A cycle is in phase when J rose in it with no noedge, its J less A error
    is within tol and it counted n_div ring edges. The periods are None when
    the last cycle is not in phase, and count from the gap's own cycle."""
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    windows = np.asarray(windows, dtype=bool)
    noedges = np.asarray(noedges, dtype=bool)
    cycles = len(errors)
    if not cycles or any(len(x) != cycles for x in (counts, windows, noedges)):
        raise MeasureError("errors, counts, windows and noedges need one value per cycle")
    if not 0 <= last_gap < cycles:
        raise MeasureError(f"the gap's cycle {last_gap} lies outside the {cycles} cycles")
    timed_out = [int(k) for k in np.flatnonzero(windows & noedges)]
    in_phase = windows & ~noedges & (np.abs(errors) <= tol) & (counts == n_div)
    index = _final_run(in_phase)
    if index is None:
        return timed_out, None
    return timed_out, max(index - last_gap, 0)


def settle(t, x, tol, final=None, start=None):
    """Time from start (t[0] unless given) to the sample after which x stays
    within tol of final (the last sample unless given); None if it never does."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or len(t) == 0:
        raise MeasureError("t and x must be non-empty 1-D arrays of equal length")
    if final is None:
        final = x[-1]
    index = _final_run(np.abs(x - final) <= tol)
    if index is None:
        return None
    return float(t[index] - (t[0] if start is None else start))


def limit_cycle(codes):
    """Centre and largest distance from it of a code sequence."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 2:
        raise MeasureError("a limit cycle needs a 1-D sequence of at least two codes")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("a code is not finite")
    low, high = float(codes.min()), float(codes.max())
    return 0.5 * (low + high), 0.5 * (high - low)


def _final_run(flags):
    if not flags[-1]:
        return None
    false = np.flatnonzero(~flags)
    return int(false[-1]) + 1 if len(false) else 0


def _increasing(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{what} must be a 1-D array")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{what} must increase strictly")
    return values


# ── Reference spur ────────────────────────────────────────────────────────

def spur_dbc(edge_times, f_ref, f_out):
    """Reference spur from output rising edges spanning whole reference cycles.

    dbc comes from the fundamental at f_ref of the edge time errors against
    a least-squares grid (amplitude a1, peak): 20*log10(pi*f_out*a1).
    lower and upper are the sidebands at f_out -/+ f_ref of a unit phasor
    whose phase advances by one turn per edge, linearly between edges.  The
    record is treated as periodic, so the next edge after the last lies
    one record length after the first.
    """
    edges = _increasing(edge_times, "edge times")
    count = len(edges)
    ratio = count * f_ref / f_out
    cycles = int(round(ratio))
    if cycles < 1 or abs(ratio - cycles) > 1e-6 * max(ratio, 1.0):
        raise MeasureError(f"{count} edges are not a whole number of reference cycles "
                           f"({ratio:.6g} at {f_out:.6g} Hz and {f_ref:.6g} Hz)")
    if 2 * cycles >= count:
        raise MeasureError("f_ref must lie below half of f_out")

    k = np.arange(count)
    edges = edges - edges[0]
    slope, offset = np.polyfit(k, edges, 1)
    residual = edges - (slope * k + offset)
    a1 = 2.0 * abs(np.sum(residual * np.exp(-2j * np.pi * cycles * k / count))) / count
    dbc = 20.0 * np.log10(np.pi * f_out * a1) if a1 > 0 else -np.inf

    length = count * slope
    period = np.diff(np.append(edges, length))

    def phasor(f):
        g = 1.0 / period - f
        pieces = period * np.exp(1j * np.pi * g * period) * np.sinc(g * period)
        return np.sum(np.exp(-2j * np.pi * f * edges) * pieces)

    carrier = abs(phasor(count / length))
    side = [abs(phasor((count + sign * cycles) / length)) for sign in (-1, 1)]
    lower, upper = (20.0 * np.log10(s / carrier) if s > 0 else -np.inf for s in side)
    return Spur(float(dbc), float(lower), float(upper), float(max(lower, upper)))


# ── Per-cycle correction from the output periods ──────────────────────────

def free_periods(edge_times, injections, n_div, t_ref, guard=1.5):
    """delta = n_div * T_free - T_ref, with T_free the mean output period over
    the free cycles.

    A free period starts and ends more than `guard` output periods from
    every injection time, so the injected period and its neighbours, over
    which the correction spreads, are left out.  A positive delta is a ring
    that runs slow between injections, each of which pulls it earlier.
    """
    edges = _increasing(edge_times, "edge times")
    windows = _increasing(injections, "injection times")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(windows))):
        raise MeasureError("edge and injection times must be finite")
    if n_div < 1 or int(n_div) != n_div:
        raise MeasureError(f"n_div must be a positive integer, not {n_div!r}")
    if not (np.isfinite(t_ref) and t_ref > 0):
        raise MeasureError(f"t_ref must be positive, not {t_ref!r}")
    if len(windows) < 1:
        raise MeasureError("need one injection time at least")
    ui = t_ref / n_div
    periods = np.diff(edges)
    if len(periods) and (periods.max() > 1.5 * ui or periods.min() < 0.5 * ui):
        raise MeasureError(f"output periods from {periods.min():.4g} to {periods.max():.4g} s "
                           f"do not fit a ring of {n_div} periods per {t_ref:.4g} s")

    def clear(times):
        gaps = np.abs(times[:, None] - windows[None, :]).min(axis=1)
        return gaps > guard * ui

    keep = clear(edges[:-1]) & clear(edges[1:])
    if keep.sum() < n_div:
        raise MeasureError(f"{int(keep.sum())} free output periods, fewer than {n_div}")
    t_free = float(np.mean(periods[keep]))
    return n_div * t_free - t_ref


def sawtooth_dbc(delta, f_out):
    """Spur of a sawtooth of |delta| a reference cycle, 20*log10(f_out*|delta|)."""
    if not (np.isfinite(delta) and np.isfinite(f_out) and f_out > 0):
        raise MeasureError(f"delta {delta!r} and f_out {f_out!r} must be finite, f_out positive")
    return 20.0 * np.log10(f_out * abs(delta)) if delta else -np.inf
