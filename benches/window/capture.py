# ════════════════════════════════════════════════════════════════════════════
#  capture.py             window sweep figures from waveforms
# ════════════════════════════════════════════════════════════════════════════
"""Figures of the window sweep: per-window rows and their kind, capture
range, time-out, W's rise, the events with their half-periods and the
periods back in phase, windows per reference period, pulses on out and the
injection transfer g.  Every function raises CaptureError on data it cannot
judge."""

import re

import numpy as np

# a window captures its reference when J rises from the reference with the
# delay seen near zero offset, and out falls no later after J than there
CAPTURE_TOL_PS = 5.0
# a reference before W's rise is injected at W's rise: out then falls the
# centre J to out delay after W, within this, whatever the reference did
BOUNDED_TOL_PS = 10.0
# a reference that comes as the window opens waits for the open to let go
# before it can close the window, by up to this much at ss
OPEN_WAIT_UI = 0.15
OPEN_WAIT_PS = 30.0
# A rising later than this after the open means the ring stood still
STALL_UI = 0.75
# offsets about zero over which the slope of g is fitted
SLOPE_SPAN_UI = 0.1
# a window's reference edge, W's rise and J's fall lie between tc's rise and
# this far after A's rise; the injected edge on out comes after A's rise
# less EDGE_UI, later than the free fall of out a period before
LATE_UI = 0.75
EDGE_UI = 0.75
# q and noedge are read this long after J's rise (they follow it by 40 to
# 70 ps), early enough that the deck's last window is read too
READ_UI = 0.8
# back in phase: J's rise within this of A's, and noedge clear
IN_PHASE_PS = 5.0

SIGNALS = ("out", "a", "tc", "j", "w", "timely", "ref", "q", "noedge", "tmo", "ckp", "ckn")
KINDS = ("captured", "bounded", "time-out", "missed")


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


def first_between(times, start, stop):
    inside = times[(times > start) & (times < stop)]
    return float(inside[0]) if len(inside) else None


def value_at(waves, name, t):
    return float(np.interp(t, waves["t"], waves[name]))


def edges(t, v, vdd):
    mid = 0.5 * vdd
    return np.sort(np.concatenate([crossings(t, v, mid, "rise"), crossings(t, v, mid, "fall")]))


# ── Per-window rows ───────────────────────────────────────────────────────

def window_rows(waves, vdd, ui, free_delay, t_enable, n_div):
    """One row per window, a window for each rising tc after the enable.

    A is never forced, so the rising edge of A in the armed cycle (the
    first rise after the first fall that follows tc) is the free-running
    edge, and every offset is taken from it.  J need not fall in a window
    that a reference closed before the open.  step_ps is the time from the
    last window's output edge less n_div periods of A between the two
    windows, the phase that this window corrected."""
    mid = 0.5 * vdd
    t = waves["t"]
    rise = {name: crossings(t, waves[name], mid, "rise") for name in ("j", "a", "tc", "w", "ref")}
    j_fall = crossings(t, waves["j"], mid, "fall")
    a_fall = crossings(t, waves["a"], mid, "fall")
    out_fall = crossings(t, waves["out"], mid, "fall")
    tmo_edges = edges(t, waves["tmo"], vdd)
    rows = []
    last_out = None
    for t_tc in rise["tc"][rise["tc"] > t_enable]:
        t_fall = first_after(a_fall, t_tc)
        t_a = first_after(rise["a"], t_fall) if t_fall is not None else None
        if t_a is None:
            continue
        t_end = t_a + LATE_UI * ui
        t_open = first_between(j_fall, t_tc, t_end)
        t_close = first_after(rise["j"], t_open) if t_open is not None else None
        t_out = first_after(out_fall, t_a - EDGE_UI * ui)
        if t_out is None or (t_open is not None and t_close is None):
            continue
        t_read = (t_close if t_close is not None else t_out) + READ_UI * ui
        if t_read > t[-1]:
            continue
        t_w = first_between(rise["w"], t_tc, t_end)
        t_ref = first_between(rise["ref"], t_tc, t_end)

        step = None
        if last_out is not None:
            # the prescaler loads alternate edges, so periods come in pairs
            idle = rise["a"][(rise["a"] > last_out + 2 * ui) & (rise["a"] < t_tc - ui)]
            pairs = (len(idle) - 1) // 2
            if pairs >= 2:
                free_period = n_div * float(idle[2 * pairs] - idle[0]) / (2 * pairs)
                if abs(t_out - last_out - free_period) < 0.5 * ui:
                    step = (t_out - last_out - free_period) * 1e12
        last_out = t_out

        noedge = int(value_at(waves, "noedge", t_read) > mid)
        changes = int(np.sum((tmo_edges > t_tc) & (tmo_edges <= t_read)))
        closed = t_close is not None
        known = t_ref is not None
        rows.append({
            "t_tc": float(t_tc),
            "t_a": t_a,
            "t_open": t_open,
            "t_close": t_close,
            "t_out": t_out,
            "t_w": t_w,
            "t_ref": t_ref,
            "x_ui": (t_ref - t_a) / ui if known else None,
            "edge_ui": (t_out - t_a - free_delay) / ui,
            "step_ps": step,
            "delay_ps": (t_out - t_ref) * 1e12 if known else None,
            "ref_to_j_ps": (t_close - t_ref) * 1e12 if known and closed else None,
            "j_to_out_ps": (t_out - t_close) * 1e12 if closed else None,
            "w_ui": (t_w - t_a) / ui if t_w is not None else None,
            "w_to_out_ps": (t_out - t_w) * 1e12 if t_w is not None else None,
            "open_to_a_ui": (t_a - t_open) / ui if t_open is not None else None,
            # noedge is the window's own time-out flag: a reference that
            # came inside the window but was not taken still times it out.
            # A window left unopened by an early reference launches no
            # decision, so its noedge is the last window's, not its own.
            "timed_out": timed_out(t_open, known, noedge, closed, t_ref, t_close, changes),
            "j_low_ui": (t_close - t_open) / ui if closed else None,
            "close_ui": (t_close - t_a) / ui if closed else None,
            "q": int(value_at(waves, "q", t_read) > mid),
            "noedge": noedge,
            "tmo_changes": changes,
        })
    if not rows:
        raise CaptureError("no complete window in the run")
    return rows


def timed_out(t_open, known, noedge, closed, t_ref, t_close, tmo_changes=1):
    """1 for an opened window with no reference, closed before its
    reference came, or with noedge set and tmo toggled.  A window whose J
    pulse was too short for the detector to clear its latch keeps the last
    window's noedge, but tmo toggles only at a time-out, so noedge alone
    does not mark it."""
    return int(t_open is not None
               and (not known or (closed and t_ref > t_close) or (bool(noedge) and tmo_changes > 0)))


# ── Kinds ─────────────────────────────────────────────────────────────────

def centre_delay(rows, key="delay_ps"):
    near = [r[key] for r in rows
            if r["x_ui"] is not None and abs(r["x_ui"]) <= SLOPE_SPAN_UI and not r["noedge"]
            and r[key] is not None]
    if not near:
        raise CaptureError(f"no window with a reference within {SLOPE_SPAN_UI} UI of A")
    return float(np.median(near))


def classify(rows, tol_ps=CAPTURE_TOL_PS, bounded_tol_ps=BOUNDED_TOL_PS):
    """Each row's kind, and the centre delay from the reference to out.

    A late reference is injected a little sooner after J, since A has been
    high for longer, so only a longer J to out delay counts against a
    capture.  A reference that comes as the window opens may close it up to
    OPEN_WAIT_PS later than the centre delay, since the close waits for the
    open to let go.  A J that rises with W already high pulls out down through the
    stage's W device, which is slower than its A device, so there the J to
    out delay may be longer by up to bounded_tol_ps.  A reference before
    W's rise that is not a capture is a bounded injection when out falls
    the centre J to out delay after W."""
    to_j = centre_delay(rows, "ref_to_j_ps")
    to_out = centre_delay(rows, "j_to_out_ps")
    for row in rows:
        if row["timed_out"]:
            kind = "time-out"
        elif (row["ref_to_j_ps"] is not None
              and (abs(row["ref_to_j_ps"] - to_j) <= tol_ps
                   or (near_open(row) and 0 <= row["ref_to_j_ps"] - to_j <= OPEN_WAIT_PS))
              and row["j_to_out_ps"] - to_out
              <= (bounded_tol_ps if w_before(row) else tol_ps)):
            kind = "captured"
        elif (row["t_w"] is not None and row["t_ref"] < row["t_w"]
              and abs(row["w_to_out_ps"] - to_out) <= bounded_tol_ps):
            kind = "bounded"
        else:
            kind = "missed"
        row["kind"] = kind
        row["captured"] = int(kind == "captured")
    return centre_delay(rows)


def near_open(row, ui=None):
    """The reference came within OPEN_WAIT_UI of J's fall, in the row's own
    UI (from its offset and A)."""
    t_open, t_ref, t_a, x = (row.get(k) for k in ("t_open", "t_ref", "t_a", "x_ui"))
    if t_open is None or t_ref is None or t_a is None or not x:
        return False
    ui = (t_ref - t_a) / x
    return 0 <= (t_ref - t_open) / ui <= OPEN_WAIT_UI


def w_before(row):
    """W rose in this window before J did."""
    t_w, t_close = row.get("t_w"), row.get("t_close")
    return t_w is not None and t_close is not None and t_w < t_close


def stalls(rows, limit=STALL_UI):
    """Windows in which A rose more than limit after the open."""
    return sum(1 for r in rows if r["open_to_a_ui"] is not None and r["open_to_a_ui"] > limit)


def capture_range(rows):
    """Extreme offsets of the run of offsets that holds zero and whose
    references were taken, by a capture or a bounded injection."""
    present = sorted((r for r in rows if r["x_ui"] is not None), key=lambda r: r["x_ui"])
    if not present:
        raise CaptureError("no window with a reference edge")
    if "kind" not in present[0]:
        raise CaptureError("rows are not classified")
    taken = [r["kind"] in ("captured", "bounded") for r in present]
    centre = min(range(len(present)), key=lambda i: abs(present[i]["x_ui"]))
    if present[centre]["kind"] != "captured":
        raise CaptureError("the offset nearest zero is not captured")
    low = high = centre
    while low > 0 and taken[low - 1]:
        low -= 1
    while high < len(present) - 1 and taken[high + 1]:
        high += 1
    return present[low]["x_ui"], present[high]["x_ui"]


def timeout_ui(rows):
    """Shortest and longest J rise after A's rise among the windows that
    timed out, leaving out those in which the ring stood still."""
    closed = [r["close_ui"] for r in rows
              if r["timed_out"] and r["close_ui"] is not None
              and (r.get("open_to_a_ui") or 0.0) <= STALL_UI]
    if not closed:
        raise CaptureError("no window closed on the time-out")
    return float(min(closed)), float(max(closed))


def w_rise(rows):
    """Earliest and latest rise of W against A's free rise, in UI."""
    found = [r["w_ui"] for r in rows if r["w_ui"] is not None]
    if not found:
        raise CaptureError("W rose in no window")
    return float(min(found)), float(max(found))


def tmo_errors(rows):
    """Windows in which tmo did not change exactly once for a time-out and
    never otherwise."""
    return sum(1 for r in rows if r["tmo_changes"] != int(r["kind"] == "time-out"))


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


# ── Events ────────────────────────────────────────────────────────────────

CYCLE = re.compile(r"(?m)^cycle_(\d+) = (.*)$")
CYCLE_FIELDS = ("nominal", "asked", "opened", "tjf", "tjr", "ta", "tof", "td", "rxd", "back")


def deck_cycles(log):
    """The deck's line for each window, in order: nominal is 0 for an
    event's window, asked its offset as the deck's list gives it, ta the
    time of A's rise."""
    cycles = []
    for match in CYCLE.finditer(log):
        words = match.group(2).split()
        if len(words) != len(CYCLE_FIELDS):
            raise CaptureError(f"cycle_{match.group(1)}: {len(words)} fields, "
                               f"{len(CYCLE_FIELDS)} expected")
        try:
            cycle = dict(zip(CYCLE_FIELDS, (float(w) for w in words)))
        except ValueError:
            raise CaptureError(f"cycle_{match.group(1)}: not a number in "
                               f"{match.group(2)!r}") from None
        if int(match.group(1)) != len(cycles) or cycle["nominal"] not in (0.0, 1.0):
            raise CaptureError(f"cycle_{match.group(1)} out of order or garbled")
        cycles.append(cycle)
    if not cycles:
        raise CaptureError("the log gives no window")
    return cycles


def mark_events(rows, cycles, ui):
    """Each row takes the deck's window whose A rise it shares; every row
    must have one, and so must every event."""
    times = np.array([c["ta"] for c in cycles])
    used = set()
    for row in rows:
        index = int(np.argmin(np.abs(times - row["t_a"])))
        if abs(times[index] - row["t_a"]) > 0.25 * ui or index in used:
            raise CaptureError(f"the window at {row['t_a'] * 1e9:.3f} ns is not one of the deck's")
        used.add(index)
        row["event"] = int(cycles[index]["nominal"] == 0)
        row["asked"] = cycles[index]["asked"]
    missing = [k for k, c in enumerate(cycles) if c["nominal"] == 0 and k not in used]
    if missing:
        raise CaptureError(f"no complete window for the events of cycles {missing}")


def in_phase(row, tol_ps=IN_PHASE_PS):
    return (row["t_close"] is not None and abs(row["t_close"] - row["t_a"]) * 1e12 <= tol_ps
            and not row["noedge"])


def half_periods(t, v, vdd, start, stop):
    """Times between neighbouring mid crossings of v that lie between start
    and stop."""
    found = edges(t, v, vdd)
    found = found[(found >= start) & (found <= stop)]
    if len(found) < 2:
        raise CaptureError(f"fewer than two edges between {start * 1e9:.3f} and "
                           f"{stop * 1e9:.3f} ns")
    return np.diff(found)


def events(rows, waves, vdd, ui):
    """One entry for each event: its offset and kind, the shortest and
    longest ckp and ckn half-periods from its window until the ring is back
    in phase, as a share of the period, and the periods until then (None
    when it never was before the next event)."""
    starts = [i for i, r in enumerate(rows) if r["event"]]
    if not starts:
        raise CaptureError("no event among the windows")
    found = []
    for number, first in enumerate(starts):
        last = starts[number + 1] if number + 1 < len(starts) else len(rows)
        back = next((i for i in range(first, last) if in_phase(rows[i])), None)
        if back is not None:
            stop = rows[back]["t_a"]
        elif last < len(rows):
            stop = rows[last]["t_tc"]
        else:
            stop = float(waves["t"][-1])
        entry = {"x_ui": rows[first]["x_ui"], "kind": rows[first]["kind"],
                 "asked": rows[first]["asked"], "followed": last - first,
                 "back_periods": None if back is None else back - first}
        for name in ("ckp", "ckn"):
            halves = half_periods(waves["t"], waves[name], vdd, rows[first]["t_tc"], stop)
            entry[f"{name}_min_pct"] = float(np.min(halves)) / ui * 100
            entry[f"{name}_max_pct"] = float(np.max(halves)) / ui * 100
        found.append(entry)
    return found


def event_figures(found):
    """Shortest and longest half-period over every event and both clocks,
    the most periods back in phase, and the events never back.  An event
    never back counts one period more than the windows that followed it."""
    if not found:
        raise CaptureError("no event")
    return {
        "min_half_pct": min(min(e["ckp_min_pct"], e["ckn_min_pct"]) for e in found),
        "max_half_pct": max(max(e["ckp_max_pct"], e["ckn_max_pct"]) for e in found),
        "back_periods": max(e["followed"] if e["back_periods"] is None else e["back_periods"]
                            for e in found),
        "not_back": sum(1 for e in found if e["back_periods"] is None),
    }


# ── Windows per reference period ──────────────────────────────────────────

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


# ── Pulses on out ─────────────────────────────────────────────────────────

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
    found = edges(t, v, vdd)
    found = found[found > t_from]
    if len(found) < 3:
        raise CaptureError("fewer than three edges on out")
    width = float(np.min(np.diff(found)))
    swings = []
    for a, b in zip(found[:-1], found[1:]):
        part = v[(t > a) & (t < b)]
        if len(part):
            swings.append(max(part.max() - mid, mid - part.min()) / vdd)
    return width, 0.5 + float(min(swings)) if swings else 0.0


def longest_gap(t, v, vdd, t_from):
    """Longest time between mid crossings of v after t_from."""
    found = edges(t, v, vdd)
    found = np.concatenate([found[found > t_from], [t[-1]]])
    if len(found) < 3:
        raise CaptureError("out stopped")
    return float(np.max(np.diff(found)))
