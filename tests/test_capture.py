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


# ── Synthetic window sweep ────────────────────────────────────────────────
# A window model with a known answer: the window opens 0.49 UI and W is up
# 0.37 UI before A rises, the time-out fires 0.32 UI after A, J follows the
# reference by REF_TO_J, the stage adds DELAY from J, and q turns over at
# THETA. A rises where the free ring puts it. A time-out sets restart, and
# the next window's close clears it.

W_UP = -0.37
OPEN = -0.49
TIME_OUT = 0.32
DELAY = 12e-12
REF_TO_J = 5e-12
FREE_DELAY = 20e-12
THETA = 0.012
T_ENABLE = 2e-9


def window_model(offsets):
    starts = [T_ENABLE + (k + 1) * PERIOD for k in range(len(offsets))]
    t = np.arange(0.0, starts[-1] + 3 * UI, STEP)
    out_fall, out_rise = [], []
    j_fall, j_rise, ref_rise, ref_fall = [], [], [], []
    tc_rise, tc_fall, q_up, q_down, ne_up, ne_down = [], [], [], [], [], []
    rst_up, rst_down = [], []
    a_rise = list(np.arange(T_ENABLE - 2 * UI, t[-1] - UI, UI))
    a_fall = [x - 0.5 * UI for x in a_rise]
    for t_a, x in zip(starts, offsets):
        tc_rise.append(t_a - 1.1 * UI)
        tc_fall.append(t_a + 0.9 * UI)
        j_fall.append(t_a + OPEN * UI)
        if x is None or x > TIME_OUT or x < OPEN:
            close = t_a + TIME_OUT * UI
            edge = close + DELAY
            ne_up.append(close + 0.1 * UI)
            ne_down.append(close + 3 * UI)
        else:
            # an early reference closes the window at once and waits for W
            close = t_a + x * UI + REF_TO_J
            edge = t_a + max(x, W_UP) * UI + REF_TO_J + DELAY
        if len(rst_up) > len(rst_down):
            rst_down.append(close)
        if x is None or x > TIME_OUT or x < OPEN:
            rst_up.append(close + 0.1 * UI)
        if x is not None:
            ref_rise.append(t_a + x * UI)
            ref_fall.append(t_a + x * UI + 6 * UI)
        j_rise.append(close)
        out_fall.append(edge)
        out_rise.append(edge + 0.5 * UI)
        if x is not None and x > THETA:
            q_up.append(close + 0.2 * UI)
            q_down.append(close + 3 * UI)
    return {
        "t": t,
        "out": pulse_train(t, out_rise, out_fall, start=1),
        "a": pulse_train(t, a_rise, a_fall, start=1),
        "tc": pulse_train(t, tc_rise, tc_fall),
        "j": pulse_train(t, j_rise, j_fall, start=1),
        "w": np.zeros_like(t),
        "timely": np.full_like(t, VDD),
        "ref": pulse_train(t, ref_rise, ref_fall),
        "q": pulse_train(t, q_up, q_down),
        "noedge": pulse_train(t, ne_up, ne_down),
        "restart": pulse_train(t, rst_up, rst_down),
    }


SWEEP = [round(-0.5 + 0.05 * k, 2) for k in range(21)] + [None]


@pytest.fixture(scope="module")
def sweep_rows():
    waves = window_model(SWEEP)
    rows = capture.window_rows(waves, VDD, UI, FREE_DELAY, T_ENABLE, N_DIV)
    capture.mark_captured(rows)
    return waves, rows


def test_rows_one_per_window(sweep_rows):
    _, rows = sweep_rows
    assert len(rows) == len(SWEEP)
    offsets = [r["x_ui"] for r in rows]
    assert offsets[:-1] == pytest.approx(SWEEP[:-1], abs=1e-3)
    assert offsets[-1] is None


def test_capture_range_known(sweep_rows):
    _, rows = sweep_rows
    low, high = capture.capture_range(rows)
    assert low == pytest.approx(-0.35, abs=1e-3)
    assert high == pytest.approx(0.30, abs=1e-3)


def test_capture_range_passes_over_a_restarted_window(sweep_rows):
    _, rows = sweep_rows
    # a restarted window at -0.05 UI waits a reference period, uncaptured
    held = [dict(r, captured=0, noedge=1, restarted=1)
            if r["x_ui"] is not None and abs(r["x_ui"] + 0.05) < 1e-3 else r for r in rows]
    assert capture.capture_range(held) == pytest.approx((-0.35, 0.30), abs=1e-3)
    # the same window not restarted ends the range there
    cut = [dict(r, restarted=0) for r in held]
    assert capture.capture_range(cut) == pytest.approx((0.0, 0.30), abs=1e-3)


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
    rows = [{"open_to_a_ui": 0.45}, {"open_to_a_ui": 1.4}, {"open_to_a_ui": 0.5}]
    assert capture.stalls(rows) == 1
    assert capture.stalls(rows[::-1]) == 1


def test_late_reference_sooner_after_j_is_captured():
    base = {"x_ui": 0.0, "noedge": 0, "delay_ps": 40.0, "ref_to_j_ps": 17.0, "j_to_out_ps": 23.0}
    rows = [dict(base, x_ui=x) for x in (-0.05, 0.0, 0.05)]
    rows.append(dict(base, x_ui=0.25, delay_ps=32.0, j_to_out_ps=15.0))
    rows.append(dict(base, x_ui=-0.3, delay_ps=48.0, j_to_out_ps=31.0))
    capture.mark_captured(rows)
    assert [r["captured"] for r in rows] == [1, 1, 1, 1, 0]


def test_timeout_picks_both_ends():
    rows = [{"timed_out": 1, "close_ui": 0.6}, {"timed_out": 1, "close_ui": 0.3},
            {"timed_out": 0, "close_ui": 0.1},
            {"timed_out": 1, "close_ui": -1.3, "open_to_a_ui": 1.45}]
    assert capture.timeout_ui(rows) == (0.3, 0.6)
    assert capture.timeout_ui(rows[::-1]) == (0.3, 0.6)


def test_timeout_leaves_out_restarted_windows():
    rows = [{"timed_out": 1, "close_ui": 0.6}, {"timed_out": 1, "close_ui": 26.4, "restarted": 1},
            {"timed_out": 0, "close_ui": 15.7, "restarted": 1}, {"timed_out": 1, "close_ui": 0.3}]
    assert capture.timeout_ui(rows) == (0.3, 0.6)
    assert capture.timeout_ui(rows[::-1]) == (0.3, 0.6)
    assert capture.restart_wait_ui(rows) == 26.4
    assert capture.restart_wait_ui(rows[::-1]) == 26.4
    assert capture.restart_wait_ui(rows[:1] + rows[3:]) is None
    with pytest.raises(CaptureError):
        capture.timeout_ui(rows[1:3])


def test_window_after_time_out_is_restarted(sweep_rows):
    _, rows = sweep_rows
    assert any(r["timed_out"] for r in rows[:-1])
    assert rows[0]["restarted"] == 0
    for before, row in zip(rows[:-1], rows[1:]):
        assert row["restarted"] == before["timed_out"]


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
    # injected at W up to -0.37 UI, then following the 0.05 UI steps
    steps = [r["step_ps"] for r in rows[2:12]]
    expected = [0.0, 0.02 * UI * 1e12] + [0.05 * UI * 1e12] * 8
    assert steps == pytest.approx(expected, abs=0.2)
    assert rows[0]["step_ps"] is None


def test_noedge_only_on_time_out(sweep_rows):
    _, rows = sweep_rows
    for row in rows:
        late = row["x_ui"] is None or row["x_ui"] > TIME_OUT or row["x_ui"] < OPEN
        assert row["noedge"] == int(late)
        assert row["timed_out"] == int(late)


def test_centre_not_captured_fails(sweep_rows):
    _, rows = sweep_rows
    broken = [dict(r, captured=0) if r["x_ui"] is not None and abs(r["x_ui"]) < 0.01 else r
              for r in rows]
    with pytest.raises(CaptureError):
        capture.capture_range(broken)


def test_no_windows_fails():
    waves = window_model([0.0])
    waves["j"] = np.full_like(waves["t"], VDD)
    with pytest.raises(CaptureError):
        capture.window_rows(waves, VDD, UI, FREE_DELAY, T_ENABLE, N_DIV)


# ── Windows per reference period ──────────────────────────────────────────

def test_one_window_per_tc(sweep_rows):
    waves, _ = sweep_rows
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
    assert np.allclose(back["out"], waves["out"])
