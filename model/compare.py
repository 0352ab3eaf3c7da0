# ════════════════════════════════════════════════════════════════════════════
#  compare.py             model against the transistor loop runs
# ════════════════════════════════════════════════════════════════════════════
"""The model run beside the loop bench's lock and step runs.

Each transistor run gives, per reference cycle k, the edge error x_k (J less
A, positive for an early ring) and the fine code c_k in force during the
cycle.  The model takes its parameters from block simulations that the loop
bench runs at the same corner: the ring's frequency at the codes of its free
runs (injection off, band fixed), and theta, delta, the injection transfer
and the time-out from the injection-path bench.  Nothing of the compared
runs enters it but their first code and edge error.
"""

from typing import NamedTuple

import numpy as np

from model import zmodel

CAPTURE = (-0.35, 0.30)      # UI; every compared window was captured


class CompareError(ValueError):
    pass


class PathFigures(NamedTuple):
    theta: float             # decision threshold in J less A, seconds
    delta: float             # N * T_free - T_ref at the lock point, seconds
    transfer: tuple          # (x, e) in UI: the error each window left against its own
    timeout: float           # UI after A


class LoopFigures(NamedTuple):
    f_target: float          # N * f_ref
    n_div: int
    points: tuple            # (code, frequency) of the free runs at the band
    path: PathFigures


class FreeRing:
    """F(c) through the free runs' points, straight beyond the end ones."""

    def __init__(self, loop):
        points = sorted({int(c): float(f) for c, f in loop.points}.items())
        if len(points) < 2:
            raise CompareError("fewer than two free-running codes")
        self.codes = np.array([p[0] for p in points], dtype=float)
        self.f = np.array([p[1] for p in points])
        if np.any(np.diff(self.f) <= 0) or not np.all(np.isfinite(self.f)):
            raise CompareError("the free-running frequency does not rise with the code")

    def frequency(self, band, code):
        if code <= self.codes[0]:
            i = 0
        elif code >= self.codes[-1]:
            i = len(self.codes) - 2
        else:
            return float(np.interp(code, self.codes, self.f))
        slope = (self.f[i + 1] - self.f[i]) / (self.codes[i + 1] - self.codes[i])
        return float(self.f[i] + slope * (code - self.codes[i]))


def drift(loop, code):
    """T_ref*(1 - N*f_ref/F(c)), the free-running edge's gain in a cycle."""
    return (1 - loop.f_target / FreeRing(loop).frequency(0, code)) / zmodel.F_REF


def _series(x, codes, what):
    x = np.asarray(x, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if x.ndim != 1 or x.shape != codes.shape or len(x) < 3:
        raise CompareError(f"{what}: edge errors and codes must be equal 1-D runs of 3 or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(codes))):
        raise CompareError(f"{what}: a value is not finite")
    return x, codes


def injection(loop, strength=1.0):
    """The model's transfer from the injection-path bench.

    zmodel takes rows (x, x - e) and delta with the sign of the ring's drift,
    T_ref - N * T_free, so the bench's delta enters negated."""
    path = loop.path
    if len(path.transfer) < 2:
        raise CompareError("fewer than two transfer points from the injection-path bench")
    ui = 1 / loop.f_target
    rows = [(float(x), float(x) - float(e)) for x, e in path.transfer]
    if not np.all(np.isfinite(rows)) or not np.all(np.isfinite([path.theta, path.delta])):
        raise CompareError("a figure of the injection-path bench is not finite")
    try:
        return zmodel.Injection(rows, CAPTURE[0], CAPTURE[1], path.timeout, path.theta / ui,
                                -path.delta / ui, strength)
    except zmodel.ModelError as exc:
        raise CompareError(str(exc)) from None


def run_model(loop, inject, x0, code0, cycles, ki=128, latency=2):
    """Edge error and code in force of each cycle, from x0 and code0."""
    divsel = {n: d for d, n in zmodel.MODES.items()}[loop.n_div]
    try:
        xs, codes, _ = zmodel.track(FreeRing(loop), 0, inject, divsel, x0, code0, cycles,
                                    ki, latency)
    except zmodel.ModelError as exc:
        raise CompareError(str(exc)) from None
    return xs, codes


def agreement_pct(model, transistors, x_scale, code_scale):
    """Worst per-cycle difference, edge error over x_scale and code over
    code_scale, in percent."""
    # a model window that missed its reference has no edge error
    missed = np.isnan(np.asarray(model[0], dtype=float))
    x_m, c_m = _series(np.where(missed, 0.0, model[0]), model[1], "model")
    x_t, c_t = _series(*transistors, "transistors")
    if len(x_m) != len(x_t):
        raise CompareError(f"{len(x_m)} model cycles against {len(x_t)}")
    if not x_scale > 0 or not code_scale > 0:
        raise CompareError("the scales must be positive")
    if np.any(missed):
        return 1e3
    worst = max(np.max(np.abs(x_m - x_t)) / x_scale, np.max(np.abs(c_m - c_t)) / code_scale)
    return 100.0 * float(worst)


def compare(loop, lock, step, code_step, ki=128, latency=2, strength=1.0):
    """step_agree_pct and fstep_agree_pct, and the model's runs.

    The phase step is the lock run's first edge error; its code difference
    counts as the edge drift it makes in a cycle.  The frequency step is the
    step run's code move; its edge difference counts against the drift that
    move makes in a cycle.
    """
    inject = injection(loop, strength)
    x_lock, c_lock = _series(*lock, "lock run")
    x_step, c_step = _series(*step, "step run")
    lsb = abs(drift(loop, c_lock[-1] + 1) - drift(loop, c_lock[-1]))
    model_lock = run_model(loop, inject, x_lock[0], int(c_lock[0]), len(x_lock), ki, latency)
    model_step = run_model(loop, inject, x_step[0], int(c_step[0]), len(x_step), ki, latency)
    phase = abs(x_lock[0])
    step_pct = agreement_pct(model_lock, (x_lock, c_lock), phase, phase / lsb)
    fstep_pct = agreement_pct(model_step, (x_step, c_step), abs(code_step) * lsb, abs(code_step))
    return {"step_agree_pct": step_pct, "fstep_agree_pct": fstep_pct,
            "model_theta_ps": loop.path.theta * 1e12,
            "model_lock": model_lock, "model_step": model_step}
