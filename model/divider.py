# ════════════════════════════════════════════════════════════════════════════
#  divider.py             divider counts and timing from waveforms
# ════════════════════════════════════════════════════════════════════════════
"""Times are in seconds and levels in volts.

Interval i runs from tc's rising crossing i to crossing i + 1 and holds the
ck rising crossings after its start, up to and including its end.  Its launch
edge is the last ck rise before tc rises, and its cut phase is the shortest ck
high phase that starts inside it.
"""

from typing import NamedTuple

import numpy as np

from model.measure import MeasureError, crossings

# A (ring node p4) falls two stages, 0.2 UI, after the divider's tap p2.
A_LAG_UI = 0.2


class Interval(NamedTuple):
    start: float
    closed: bool
    count: int
    launch: float
    f_max: float
    cut: float
    cut_index: int


class TcTiming(NamedTuple):
    delay: float
    settle_to_a: float
    high: float


def _edges(t, v, level):
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    return rise, fall


def intervals(t, ck, tc, vdd):
    """Intervals between tc's rising edges; the last is open when ck runs on
    past one more reference period without a tc edge."""
    t = np.asarray(t, dtype=float)
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, not {vdd!r}")
    ck_rise, ck_fall = _edges(t, ck, vdd / 2)
    tc_rise = crossings(t, tc, vdd / 2, "rise")
    if len(tc_rise) < 2:
        raise MeasureError(f"{len(tc_rise)} rising tc edges, two at least are needed")
    if len(ck_rise) < 2 or ck_rise[0] >= tc_rise[0]:
        raise MeasureError("no ck edge before the first tc edge")

    bounds = list(tc_rise) + [np.inf]
    result = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = ck_rise[(ck_rise > start) & (ck_rise <= stop)]
        if not np.isfinite(stop) and len(inside) == 0:
            break
        launch = ck_rise[ck_rise < start][-1]
        edges = np.append(launch, inside)
        period = np.diff(edges)
        f_max = 1.0 / period.min() if len(period) else 0.0
        highs = []
        for rise in inside:
            fall = ck_fall[ck_fall > rise]
            later = ck_rise[ck_rise > rise]
            ended = len(fall) and (len(later) == 0 or fall[0] < later[0])
            highs.append(fall[0] - rise if ended else np.inf)
        highs = np.array(highs)
        cut_index = int(np.argmin(highs)) if len(highs) else -1
        cut = float(highs[cut_index]) if len(highs) else np.inf
        result.append(Interval(float(start), bool(np.isfinite(stop)), len(inside),
                               float(launch), float(f_max), cut, cut_index))
    return result


def first_wrong(items, n_div):
    """Index of the first interval counted wrong, None if none.  The open
    tail is wrong once it holds more than n_div edges (tc stopped)."""
    if n_div < 1 or int(n_div) != n_div:
        raise MeasureError(f"n_div must be a positive integer, not {n_div!r}")
    for index, item in enumerate(items):
        if (item.closed and item.count != n_div) or item.count > n_div:
            return index
    return None


def _judged(items, n_div):
    wrong = first_wrong(items, n_div)
    good = [item for item in items[:wrong] if item.closed]
    if not good:
        raise MeasureError("no interval counted right before the first miscount")
    return good, wrong is not None


def fmax(items, n_div):
    """Highest ck frequency counted right before the first miscount.

    Returns (f_max, reached): reached is False when no interval miscounted,
    so f_max is only a lower bound.
    """
    good, reached = _judged(items, n_div)
    return max(item.f_max for item in good), reached


def min_phase(items, n_div):
    """Shortest cut phase counted right before the first miscount.

    Returns (phase, reached) as fmax does.  Every interval counted must hold
    its cut at its first ck edge, where the injection lands in the armed cycle.
    """
    good, reached = _judged(items, n_div)
    for item in good:
        if item.cut_index != 0:
            raise MeasureError(f"the cut phase of the interval at {item.start:.6g} s sits at "
                               f"ck edge {item.cut_index + 1}, not at the first")
    return min(item.cut for item in good), reached


def tc_timing(t, ck, tc, vdd, ui, settle_level=0.9):
    """Worst tc timing over every rising tc edge after the first ck edge.

    delay is ck's rising crossing to tc's, settle_to_a runs from tc reaching
    settle_level*vdd to A's fall (ck's next fall plus A_LAG_UI), high is tc's
    width at vdd/2.  The worst is the longest delay, the shortest settle_to_a
    and the longest high time.
    """
    if ui <= 0:
        raise MeasureError(f"ui must be positive, not {ui!r}")
    t = np.asarray(t, dtype=float)
    ck_rise, ck_fall = _edges(t, ck, vdd / 2)
    tc_rise, tc_fall = _edges(t, tc, vdd / 2)
    tc_settle = crossings(t, tc, settle_level * vdd, "rise")
    delays, margins, highs = [], [], []
    for start in tc_rise:
        before = ck_rise[ck_rise < start]
        fall = tc_fall[tc_fall > start]
        settle = tc_settle[tc_settle >= start]
        if len(before) == 0:
            continue
        if len(fall) == 0 or len(settle) == 0:
            break
        launch = before[-1]
        a_fall = ck_fall[ck_fall > launch]
        if len(a_fall) == 0:
            break
        delays.append(start - launch)
        margins.append(a_fall[0] + A_LAG_UI * ui - settle[0])
        highs.append(fall[0] - start)
    if not delays:
        raise MeasureError("no whole tc pulse after a ck edge")
    return TcTiming(max(delays), min(margins), max(highs))


def restart_count(t, ck, tc, hold, vdd):
    """ck rising edges from hold's release up to and including tc's launch edge."""
    t = np.asarray(t, dtype=float)
    release = crossings(t, hold, vdd / 2, "fall")
    if len(release) != 1:
        raise MeasureError(f"hold falls {len(release)} times, once is expected")
    ck_rise = crossings(t, ck, vdd / 2, "rise")
    tc_rise = crossings(t, tc, vdd / 2, "rise")
    tc_rise = tc_rise[tc_rise > release[0]]
    if len(tc_rise) == 0:
        raise MeasureError("no tc edge after hold's release")
    return int(np.sum((ck_rise > release[0]) & (ck_rise < tc_rise[0])))
