# ════════════════════════════════════════════════════════════════════════════
#  phasenoise.py          phase noise and jitter from simulated sensitivities
# ════════════════════════════════════════════════════════════════════════════
"""Times are in seconds, frequencies in hertz and charges in coulombs.

Every spectrum here is single-sided.  Timing noise is kept as the PSD of the
excess time x in s^2/Hz, so that a reference edge and the output edge it
replaces carry the same figure; L(f) in dBc/Hz follows from
S_phi = (2*pi*f_c)^2 * S_x and L = S_phi / 2.
"""

import math

import numpy as np


class NoiseError(ValueError):
    pass


def _finite_array(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{what} is not a list of numbers") from None
    if array.ndim != 1 or not len(array):
        raise NoiseError(f"{what} is not a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{what} holds a value that is not finite")
    return array


# ── Units ─────────────────────────────────────────────────────────────────

def dbc_to_time_psd(l_dbc, f_carrier):
    return 2 * 10 ** (np.asarray(l_dbc, dtype=float) / 10) / (2 * math.pi * f_carrier) ** 2


def time_psd_to_dbc(s_x, f_carrier):
    s_x = np.asarray(s_x, dtype=float)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(s_x * (2 * math.pi * f_carrier) ** 2 / 2)


# ── Integration ───────────────────────────────────────────────────────────

def integrate(f, s, f_lo, f_hi):
    """Integral of s over f_lo to f_hi, each interval taken as a power law.

    A power law between grid points makes flat floors and 1/f^n slopes
    exact on any grid.  An interval with a zero end is taken as a line."""
    f = _finite_array(f, "frequency grid")
    s = _finite_array(s, "spectrum")
    if f.shape != s.shape or len(f) < 2:
        raise NoiseError("frequency grid and spectrum differ in length or hold one point")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError("frequency grid is not positive and rising")
    if np.any(s < 0):
        raise NoiseError("spectrum holds a negative value")
    if not f[0] <= f_lo < f_hi <= f[-1] * (1 + 1e-12):
        raise NoiseError(f"band {f_lo:g} to {f_hi:g} Hz lies outside the grid "
                         f"{f[0]:g} to {f[-1]:g} Hz")
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        lo, hi = max(f1, f_lo), min(f2, f_hi)
        if hi <= lo:
            continue
        if s1 <= 0 or s2 <= 0:
            slope = (s2 - s1) / (f2 - f1)
            a, b = s1 + slope * (lo - f1), s1 + slope * (hi - f1)
            total += 0.5 * (a + b) * (hi - lo)
            continue
        power = math.log(s2 / s1) / math.log(f2 / f1)
        scale = s1 / f1 ** power
        if abs(power + 1) < 1e-9:
            total += scale * math.log(hi / lo)
        else:
            total += scale * (hi ** (power + 1) - lo ** (power + 1)) / (power + 1)
    return total


def rms_jitter(f, s_x, f_lo=10e3, f_hi=100e6):
    """rms time jitter in seconds of a timing PSD over f_lo to f_hi."""
    return math.sqrt(integrate(f, s_x, f_lo, f_hi))


def loglog_interp(f_new, f, s):
    """s at f_new, linear in log-log inside the grid and held flat beyond it.
    Zeros stay zeros."""
    f = _finite_array(f, "frequency grid")
    s = _finite_array(s, "spectrum")
    floor = 1e-300
    values = np.interp(np.log(np.asarray(f_new, dtype=float)), np.log(f),
                       np.log(np.maximum(s, floor)))
    out = np.exp(values)
    out[out <= floor * 10] = 0.0
    return out


def folded(f, f_grid, s_grid, f_sample, f_top=None):
    """Single-sided PSD of a process sampled at f_sample, on f up to
    f_sample/2: the sum of s(|f + k*f_sample|) over every k, up to f_top
    (the top of the grid by default)."""
    f = np.asarray(f, dtype=float)
    f_top = f_grid[-1] if f_top is None else f_top
    count = int(f_top / f_sample) + 1
    total = loglog_interp(f, f_grid, s_grid)
    for k in range(1, count + 1):
        for shifted in (k * f_sample + f, k * f_sample - f):
            inside = shifted <= f_top
            if np.any(inside):
                total[inside] += loglog_interp(shifted[inside], f_grid, s_grid)
    return total


# ── Injection transfer ────────────────────────────────────────────────────

def injection_shaping(f, g, f_ref):
    """|H|^2 of the ring's noise and of the reference-referred noise at the
    injected edge, when each injection removes a share g of the error.

    e[n] = (1 - g)*(e[n-1] + u[n]) + g*r[n], with u the ring's drift over
    one reference period, (1 - z^-1) times its excess time."""
    if not 0 <= g <= 2:
        raise NoiseError(f"injection share g = {g} lies outside 0 to 2")
    z_inv = np.exp(-2j * math.pi * np.asarray(f, dtype=float) / f_ref)
    pole = 1 - (1 - g) * z_inv
    ring = (1 - g) * (1 - z_inv) / pole
    ref = g / pole
    return np.abs(ring) ** 2, np.abs(ref) ** 2


def injection_share(transfer, theta_ui, span_ui=0.05, least=3):
    """g from the injection-path bench's transfer points (x_ui, e_ui), the
    error a window started from and the one it left: one minus the slope
    of e against x over the points within span_ui of the lock point."""
    try:
        points = np.array([(float(x), float(e)) for x, e in transfer])
    except (TypeError, ValueError):
        raise NoiseError("injection transfer is not a list of (x, e) pairs") from None
    if points.ndim != 2 or not np.all(np.isfinite(points)):
        raise NoiseError("injection transfer is garbled")
    near = points[np.abs(points[:, 0] - theta_ui) <= span_ui]
    if len(near) < least or np.ptp(near[:, 0]) <= 0:
        raise NoiseError(f"{len(near)} transfer points within {span_ui} UI of the lock "
                         f"point, {least} needed")
    slope = np.polyfit(near[:, 0], near[:, 1], 1)[0]
    g = 1 - slope
    if not 0 < g <= 2:
        raise NoiseError(f"injection share g = {g:.3g} from the transfer is outside 0 to 2")
    return float(g)


# ── Impulse sensitivity ───────────────────────────────────────────────────

def kick_shifts(classes, kicks, settle, degree=3):
    """Lasting time shift of every kick, positive for later edges.

    classes holds the crossing times of each node and direction, one a
    cycle.  Each crossing is fitted as its class's offset, a polynomial in
    its cycle count for the period and its slow drift, and the sum of the
    shifts of the kicks more than settle before it; crossings within settle
    after a kick are left out, since the kicked node is still recovering."""
    kicks = _finite_array(kicks, "kick times")
    if np.any(np.diff(kicks) <= settle):
        raise NoiseError("kicks lie closer together than the settling time")
    rows, times = [], []
    for number, edges in enumerate(classes):
        edges = _finite_array(edges, f"crossings of class {number}")
        if np.any(np.diff(edges) <= 0):
            raise NoiseError(f"crossings of class {number} are not rising in time")
        for count, t in enumerate(edges):
            since = t - kicks
            if np.any((since > 0) & (since <= settle)):
                continue
            rows.append((number, count, since > settle))
            times.append(t)
    if not rows:
        raise NoiseError("no crossings")
    n_class = len(classes)
    counts = np.array([r[1] for r in rows], dtype=float)
    scale = max(counts.max(), 1.0)
    columns = [np.array([r[0] == c for r in rows], dtype=float) for c in range(n_class)]
    columns += [(counts / scale) ** p for p in range(1, degree + 1)]
    steps = np.array([r[2] for r in rows], dtype=float)
    first = len(columns)
    matrix = np.column_stack(columns + [steps[:, k] for k in range(len(kicks))])
    for k in range(len(kicks)):
        before = ~steps[:, k].astype(bool)
        after = steps[:, k].astype(bool)
        if k + 1 < len(kicks):
            after &= ~steps[:, k + 1].astype(bool)
        if not before.any() or not after.any():
            raise NoiseError(f"kick {k} at {kicks[k] * 1e9:.4f} ns has no crossing "
                             f"{'before' if not before.any() else 'after'} it to read")
    if matrix.shape[0] <= matrix.shape[1]:
        raise NoiseError(f"{matrix.shape[0]} crossings for {matrix.shape[1]} unknowns")
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("the crossings do not separate every kick's shift")
    return solution[first:]


def cycle_phase(times, rises):
    """Phase in [0, 1) of each time within the cycle that starts at the last
    rising crossing of the reference node before it."""
    rises = _finite_array(rises, "reference crossings")
    times = np.asarray(times, dtype=float)
    index = np.searchsorted(rises, times, side="right") - 1
    if np.any(index < 0) or np.any(index >= len(rises) - 1):
        raise NoiseError("a time lies outside the reference node's crossings")
    return (times - rises[index]) / (rises[index + 1] - rises[index])


def periodic_interp(x, xs, hs):
    """h at phases x from samples (xs, hs) over one cycle, wrapped."""
    xs = np.asarray(xs, dtype=float) % 1.0
    order = np.argsort(xs)
    xs, hs = xs[order], np.asarray(hs, dtype=float)[order]
    xs = np.concatenate([xs - 1, xs, xs + 1])
    hs = np.concatenate([hs, hs, hs])
    return np.interp(np.asarray(x, dtype=float) % 1.0, xs, hs)


# ── Free-running ring ─────────────────────────────────────────────────────

def ring_time_psd(f, h, white, slow):
    """S_x of the free-running ring from node noise sampled over the cycle.

    h is {node: ISF at the sample phases, s/C}; white is {node: white
    current PSD at the sample phases, A^2/Hz}; slow is a list of (node,
    array of shape (phases, len(f))), one for each device, holding its
    current PSD above the white level at each offset f.  The white part
    adds as the cycle mean of h^2*W; a device's slow noise moves with the
    cycle mean of h*sqrt(S), since it is one process over the whole cycle."""
    f = np.asarray(f, dtype=float)
    white_term = sum(float(np.mean(np.asarray(h[node]) ** 2 * np.asarray(white[node])))
                     for node in white)
    slow_term = np.zeros_like(f)
    for node, spectrum in slow:
        spectrum = np.asarray(spectrum, dtype=float)
        if spectrum.shape != (len(h[node]), len(f)):
            raise NoiseError(f"slow noise of a device on {node} has shape {spectrum.shape}")
        weights = np.asarray(h[node])[:, None] * np.sqrt(np.maximum(spectrum, 0.0))
        slow_term += np.mean(weights, axis=0) ** 2
    return (white_term + slow_term) / (2 * math.pi * f) ** 2, \
        white_term / (2 * math.pi * f) ** 2, slow_term / (2 * math.pi * f) ** 2


def fm_time_psd(f, s_current, sensitivity):
    """S_x of a ring whose frequency moves by sensitivity (1/A, fractional
    frequency per ampere) with a current of PSD s_current."""
    f = np.asarray(f, dtype=float)
    return sensitivity ** 2 * np.asarray(s_current, dtype=float) / (2 * math.pi * f) ** 2


def edge_time_psd(f, f_grid, s_volt, slope, f_ref, f_lo=None):
    """Flat S_x of edges once every reference period whose voltage noise
    (PSD s_volt on f_grid) is read over slope (V/s): the integrated noise
    over slope, spread over 0 to f_ref/2, since each edge's error is
    taken as independent of the last."""
    if not slope > 0:
        raise NoiseError(f"edge slope {slope} is not positive")
    f_lo = f_grid[0] if f_lo is None else f_lo
    sigma_v2 = integrate(f_grid, s_volt, f_lo, f_grid[-1])
    return np.full(len(np.asarray(f)), sigma_v2 / slope ** 2 / (f_ref / 2)), \
        math.sqrt(sigma_v2) / slope
