# ════════════════════════════════════════════════════════════════════════════
#  test_divider.py        known answers for the divider figures
# ════════════════════════════════════════════════════════════════════════════

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import divider                          # noqa: E402
from model.measure import MeasureError, read_waveforms  # noqa: E402

CASES = ROOT / "tests" / "cases" / "divider"
VDD   = 0.7
EDGE  = 2e-12


# ── Synthetic waveforms ───────────────────────────────────────────────────

def pulses(rises, highs, t_end):
    """PWL samples of pulses rising at rises with 50 % widths highs."""
    points = [(0.0, 0.0)]
    for rise, high in zip(rises, highs):
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (rise + high - EDGE / 2, VDD), (rise + high + EDGE / 2, 0.0)]
    points.append((t_end, 0.0))
    t, v = np.array(points).T
    return t, v


def clock(periods, highs=None, start=100e-12):
    periods = np.asarray(periods, dtype=float)
    rises = start + np.concatenate(([0.0], np.cumsum(periods[:-1])))
    highs = periods / 2 if highs is None else np.asarray(highs, dtype=float)
    return rises, highs


def bench(periods, tc_after, highs=None, delay=60e-12, tc_width=None, tc_ramp=EDGE):
    """ck and tc sampled on one grid; tc rises delay after the ck edges listed
    in tc_after (indices) and stays high for tc_width (one period if None)."""
    rises, highs = clock(periods, highs)
    t_end = rises[-1] + periods[-1]
    tc_rises = rises[tc_after] + delay
    widths = [tc_width or periods[k] for k in tc_after]
    t = np.arange(0.0, t_end, 0.25e-12)
    tk, vk = pulses(rises, highs, t_end)
    ck = np.interp(t, tk, vk)
    points = [(0.0, 0.0)]
    for rise, width in zip(tc_rises, widths):
        points += [(rise - tc_ramp / 2, 0.0), (rise + tc_ramp / 2, VDD),
                   (rise + width - EDGE / 2, VDD), (rise + width + EDGE / 2, 0.0)]
    points.append((t_end, 0.0))
    tt, vt = np.array(points).T
    return t, ck, np.interp(t, tt, vt), rises


# ── Counts and fmax ───────────────────────────────────────────────────────

def test_counts_right_at_one_frequency():
    period = 250e-12
    t, ck, tc, _ = bench([period] * 66, [3, 19, 35, 51])
    items = divider.intervals(t, ck, tc, VDD)
    assert [item.count for item in items[:3]] == [16, 16, 16]
    assert divider.first_wrong(items, 16) is None
    f_max, reached = divider.fmax(items, 16)
    assert f_max == pytest.approx(4e9, rel=1e-3)
    assert not reached


def test_fmax_stops_at_first_miscount():
    # 4, 5 then 6 GHz periods; the third interval holds 17 edges
    periods = [250e-12] * 20 + [200e-12] * 16 + [1 / 6e9] * 40
    t, ck, tc, _ = bench(periods, [3, 19, 35, 52, 68])
    items = divider.intervals(t, ck, tc, VDD)
    assert divider.first_wrong(items, 16) == 2
    f_max, reached = divider.fmax(items, 16)
    assert f_max == pytest.approx(5e9, rel=1e-3)
    assert reached


def test_fmax_takes_highest_not_last():
    periods = [200e-12] * 20 + [250e-12] * 16 + [250e-12] * 40
    t, ck, tc, _ = bench(periods, [3, 19, 35, 52])
    f_max, _ = divider.fmax(divider.intervals(t, ck, tc, VDD), 16)
    assert f_max == pytest.approx(5e9, rel=1e-3)


def test_stopped_tc_is_a_miscount():
    t, ck, tc, _ = bench([250e-12] * 70, [3, 19])
    items = divider.intervals(t, ck, tc, VDD)
    assert divider.first_wrong(items, 16) == 1
    assert not items[1].closed


def test_first_interval_wrong_fails():
    t, ck, tc, _ = bench([250e-12] * 70, [3, 18, 34])
    with pytest.raises(MeasureError):
        divider.fmax(divider.intervals(t, ck, tc, VDD), 16)


def test_too_few_tc_edges_fail():
    t, ck, tc, _ = bench([250e-12] * 40, [3])
    with pytest.raises(MeasureError):
        divider.intervals(t, ck, tc, VDD)


def test_bad_divide_ratio_fails():
    t, ck, tc, _ = bench([250e-12] * 70, [3, 19, 35])
    with pytest.raises(MeasureError):
        divider.first_wrong(divider.intervals(t, ck, tc, VDD), 0)


# ── Cut phases ────────────────────────────────────────────────────────────

def cut_case(cuts, tc_after, n_div=16, period=250e-12):
    count = tc_after[-1] + 10
    periods = [period] * count
    highs = [period / 2] * count
    for launch, cut in zip(tc_after, cuts):
        highs[launch + 1] = cut
        periods[launch + 1] = cut + period / 2
    return bench(periods, tc_after, highs)


def test_min_phase_before_first_miscount():
    # 60, 40 then 20 ps; the 20 ps interval holds 17 edges
    t, ck, tc, _ = cut_case([60e-12, 40e-12, 20e-12, 30e-12], [3, 19, 35, 52])
    phase, reached = divider.min_phase(divider.intervals(t, ck, tc, VDD), 16)
    assert phase == pytest.approx(40e-12, abs=0.5e-12)
    assert reached


def test_min_phase_takes_shortest_not_last():
    t, ck, tc, _ = cut_case([40e-12, 60e-12, 50e-12], [3, 19, 35])
    phase, reached = divider.min_phase(divider.intervals(t, ck, tc, VDD), 16)
    assert phase == pytest.approx(40e-12, abs=0.5e-12)
    assert not reached


def test_cut_away_from_armed_edge_fails():
    count = 60
    periods = [250e-12] * count
    highs = [125e-12] * count
    for edge in (6, 22, 38):
        highs[edge] = 40e-12
    t, ck, tc, _ = bench(periods, [3, 19, 35, 51], highs)
    with pytest.raises(MeasureError, match="not at the first"):
        divider.min_phase(divider.intervals(t, ck, tc, VDD), 16)


# ── tc timing ─────────────────────────────────────────────────────────────

def test_tc_timing_known_answer():
    period = 250e-12
    t, ck, tc, _ = bench([period] * 60, [3, 19, 35], delay=50e-12)
    timing = divider.tc_timing(t, ck, tc, VDD, period)
    assert timing.delay == pytest.approx(50e-12, abs=0.5e-12)
    # settle at 90 % is 0.4 ramps after the mid point; A falls 0.7 UI after ck rises
    settle = 50e-12 + 0.4 * EDGE
    assert timing.settle_to_a == pytest.approx(0.7 * period - settle, abs=0.5e-12)
    assert timing.high == pytest.approx(period, abs=0.5e-12)


def test_tc_timing_double_delay_halves_margin_less():
    period = 250e-12
    slow = divider.tc_timing(*bench([period] * 60, [3, 19, 35], delay=100e-12)[:3], VDD, period)
    fast = divider.tc_timing(*bench([period] * 60, [3, 19, 35], delay=50e-12)[:3], VDD, period)
    assert slow.delay == pytest.approx(2 * fast.delay, rel=0.02)
    assert fast.settle_to_a - slow.settle_to_a == pytest.approx(50e-12, abs=0.5e-12)


def test_tc_timing_slow_settle_counts():
    period = 250e-12
    t, ck, tc, _ = bench([period] * 60, [3, 19, 35], delay=50e-12, tc_ramp=40e-12)
    timing = divider.tc_timing(t, ck, tc, VDD, period)
    assert timing.settle_to_a == pytest.approx(0.7 * period - 50e-12 - 16e-12, abs=0.5e-12)


@pytest.mark.parametrize("order", [(50e-12, 90e-12), (90e-12, 50e-12)])
def test_tc_timing_worst_in_both_orders(order):
    period = 250e-12
    t, ck, tc_a, _ = bench([period] * 60, [3], delay=order[0])
    _, _, tc_b, _ = bench([period] * 60, [19], delay=order[1])
    timing = divider.tc_timing(t, ck, np.maximum(tc_a, tc_b), VDD, period)
    assert timing.delay == pytest.approx(90e-12, abs=0.5e-12)
    assert timing.settle_to_a == pytest.approx(0.7 * period - 90e-12 - 0.4 * EDGE, abs=0.5e-12)


def test_tc_timing_needs_positive_ui():
    t, ck, tc, _ = bench([250e-12] * 60, [3, 19])
    with pytest.raises(MeasureError):
        divider.tc_timing(t, ck, tc, VDD, 0.0)


# ── Restart ───────────────────────────────────────────────────────────────

def test_restart_count_known_answer():
    t, ck, tc, rises = bench([250e-12] * 40, [22])
    release = rises[6] + 200e-12
    hold = np.where(t < release, VDD, 0.0)
    assert divider.restart_count(t, ck, tc, hold, VDD) == 16


def test_restart_needs_one_release():
    t, ck, tc, _ = bench([250e-12] * 40, [22])
    with pytest.raises(MeasureError):
        divider.restart_count(t, ck, tc, np.zeros_like(t), VDD)


# ── Waveform file ─────────────────────────────────────────────────────────

def test_case_file_counts_sixteen():
    t, waves = read_waveforms(CASES / "div16.txt", ["ck", "tc"])
    items = divider.intervals(t, waves["ck"], waves["tc"], VDD)
    assert [item.count for item in items if item.closed] == [16, 16]
    assert divider.first_wrong(items, 16) is None
    assert divider.first_wrong(items, 14) == 0


def test_case_file_missing_column():
    with pytest.raises(MeasureError):
        read_waveforms(CASES / "div16.txt", ["ck", "hold"])


def test_case_file_garbled_row():
    with pytest.raises(MeasureError, match="not a finite number"):
        read_waveforms(CASES / "div16_garbled.txt", ["ck", "tc"])


def test_case_file_missing():
    with pytest.raises(MeasureError, match="no such file"):
        read_waveforms(CASES / "absent.txt", ["ck", "tc"])


# ── Swapped signals and orders ────────────────────────────────────────────

def test_swapped_ck_and_tc_fails():
    t, ck, tc, _ = bench([250e-12] * 66, [3, 19, 35, 51])
    with pytest.raises(MeasureError):
        divider.fmax(divider.intervals(t, tc, ck, VDD), 16)


@pytest.mark.parametrize("cuts", [(35e-12, 55e-12, 45e-12), (55e-12, 45e-12, 35e-12)])
def test_min_phase_worst_in_both_orders(cuts):
    t, ck, tc, _ = cut_case(list(cuts), [3, 19, 35, 51])
    phase, _ = divider.min_phase(divider.intervals(t, ck, tc, VDD), 16)
    assert phase == pytest.approx(35e-12, abs=0.5e-12)


def test_tc_after_falling_ck_edge_reads_late():
    # tc launched from the fall of ck reads half a period later than from its rise
    period = 250e-12
    rise = divider.tc_timing(*bench([period] * 60, [3, 19, 35], delay=30e-12)[:3], VDD, period)
    fall = divider.tc_timing(*bench([period] * 60, [3, 19, 35], delay=30e-12 + period / 2)[:3],
                             VDD, period)
    assert fall.delay - rise.delay == pytest.approx(period / 2, abs=0.5e-12)
    assert rise.settle_to_a - fall.settle_to_a == pytest.approx(period / 2, abs=0.5e-12)
