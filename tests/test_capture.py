# ════════════════════════════════════════════════════════════════════════════
#  test_capture.py        known answers for the window sweep figures
# ════════════════════════════════════════════════════════════════════════════

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "window"))

import capture                                    # noqa: E402
from capture import CaptureError                  # noqa: E402

CASES = ROOT / "tests" / "cases" / "window"
VDD = 0.7
UI = 250e-12
N_DIV = 16
PERIOD = N_DIV * UI
EDGE = 10e-12
STEP = 0.5e-12


def trace(t, start, changes):
    """Ramps of EDGE centred on each (time, level) change, so that every
    mid crossing falls exactly on its time."""
    v = np.full_like(t, start * VDD)
    level = start
    for when, new in sorted(changes):
        v += (new - level) * VDD * np.clip((t - when) / EDGE + 0.5, 0.0, 1.0)
        level = new
    return v


def pulse_train(t, rises, falls, start=0):
    return trace(t, start, [(x, 1) for x in rises] + [(x, 0) for x in falls])


def clock(t, edges, start=1):
    """A clock that changes level at each of edges."""
    changes, level = [], start
    for when in edges:
        level = 1 - level
        changes.append((when, level))
    return trace(t, start, changes)


# ── Synthetic window sweep ────────────────────────────────────────────────
# A window model with a known answer, times in UI from A's free rise: J
# falls at the open, W rises at W_UP and the time-out fires at TIME_OUT. A
# reference closes J REF_TO_J after it, and out falls DELAY after J or
# after W, whichever comes later. A reference before the open closes the
# window before it opens, so J stays high. q turns over at THETA, and tmo
# changes at every time-out.

W_UP = -0.27
OPEN = -0.49
TIME_OUT = 0.42
DELAY = 23e-12
REF_TO_J = 17e-12
FREE_DELAY = 20e-12
THETA = 0.012
T_ENABLE = 2e-9
BOUNDED_FROM = -0.40          # the latest reference whose J rises before W


def window_model(offsets, tmo_extra=()):
    starts = [T_ENABLE + (k + 1) * PERIOD for k in range(len(offsets))]
    t = np.arange(0.0, starts[-1] + 3 * UI, STEP)
    out_fall, out_rise = [], []
    j_fall, j_rise, ref_rise, ref_fall, w_rise, w_fall = [], [], [], [], [], []
    tc_rise, tc_fall, q_up, q_down, ne_up, ne_down, tmo = [], [], [], [], [], [], []
    a_rise = list(np.arange(T_ENABLE - 2 * UI, t[-1] - UI, UI))
    a_fall = [x - 0.5 * UI for x in a_rise]
    for t_a, x in zip(starts, offsets):
        tc_rise.append(t_a - 1.1 * UI)
        tc_fall.append(t_a + 0.9 * UI)
        w_rise.append(t_a + W_UP * UI)
        w_fall.append(t_a)
        if x is None or x > TIME_OUT:
            j_fall.append(t_a + OPEN * UI)
            close = t_a + TIME_OUT * UI
            j_rise.append(close)
            edge = close + DELAY
            ne_up.append(close + 0.1 * UI)
            ne_down.append(close + 3 * UI)
            tmo.append(close + 0.05 * UI)
        else:
            close = t_a + x * UI + REF_TO_J
            if x >= OPEN:
                j_fall.append(t_a + OPEN * UI)
                j_rise.append(close)
            edge = max(close, t_a + W_UP * UI) + DELAY
        if x is not None:
            ref_rise.append(t_a + x * UI)
            ref_fall.append(t_a + x * UI + 6 * UI)
        out_fall.append(edge)
        out_rise.append(edge + 0.5 * UI)
        if x is not None and x > THETA:
            q_up.append(close + 0.2 * UI)
            q_down.append(close + 3 * UI)
    free = np.arange(0.3 * UI, t[-1], 0.5 * UI)
    return {
        "t": t,
        "out": pulse_train(t, out_rise, out_fall, start=1),
        "a": pulse_train(t, a_rise, a_fall, start=1),
        "tc": pulse_train(t, tc_rise, tc_fall),
        "j": pulse_train(t, j_rise, j_fall, start=1),
        "w": pulse_train(t, w_rise, w_fall),
        "timely": np.full_like(t, VDD),
        "ref": pulse_train(t, ref_rise, ref_fall),
        "q": pulse_train(t, q_up, q_down),
        "noedge": pulse_train(t, ne_up, ne_down),
        "tmo": clock(t, sorted(tmo + list(tmo_extra)), start=0),
        "ckp": clock(t, free),
        "ckn": clock(t, free, start=0),
    }


def model_kind(x):
    if x is None or x > TIME_OUT:
        return "time-out"
    return "bounded" if x <= BOUNDED_FROM + 1e-9 else "captured"


def deck_log(offsets, events=None):
    """The deck's cycle lines for the model's windows."""
    lines = []
    for k, x in enumerate(offsets):
        t_a = T_ENABLE + (k + 1) * PERIOD
        nominal = 0 if events is None or k in events else 1
        asked = 9 if x is None else x
        lines.append(f"cycle_{k} = {nominal} {asked:g} 1 {t_a - 0.5 * UI:.6e} {t_a:.6e} "
                     f"{t_a:.6e} {t_a + 0.1 * UI:.6e} {t_a - 20e-12:.6e} 2e-11 0")
    return "echo\n" + "\n".join(lines) + "\ncycles_run = 3\n"


SWEEP = [round(-0.6 + 0.05 * k, 2) for k in range(23)] + [None]


@pytest.fixture(scope="module")
def sweep_rows():
    waves = window_model(SWEEP)
    rows = capture.window_rows(waves, VDD, UI, FREE_DELAY, T_ENABLE, N_DIV)
    capture.classify(rows)
    return waves, rows


def test_rows_one_per_window(sweep_rows):
    _, rows = sweep_rows
    assert len(rows) == len(SWEEP)
    offsets = [r["x_ui"] for r in rows]
    assert offsets[:-1] == pytest.approx(SWEEP[:-1], abs=1e-3)
    assert offsets[-1] is None


def test_kinds_known(sweep_rows):
    _, rows = sweep_rows
    assert [r["kind"] for r in rows] == [model_kind(x) for x in SWEEP]


def test_bounded_edge_sits_at_w(sweep_rows):
    _, rows = sweep_rows
    for row in rows:
        if row["kind"] == "bounded":
            assert row["edge_ui"] == pytest.approx(W_UP + (DELAY - FREE_DELAY) / UI, abs=2e-3)
            assert row["delay_ps"] > (REF_TO_J + DELAY) * 1e12 + 10


def test_window_closed_before_the_open_has_no_j(sweep_rows):
    _, rows = sweep_rows
    early = [r for r in rows if r["x_ui"] is not None and r["x_ui"] < OPEN]
    assert len(early) == 3
    assert all(r["t_open"] is None and r["ref_to_j_ps"] is None for r in early)
    assert all(r["kind"] == "bounded" and not r["noedge"] for r in early)


def test_capture_range_known(sweep_rows):
    _, rows = sweep_rows
    low, high = capture.capture_range(rows)
    assert low == pytest.approx(-0.60, abs=1e-3)
    assert high == pytest.approx(0.40, abs=1e-3)


def test_capture_range_stops_at_a_missed_window(sweep_rows):
    _, rows = sweep_rows
    cut = [dict(r, kind="missed") if r["x_ui"] is not None and abs(r["x_ui"] + 0.45) < 1e-3
           else r for r in rows]
    assert capture.capture_range(cut) == pytest.approx((-0.40, 0.40), abs=1e-3)
    plain = [dict(r, kind="time-out") if r["kind"] == "bounded" else r for r in rows]
    assert capture.capture_range(plain) == pytest.approx((-0.35, 0.40), abs=1e-3)


def test_bounded_needs_out_after_w():
    base = {"timed_out": 0, "noedge": 0, "x_ui": 0.0, "t_ref": 0.0, "t_w": None,
            "w_to_out_ps": None, "ref_to_j_ps": 17.0, "j_to_out_ps": 23.0, "delay_ps": 40.0}
    rows = [dict(base, x_ui=x) for x in (-0.05, 0.0, 0.05)]
    # out 23 ps after W: bounded; 60 ps after W: neither; J late: neither
    rows.append(dict(base, x_ui=-0.4, t_ref=-0.4, t_w=-0.27, w_to_out_ps=23.0,
                     j_to_out_ps=40.0))
    rows.append(dict(base, x_ui=-0.4, t_ref=-0.4, t_w=-0.27, w_to_out_ps=60.0,
                     j_to_out_ps=77.0))
    rows.append(dict(base, x_ui=-0.2, t_ref=-0.2, t_w=-0.27, w_to_out_ps=40.0,
                     j_to_out_ps=40.0))
    capture.classify(rows)
    assert [r["kind"] for r in rows] == ["captured"] * 3 + ["bounded", "missed", "missed"]


def test_j_after_w_allows_the_slower_w_path():
    base = {"timed_out": 0, "noedge": 0, "x_ui": 0.0, "t_ref": 0.0, "t_w": None, "t_close": 0.1,
            "w_to_out_ps": None, "ref_to_j_ps": 22.0, "j_to_out_ps": 18.0, "delay_ps": 40.0}
    rows = [dict(base, x_ui=x) for x in (-0.05, 0.0, 0.05)]
    # J after W: out 7 ps slower through W's device is a capture, 12 ps is not;
    # the same 7 ps with W after J is not either
    rows.append(dict(base, x_ui=-0.27, t_ref=-0.27, t_w=-0.19, t_close=-0.17,
                     w_to_out_ps=28.0, j_to_out_ps=25.0))
    rows.append(dict(base, x_ui=-0.22, t_ref=-0.22, t_w=-0.19, t_close=-0.12,
                     w_to_out_ps=40.0, j_to_out_ps=30.0))
    rows.append(dict(base, x_ui=-0.15, t_ref=-0.15, t_w=-0.02, t_close=-0.05,
                     w_to_out_ps=40.0, j_to_out_ps=25.0))
    capture.classify(rows)
    assert [r["kind"] for r in rows] == ["captured"] * 4 + ["missed", "missed"]


def test_reference_at_the_open_may_close_late():
    base = {"timed_out": 0, "noedge": 0, "x_ui": 0.0, "t_ref": 0.0, "t_w": None, "t_close": 0.1,
            "t_open": -0.37, "t_a": 0.0, "w_to_out_ps": None, "ref_to_j_ps": 26.0,
            "j_to_out_ps": 22.0, "delay_ps": 48.0}
    rows = [dict(base, x_ui=x, t_ref=x) for x in (-0.05, 0.0, 0.05)]
    # 0.07 UI after the open, J 11 ps late: captured; 40 ps late: not; the
    # same 11 ps with the reference 0.2 UI after the open: not
    rows.append(dict(base, x_ui=-0.30, t_ref=-0.30, t_close=-0.15, ref_to_j_ps=37.0))
    rows.append(dict(base, x_ui=-0.30, t_ref=-0.30, t_close=-0.15, ref_to_j_ps=66.0))
    rows.append(dict(base, x_ui=-0.17, t_ref=-0.17, t_close=-0.02, ref_to_j_ps=37.0))
    capture.classify(rows)
    assert [r["kind"] for r in rows] == ["captured"] * 4 + ["missed", "missed"]


def test_unopened_window_is_not_a_time_out():
    """A window left unopened by an early reference keeps the last window's
    noedge, which must not mark it timed out."""
    assert capture.timed_out(None, True, 1, False, None, None) == 0
    assert capture.timed_out(1.0, True, 1, False, None, None) == 1
    # noedge kept from the last window, with no tmo toggle: a capture
    assert capture.timed_out(1.0, True, 1, True, 1.2, 1.5, tmo_changes=0) == 0
    assert capture.timed_out(1.0, False, 0, False, None, None) == 1
    assert capture.timed_out(1.0, True, 0, True, 2.0, 1.5) == 1
    assert capture.timed_out(1.0, True, 0, True, 1.2, 1.5) == 0


def test_delay_from_reference(sweep_rows):
    _, rows = sweep_rows
    assert capture.centre_delay(rows) == pytest.approx((REF_TO_J + DELAY) * 1e12, abs=0.2)


def test_timeout_shortest_and_longest(sweep_rows):
    _, rows = sweep_rows
    shortest, longest = capture.timeout_ui(rows)
    assert shortest == pytest.approx(TIME_OUT, abs=2e-3)
    assert longest == pytest.approx(TIME_OUT, abs=2e-3)


def test_no_stall_in_model(sweep_rows):
    _, rows = sweep_rows
    assert capture.stalls(rows) == 0


def test_stall_counted():
    rows = [{"open_to_a_ui": 0.45}, {"open_to_a_ui": 1.4}, {"open_to_a_ui": None}]
    assert capture.stalls(rows) == 1
    assert capture.stalls(rows[::-1]) == 1


def test_late_reference_sooner_after_j_is_captured():
    base = {"x_ui": 0.0, "noedge": 0, "timed_out": 0, "delay_ps": 40.0, "ref_to_j_ps": 17.0,
            "j_to_out_ps": 23.0, "t_ref": 0.0, "t_w": -1.0, "w_to_out_ps": 60.0}
    rows = [dict(base, x_ui=x) for x in (-0.05, 0.0, 0.05)]
    rows.append(dict(base, x_ui=0.25, delay_ps=32.0, j_to_out_ps=15.0))
    rows.append(dict(base, x_ui=-0.3, delay_ps=48.0, j_to_out_ps=31.0))
    capture.classify(rows)
    assert [r["captured"] for r in rows] == [1, 1, 1, 1, 0]


def test_timeout_picks_both_ends():
    rows = [{"timed_out": 1, "close_ui": 0.6}, {"timed_out": 1, "close_ui": 0.3},
            {"timed_out": 0, "close_ui": 0.1},
            {"timed_out": 1, "close_ui": -1.3, "open_to_a_ui": 1.45}]
    assert capture.timeout_ui(rows) == (0.3, 0.6)
    assert capture.timeout_ui(rows[::-1]) == (0.3, 0.6)
    with pytest.raises(CaptureError):
        capture.timeout_ui(rows[2:])


def test_w_rise_known(sweep_rows):
    _, rows = sweep_rows
    assert capture.w_rise(rows) == pytest.approx((W_UP, W_UP), abs=2e-3)


def test_w_rise_picks_both_ends_in_either_order():
    rows = [{"w_ui": -0.31}, {"w_ui": None}, {"w_ui": -0.22}]
    assert capture.w_rise(rows) == (-0.31, -0.22)
    assert capture.w_rise(rows[::-1]) == (-0.31, -0.22)
    with pytest.raises(CaptureError):
        capture.w_rise([{"w_ui": None}])


def test_tmo_changes_once_a_time_out(sweep_rows):
    _, rows = sweep_rows
    assert [r["tmo_changes"] for r in rows] == [int(model_kind(x) == "time-out")
                                                for x in SWEEP]
    assert capture.tmo_errors(rows) == 0


def test_tmo_change_without_time_out_counted():
    waves = window_model([0.0, 0.1, None, 0.05], tmo_extra=[T_ENABLE + 2 * PERIOD + 0.3 * UI])
    rows = capture.window_rows(waves, VDD, UI, FREE_DELAY, T_ENABLE, N_DIV)
    capture.classify(rows)
    assert [r["tmo_changes"] for r in rows] == [0, 1, 1, 0]
    assert capture.tmo_errors(rows) == 1


def test_g_slope_inside_capture(sweep_rows):
    _, rows = sweep_rows
    assert capture.g_slope(rows) == pytest.approx(1.0, abs=0.01)


def test_g_slope_partial_injection():
    rows = [{"x_ui": x, "edge_ui": 0.4 * x + 0.02, "captured": 1}
            for x in (-0.1, -0.05, 0.0, 0.05, 0.1)]
    assert capture.g_slope(rows) == pytest.approx(0.4, abs=1e-6)
    flipped = [dict(r, edge_ui=-r["edge_ui"]) for r in rows]
    assert capture.g_slope(flipped) == pytest.approx(-0.4, abs=1e-6)


def test_balance_point(sweep_rows):
    _, rows = sweep_rows
    edge, spread = capture.balance(rows, "edge_ui")
    # q turns over between 0 and 0.05 UI, where the edges lie at x + offset
    offset = (REF_TO_J + DELAY - FREE_DELAY) / UI
    assert edge == pytest.approx(0.025 + offset, abs=1e-3)
    assert spread == pytest.approx(0.025, abs=1e-3)


def test_balance_needs_one_turn():
    rows = [{"x_ui": x, "edge_ui": x, "captured": 1, "q": q}
            for x, q in ((-0.1, 0), (0.0, 1), (0.1, 0))]
    with pytest.raises(CaptureError):
        capture.balance(rows, "edge_ui")


def test_step_is_phase_corrected(sweep_rows):
    _, rows = sweep_rows
    # held at W up to -0.35 UI, where J rises with W, then following the
    # reference
    steps = [r["step_ps"] for r in rows[1:9]]
    first = (-0.30 * UI + REF_TO_J - W_UP * UI) * 1e12
    expected = [0.0] * 5 + [first] + [0.05 * UI * 1e12] * 2
    assert steps == pytest.approx(expected, abs=0.2)
    assert rows[0]["step_ps"] is None


def test_noedge_only_on_time_out(sweep_rows):
    _, rows = sweep_rows
    for row, x in zip(rows, SWEEP):
        late = model_kind(x) == "time-out"
        assert row["noedge"] == int(late)
        assert row["timed_out"] == int(late)


def test_centre_not_captured_fails(sweep_rows):
    _, rows = sweep_rows
    broken = [dict(r, kind="missed") if r["x_ui"] is not None and abs(r["x_ui"]) < 0.01 else r
              for r in rows]
    with pytest.raises(CaptureError):
        capture.capture_range(broken)


def test_unclassified_rows_fail(sweep_rows):
    _, rows = sweep_rows
    with pytest.raises(CaptureError):
        capture.capture_range([{k: v for k, v in r.items() if k != "kind"} for r in rows])


def test_no_windows_fails():
    waves = window_model([0.0])
    waves["tc"] = np.zeros_like(waves["t"])
    with pytest.raises(CaptureError):
        capture.window_rows(waves, VDD, UI, FREE_DELAY, T_ENABLE, N_DIV)


# ── The deck's windows ────────────────────────────────────────────────────

def test_cycles_read_in_order():
    cycles = capture.deck_cycles(deck_log([0.0, None, -0.3], events={0, 1}))
    assert [c["nominal"] for c in cycles] == [0, 0, 1]
    assert [c["asked"] for c in cycles] == [0.0, 9.0, -0.3]
    assert cycles[1]["ta"] == pytest.approx(T_ENABLE + 2 * PERIOD)


@pytest.mark.parametrize("log", [
    "",
    "cycle_0 = 0 0 1 1e-9 1e-9 1e-9 1e-9 1e-9 2e-11\n",             # a field missing
    "cycle_0 = 0 0 1 1e-9 1e-9 1e-9 1e-9 1e-9 2e-11 zero\n",        # not a number
    "cycle_1 = 0 0 1 1e-9 1e-9 1e-9 1e-9 1e-9 2e-11 0\n",           # out of order
    "cycle_0 = 2 0 1 1e-9 1e-9 1e-9 1e-9 1e-9 2e-11 0\n",           # no such kind
])
def test_garbled_cycles_fail(log):
    with pytest.raises(CaptureError):
        capture.deck_cycles(log)


def test_rows_take_their_deck_window():
    offsets = [0.0, -0.07, 0.3, None]
    waves = window_model(offsets)
    rows = capture.window_rows(waves, VDD, UI, FREE_DELAY, T_ENABLE, N_DIV)
    capture.mark_events(rows, capture.deck_cycles(deck_log(offsets, events={0, 2})), UI)
    assert [r["event"] for r in rows] == [1, 0, 1, 0]
    assert [r["asked"] for r in rows] == [0.0, -0.07, 0.3, 9.0]


def test_a_window_the_deck_never_ran_fails():
    offsets = [0.0, -0.07, 0.3]
    waves = window_model(offsets)
    rows = capture.window_rows(waves, VDD, UI, FREE_DELAY, T_ENABLE, N_DIV)
    cycles = capture.deck_cycles(deck_log(offsets[:2], events={0}))
    with pytest.raises(CaptureError):
        capture.mark_events(rows, cycles, UI)


def test_an_event_without_its_window_fails():
    offsets = [0.0, -0.07, 0.3]
    waves = window_model(offsets)
    rows = capture.window_rows(waves, VDD, UI, FREE_DELAY, T_ENABLE, N_DIV)
    cycles = capture.deck_cycles(deck_log(offsets + [0.0], events={0, 3}))
    with pytest.raises(CaptureError):
        capture.mark_events(rows, cycles, UI)


# ── Events ────────────────────────────────────────────────────────────────
# Six windows a period apart: an event at +0.3 UI, two windows out of phase
# and one in phase, then an event that never comes back. ckp stretches one
# half-period to 0.9 UI in the first event's window and cuts one to 0.3 UI
# in the next; ckn is cut to 0.35 UI in the last window. Edges outside an
# event's span change nothing.

def event_case():
    t = np.arange(0.0, 7 * PERIOD, STEP)
    starts = [(k + 1) * PERIOD for k in range(6)]
    errors = [70e-12, -40e-12, 8e-12, 1e-12, 30e-12, 20e-12]
    rows = []
    for k, (t_a, error) in enumerate(zip(starts, errors)):
        rows.append({"t_tc": t_a - 1.1 * UI, "t_a": t_a, "t_close": t_a + error,
                     "noedge": 0, "event": int(k in (0, 4)), "x_ui": (0.3, None)[k // 4],
                     "kind": ("captured", "time-out")[k // 4], "asked": 0.3})

    def edges(cuts):
        found, now = [], 0.3 * UI
        while now < t[-1]:
            found.append(now)
            width = 0.5 * UI
            for when, new in cuts:
                if abs(now - when) < 0.25 * UI:
                    width = new * UI
            now += width
        return found

    # before the first window, inside the spans, and after the last in phase
    ckp = edges([(starts[0] + 0.3 * UI, 0.9), (starts[1] + 0.3 * UI, 0.3),
                 (starts[0] - 3.2 * UI, 0.1), (starts[3] + 1.3 * UI, 0.15)])
    ckn = edges([(starts[5] - 0.7 * UI, 0.35)])
    waves = {"t": t, "ckp": clock(t, ckp), "ckn": clock(t, ckn, start=0)}
    return rows, waves


def test_events_known():
    rows, waves = event_case()
    found = capture.events(rows, waves, VDD, UI)
    assert len(found) == 2
    first, second = found
    assert first["back_periods"] == 3
    assert first["ckp_min_pct"] == pytest.approx(30.0, abs=0.5)
    assert first["ckp_max_pct"] == pytest.approx(90.0, abs=0.5)
    assert first["ckn_min_pct"] == pytest.approx(50.0, abs=0.5)
    assert first["ckn_max_pct"] == pytest.approx(50.0, abs=0.5)
    assert second["back_periods"] is None
    assert second["followed"] == 2
    assert second["ckn_min_pct"] == pytest.approx(35.0, abs=0.5)
    assert second["ckp_min_pct"] == pytest.approx(50.0, abs=0.5)


def test_noedge_keeps_a_window_out_of_phase():
    rows, waves = event_case()
    rows[3]["noedge"] = 1
    first = capture.events(rows, waves, VDD, UI)[0]
    assert first["back_periods"] is None
    assert first["followed"] == 4


def test_an_event_in_phase_is_back_at_once():
    rows, waves = event_case()
    rows[0]["t_close"] = rows[0]["t_a"] - 4e-12
    assert capture.events(rows, waves, VDD, UI)[0]["back_periods"] == 0


def test_event_figures_pick_the_worst_in_either_order():
    slow = {"ckp_min_pct": 45.0, "ckp_max_pct": 93.0, "ckn_min_pct": 41.0, "ckn_max_pct": 60.0,
            "back_periods": 3, "followed": 4}
    fast = {"ckp_min_pct": 28.0, "ckp_max_pct": 55.0, "ckn_min_pct": 47.0, "ckn_max_pct": 97.0,
            "back_periods": 1, "followed": 2}
    lost = dict(fast, back_periods=None, followed=7)
    for found in ([slow, fast], [fast, slow]):
        assert capture.event_figures(found) == {"min_half_pct": 28.0, "max_half_pct": 97.0,
                                                "back_periods": 3, "not_back": 0}
    for found in ([slow, lost], [lost, slow]):
        figures = capture.event_figures(found)
        assert figures["back_periods"] == 7
        assert figures["not_back"] == 1
    with pytest.raises(CaptureError):
        capture.event_figures([])


def test_an_event_span_without_edges_fails():
    rows, waves = event_case()
    waves["ckn"] = np.zeros_like(waves["t"])
    with pytest.raises(CaptureError):
        capture.events(rows, waves, VDD, UI)


def test_no_event_fails():
    rows, waves = event_case()
    with pytest.raises(CaptureError):
        capture.events([dict(r, event=0) for r in rows], waves, VDD, UI)


# ── Windows per reference period ──────────────────────────────────────────

def test_one_window_per_tc():
    waves = window_model([0.0, 0.1, -0.3, None])
    assert capture.windows_per_period(waves, VDD, T_ENABLE) == 1


def test_second_window_counted():
    waves = window_model([0.0, 0.0, 0.0])
    t = waves["t"]
    extra = T_ENABLE + 2 * PERIOD + 3 * UI
    waves["j"] = np.minimum(waves["j"], pulse_train(t, [extra + 0.3 * UI], [extra], start=1))
    assert capture.windows_per_period(waves, VDD, T_ENABLE) == 2


@pytest.mark.parametrize("counts, worst", [([1, 2, 0], 2), ([0, 2, 1], 2), ([1, 0], 0),
                                           ([0, 1], 0), ([1, 1], 1)])
def test_worst_count_either_order(counts, worst):
    assert capture.worst_count(counts) == worst


# ── Pulses on out ─────────────────────────────────────────────────────────

def out_with_pulse(width):
    t = np.arange(0.0, 2e-9, STEP)
    rises = [100e-12, 400e-12, 700e-12, 1000e-12]
    falls = [250e-12, 550e-12, 700e-12 + width, 1150e-12]
    return t, pulse_train(t, rises, falls)


@pytest.mark.parametrize("width", [20e-12, 40e-12])
def test_narrowest_pulse(width):
    t, v = out_with_pulse(width)
    found, _ = capture.narrowest_pulse(t, v, VDD, 0.0)
    assert found == pytest.approx(width, abs=0.2e-12)


def test_runt_counted():
    t, v = out_with_pulse(150e-12)
    assert capture.runts(t, v, VDD, 0.0) == 0
    bump = 0.45 * VDD * np.clip(1 - np.abs(t - 1.5e-9) / 20e-12, 0, 1)
    assert capture.runts(t, v + bump, VDD, 0.0) == 1
    dip = -0.45 * VDD * np.clip(1 - np.abs(t - 1.05e-9) / 10e-12, 0, 1)
    assert capture.runts(t, v + dip, VDD, 0.0) == 1


def test_stopped_out_fails():
    t = np.arange(0.0, 1e-9, STEP)
    with pytest.raises(CaptureError):
        capture.narrowest_pulse(t, np.zeros_like(t), VDD, 0.0)
    with pytest.raises(CaptureError):
        capture.runts(t, np.full_like(t, 0.5 * VDD), VDD, 0.0)


# ── Waveform files ────────────────────────────────────────────────────────

def test_missing_file_fails(tmp_path):
    with pytest.raises(CaptureError):
        capture.load_waves(tmp_path / "none.txt")


@pytest.mark.parametrize("name", ["waves_text.txt", "waves_columns.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(CaptureError):
        capture.load_waves(CASES / name)


def test_written_file_reads_back(tmp_path):
    waves = window_model([0.0, 0.1])
    columns = []
    for name in capture.SIGNALS:
        columns += [waves["t"], waves[name]]
    path = tmp_path / "window_waves.txt"
    np.savetxt(path, np.column_stack(columns))
    back = capture.load_waves(path)
    assert np.allclose(back["ref"], waves["ref"])
    assert np.allclose(back["ckn"], waves["ckn"])
    assert np.allclose(back["tmo"], waves["tmo"])


def test_deck_saves_the_signals_in_order():
    deck = (ROOT / "benches" / "window" / "window.sp").read_text()
    line = next(l for l in deck.splitlines() if l.startswith("wrdata window_waves.txt"))
    names = {"xcore.p0": "out", "xcore.p4": "a", "xcore.tc": "tc", "xcore.j": "j",
             "xcore.w": "w", "xcore.timely": "timely"}
    saved = [names.get(v[2:-1], v[2:-1]) for v in line.split()[2:]]
    assert tuple(saved) == capture.SIGNALS
