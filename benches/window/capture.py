# ════════════════════════════════════════════════════════════════════════════
#  capture.py             window sweep figures from waveforms
# ════════════════════════════════════════════════════════════════════════════
"""Figures of the window sweep: per-window rows, capture range, time-out,
windows per reference period, narrowest pulse on out and the injection
transfer g.  Every function raises CaptureError on data it cannot judge."""

import numpy as np

# a window captures its reference when J rises from the reference with the
# delay seen near zero offset, and out falls no later after J than there
CAPTURE_TOL_PS = 5.0
# A rising later than this after the open means the ring stood still
STALL_UI = 0.75
# offsets about zero over which the slope of g is fitted
SLOPE_SPAN_UI = 0.1

SIGNALS = ("out", "a", "tc", "j", "w", "timely", "ref", "q", "noedge", "restart")


class CaptureError(RuntimeError):
    pass


# ── Waveforms ─────────────────────────────────────────────────────────────

def load_waves(path):
    """wrdata file of the SIGNALS in order: a time column before each."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as exc:
        raise CaptureError(f"cannot read {path}: {exc}") from exc
    if data.ndim != 2 or data.shape[1] != 2 * len(SIGNALS) or len(data) < 100:
        raise CaptureError(f"{path}: expected {2 * len(SIGNALS)} columns of waveform data")
    waves = {"t": data[:, 0]}
    for index, name in enumerate(SIGNALS):
        waves[name] = data[:, 2 * index + 1]
    if np.any(np.diff(waves["t"]) <= 0):
        raise CaptureError(f"{path}: time does not increase")
    return waves


def crossings(t, v, level, edge):
    """Times at which v crosses level, edge 'rise' or 'fall', interpolated."""
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise CaptureError(f"unknown edge {edge!r}")
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, t):
    later = times[times > t]
    return float(later[0]) if len(later) else None


def value_at(waves, name, t):
    return float(np.interp(t, waves["t"], waves[name]))


# ── Per-window rows ───────────────────────────────────────────────────────

def window_rows(waves, vdd, ui, free_delay, t_enable, n_div):
    """One row per window: offset of the reference from A's free edge, the
    output edge and the decision.  A is never forced, so its rising edge in
    the window is the free-running edge.  step_ps is the time from the last
    window's output edge less n_div periods of A between the two windows,
    the phase that this window corrected."""
    mid = 0.5 * vdd
    t = waves["t"]
    j_fall = crossings(t, waves["j"], mid, "fall")
    j_rise = crossings(t, waves["j"], mid, "rise")
    a_rise = crossings(t, waves["a"], mid, "rise")
    out_fall = crossings(t, waves["out"], mid, "fall")
    ref_rise = crossings(t, waves["ref"], mid, "rise")
    rows = []
    last_out = None
    for t_open in j_fall[j_fall > t_enable]:
        t_a = first_after(a_rise, t_open)
        t_close = first_after(j_rise, t_open)
        t_out = first_after(out_fall, t_open)
        if t_a is None or t_close is None or t_out is None:
            continue
        t_read = t_close + 2 * ui
        if t_read > t[-1]:
            continue
        near = ref_rise[np.abs(ref_rise - t_a) < 0.75 * ui]
        t_ref = float(near[0]) if len(near) else None
        step = None
        if last_out is not None:
            # the prescaler loads alternate edges, so periods come in pairs
            idle = a_rise[(a_rise > last_out + 2 * ui) & (a_rise < t_open - ui)]
            pairs = (len(idle) - 1) // 2
            if pairs >= 2:
                free_period = n_div * float(idle[2 * pairs] - idle[0]) / (2 * pairs)
                if abs(t_out - last_out - free_period) < 0.5 * ui:
                    step = (t_out - last_out - free_period) * 1e12
        last_out = t_out
        noedge = int(value_at(waves, "noedge", t_read) > mid)
        rows.append({
            "t_a": t_a,
            "x_ui": (t_ref - t_a) / ui if t_ref is not None else None,
            "edge_ui": (t_out - t_a - free_delay) / ui,
            "step_ps": step,
            "delay_ps": (t_out - t_ref) * 1e12 if t_ref is not None else None,
            "ref_to_j_ps": (t_close - t_ref) * 1e12 if t_ref is not None else None,
            "j_to_out_ps": (t_out - t_close) * 1e12,
            "open_to_a_ui": (t_a - t_open) / ui,
            # noedge is the window's own time-out flag: a reference that
            # came inside the window but was not taken still times it out
            "timed_out": int(t_ref is None or not t_open < t_ref < t_close or noedge),
            "j_low_ui": (t_close - t_open) / ui,
            # the window's restart latch, set by the last time-out, as it opens
            "restarted": int(value_at(waves, "restart", t_open) > mid),
            "close_ui": (t_close - t_a) / ui,
            "q": int(value_at(waves, "q", t_read) > mid),
            "noedge": noedge,
        })
    if not rows:
        raise CaptureError("no complete window in the run")
    return rows


# ── Figures ───────────────────────────────────────────────────────────────

def centre_delay(rows, key="delay_ps"):
    near = [r[key] for r in rows
            if r["x_ui"] is not None and abs(r["x_ui"]) <= SLOPE_SPAN_UI and not r["noedge"]]
    if not near:
        raise CaptureError(f"no window with a reference within {SLOPE_SPAN_UI} UI of A")
    return float(np.median(near))


def mark_captured(rows, tol_ps=CAPTURE_TOL_PS):
    """A late reference is injected a little sooner after J, since A has
    been high for longer, so only a longer J to out delay (waiting for W)
    counts against the capture."""
    to_j = centre_delay(rows, "ref_to_j_ps")
    to_out = centre_delay(rows, "j_to_out_ps")
    for row in rows:
        row["captured"] = int(row["x_ui"] is not None and not row["noedge"]
                              and abs(row["ref_to_j_ps"] - to_j) <= tol_ps
                              and row["j_to_out_ps"] - to_out <= tol_ps)
    return centre_delay(rows)


def stalls(rows, limit=STALL_UI):
    """Windows in which A rose more than limit after the open."""
    return sum(1 for r in rows if r["open_to_a_ui"] > limit)


def capture_range(rows):
    """Extreme offsets of the captured run of offsets that holds zero.  A
    restarted window takes only a reference edge after A by design, so it
    is no point of the capture transfer and is left out."""
    present = sorted((r for r in rows if r["x_ui"] is not None and not r.get("restarted", 0)),
                     key=lambda r: r["x_ui"])
    if not present:
        raise CaptureError("no window with a reference edge")
    if "captured" not in present[0]:
        raise CaptureError("rows are not marked")
    centre = min(range(len(present)), key=lambda i: abs(present[i]["x_ui"]))
    if not present[centre]["captured"]:
        raise CaptureError("the offset nearest zero is not captured")
    low = high = centre
    while low > 0 and present[low - 1]["captured"]:
        low -= 1
    while high < len(present) - 1 and present[high + 1]["captured"]:
        high += 1
    return present[low]["x_ui"], present[high]["x_ui"]


def timeout_ui(rows):
    """Shortest and longest J rise after A's rise among the windows that
    no reference edge closed, leaving out those in which the ring stood
    still and the restarted windows, which wait longer by design."""
    closed = [r["close_ui"] for r in rows
              if r["timed_out"] and not r.get("restarted", 0)
              and r.get("open_to_a_ui", 0.0) <= STALL_UI]
    if not closed:
        raise CaptureError("no window closed on the time-out")
    return float(min(closed)), float(max(closed))


def restart_wait_ui(rows):
    """Longest J rise after A's rise among the restarted windows, which
    close on the first reference edge after A or on their own time-out;
    None where no window was restarted."""
    waits = [r["close_ui"] for r in rows if r.get("restarted", 0)]
    return float(max(waits)) if waits else None


def balance(rows, key):
    """key at the detector's balance point: where q changes between
    neighbouring captured offsets, the mean of key over the two, and half
    their spacing in UI as the uncertainty of the point."""
    present = sorted((r for r in rows if r["x_ui"] is not None and r.get("captured")),
                     key=lambda r: r["x_ui"])
    if len(present) < 2:
        raise CaptureError("fewer than two captured offsets")
    flips = [(a, b) for a, b in zip(present[:-1], present[1:]) if a["q"] != b["q"]]
    if len(flips) != 1:
        raise CaptureError(f"q changes {len(flips)} times over the captured offsets")
    a, b = flips[0]
    if a[key] is None or b[key] is None:
        raise CaptureError(f"no {key} beside the balance point")
    return 0.5 * (a[key] + b[key]), 0.5 * (b["x_ui"] - a["x_ui"])


def g_slope(rows):
    """Slope of the output edge against the reference offset about zero."""
    points = [(r["x_ui"], r["edge_ui"]) for r in rows
              if r["x_ui"] is not None and r.get("captured") and abs(r["x_ui"]) <= SLOPE_SPAN_UI + 1e-9]
    if len({round(x, 3) for x, _ in points}) < 3:
        raise CaptureError("fewer than three captured offsets about zero")
    x, y = np.array(points).T
    return float(np.polyfit(x, y, 1)[0])


def windows_per_period(waves, vdd, t_enable):
    """Windows opened in each period of tc after the enable; the count
    farthest from one is returned, the larger on a tie."""
    mid = 0.5 * vdd
    tc_rise = crossings(waves["t"], waves["tc"], mid, "rise")
    tc_rise = tc_rise[tc_rise > t_enable]
    j_fall = crossings(waves["t"], waves["j"], mid, "fall")
    if len(tc_rise) < 2:
        raise CaptureError("fewer than two tc periods after the enable")
    counts = [int(np.sum((j_fall > a) & (j_fall <= b))) for a, b in zip(tc_rise[:-1], tc_rise[1:])]
    return worst_count(counts)


def worst_count(counts):
    if not counts:
        raise CaptureError("no periods counted")
    return max(counts, key=lambda c: (abs(c - 1), c))


def runts(t, v, vdd, t_from, low=0.2, high=0.8):
    """Excursions of v after t_from that leave one rail band and return to
    it without reaching the other."""
    keep = t > t_from
    state = None
    count = 0
    left = False
    for value in v[keep]:
        if value <= low * vdd:
            if state == "low" and left:
                count += 1
            state, left = "low", False
        elif value >= high * vdd:
            if state == "high" and left:
                count += 1
            state, left = "high", False
        elif state is not None:
            left = True
    if state is None:
        raise CaptureError("v never reaches a rail band")
    return count


def narrowest_pulse(t, v, vdd, t_from):
    """Narrowest high or low pulse of v after t_from, and the narrowest
    swing between two mid crossings as a share of vdd (a runt shows as a
    small swing)."""
    mid = 0.5 * vdd
    edges = np.sort(np.concatenate([crossings(t, v, mid, "rise"), crossings(t, v, mid, "fall")]))
    edges = edges[edges > t_from]
    if len(edges) < 3:
        raise CaptureError("fewer than three edges on out")
    width = float(np.min(np.diff(edges)))
    swings = []
    for a, b in zip(edges[:-1], edges[1:]):
        part = v[(t > a) & (t < b)]
        if len(part):
            swings.append(max(part.max() - mid, mid - part.min()) / vdd)
    return width, 0.5 + float(min(swings)) if swings else 0.0


def longest_gap(t, v, vdd, t_from):
    """Longest time between mid crossings of v after t_from."""
    mid = 0.5 * vdd
    edges = np.sort(np.concatenate([crossings(t, v, mid, "rise"), crossings(t, v, mid, "fall")]))
    edges = np.concatenate([edges[edges > t_from], [t[-1]]])
    if len(edges) < 3:
        raise CaptureError("out stopped")
    return float(np.max(np.diff(edges)))
