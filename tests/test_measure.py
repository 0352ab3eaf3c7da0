# ════════════════════════════════════════════════════════════════════════════
#  test_measure.py        known answers for the measurement code
# ════════════════════════════════════════════════════════════════════════════

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.measure import (MeasureError, crossings, cycle_errors, duty_pct,  # noqa: E402
                           free_periods, gap_recovery, limit_cycle, lock_figures,
                           read_waveforms, sawtooth_dbc, settle, shortest_half_period,
                           spur_dbc)

CASES = ROOT / "tests" / "cases" / "measure"
F_REF = 250e6
F_OUT = 4e9
N_DIV = 16
UI    = 1 / F_OUT


def sawtooth_edges(delta, cycles=40, start=1e-6):
    k = np.arange(cycles * N_DIV)
    return start + k * UI + (k % N_DIV) * delta / N_DIV


def square_wave(duty, periods=5, points=1000, period=UI):
    t = np.linspace(0, periods * period, periods * points + 1)
    v = np.where((t / period) % 1 < duty, 0.7, 0.0)
    return t, v


# ── Reference spur ────────────────────────────────────────────────────────

def test_spur_sawtooth_matches_formula():
    delta = 1e-12
    spur = spur_dbc(sawtooth_edges(delta), F_REF, F_OUT)
    assert spur.dbc == pytest.approx(20 * np.log10(F_OUT * delta), abs=0.5)


def test_spur_double_delta_reads_6db_more():
    small = spur_dbc(sawtooth_edges(1e-12), F_REF, F_OUT)
    large = spur_dbc(sawtooth_edges(2e-12), F_REF, F_OUT)
    assert large.dbc - small.dbc == pytest.approx(20 * np.log10(2), abs=0.1)
    assert large.worst - small.worst == pytest.approx(20 * np.log10(2), abs=0.2)


def test_spur_sidebands_follow_fundamental():
    spur = spur_dbc(sawtooth_edges(2e-12), F_REF, F_OUT)
    assert spur.lower == pytest.approx(spur.dbc, abs=0.5)
    assert spur.upper == pytest.approx(spur.dbc, abs=0.5)
    assert spur.worst == max(spur.lower, spur.upper)


@pytest.mark.parametrize("b", [0.4, -0.4])
def test_spur_sidebands_known_answer(b):
    # Phase a*cos(wt) + b*sin(2wt) gives sidebands J1(a)*(J0(b) +/- J1(b)) over
    # J0(a)*J0(b), upper with +.  Linear phase between edges scales a tone at
    # f by sinc(f/f_out)**2, so a and b are scaled the same way.
    a = 0.02
    omega = 2 * np.pi * F_REF
    grid = np.arange(40 * N_DIV) * UI
    edges = grid - (a * np.cos(omega * grid) + b * np.sin(2 * omega * grid)) / (2 * np.pi * F_OUT)
    spur = spur_dbc(edges, F_REF, F_OUT)

    a_eff = a * np.sinc(1 / N_DIV) ** 2
    b_eff = b * np.sinc(2 / N_DIV) ** 2
    scale = jv(1, a_eff) / (jv(0, a_eff) * jv(0, b_eff))
    upper = 20 * np.log10(scale * (jv(0, b_eff) + jv(1, b_eff)))
    lower = 20 * np.log10(scale * (jv(0, b_eff) - jv(1, b_eff)))
    assert spur.upper == pytest.approx(upper, abs=0.3)
    assert spur.lower == pytest.approx(lower, abs=0.3)
    assert spur.worst == pytest.approx(max(upper, lower), abs=0.3)
    assert spur.dbc == pytest.approx(20 * np.log10(a / 2), abs=0.1)


def test_spur_ignores_offset_and_frequency_error():
    edges = sawtooth_edges(1e-12)
    base = spur_dbc(edges, F_REF, F_OUT)
    moved = spur_dbc(3e-9 + edges * (1 + 1e-4), F_REF, F_OUT)
    assert moved.dbc == pytest.approx(base.dbc, abs=0.05)


def test_spur_clean_grid_is_deep():
    assert spur_dbc(sawtooth_edges(0.0), F_REF, F_OUT).dbc < -150


def test_spur_rejects_partial_reference_cycle():
    with pytest.raises(MeasureError, match="whole number"):
        spur_dbc(sawtooth_edges(1e-12)[:-3], F_REF, F_OUT)


# ── Crossings and duty ────────────────────────────────────────────────────

def test_crossings_known_times():
    t = np.array([0, 10, 20, 30, 40, 50]) * 1e-12
    v = np.array([0.0, 0.7, 0.7, 0.0, 0.0, 0.7])
    rise = crossings(t, v, 0.35, "rise")
    fall = crossings(t, v, 0.35, "fall")
    assert rise == pytest.approx([5e-12, 45e-12])
    assert fall == pytest.approx([25e-12])


def test_crossings_interpolate_off_centre():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.4, 0.0])
    assert crossings(t, v, 0.1, "rise") == pytest.approx([0.25])
    assert crossings(t, v, 0.1, "fall") == pytest.approx([1.75])


def test_crossings_sample_on_level_alternates():
    t = np.arange(5.0)
    v = np.array([0.0, 0.35, 0.0, 0.35, 0.7])
    assert crossings(t, v, 0.35, "rise") == pytest.approx([1.0, 3.0])
    assert crossings(t, v, 0.35, "fall") == pytest.approx([1.0])


def test_crossings_bad_edge():
    with pytest.raises(MeasureError, match="edge"):
        crossings([0, 1], [0, 1], 0.5, "both")


def test_duty_forty_and_inverse_sixty():
    t, v = square_wave(0.4)
    duty = duty_pct(t, v, 0.35)
    assert duty.mean == pytest.approx(40, abs=0.2)
    assert np.all(np.abs(duty.each - 40) < 0.2)
    assert duty_pct(t, 0.7 - v, 0.35).mean == pytest.approx(60, abs=0.2)


def test_duty_needs_a_whole_period():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        duty_pct(t, t, 0.5)


# ── Cycle errors ──────────────────────────────────────────────────────────

def test_cycle_errors_early_output_is_positive():
    ref = np.arange(6) / F_REF
    out = np.arange(6 * N_DIV) * UI - 3e-12
    result = cycle_errors(out, ref, N_DIV)
    assert result.err == pytest.approx(np.full(5, 3e-12))
    assert np.all(result.counts == N_DIV)


def test_cycle_errors_late_output_is_negative():
    ref = np.arange(6) / F_REF
    out = np.arange(6 * N_DIV) * UI + 3e-12
    result = cycle_errors(out, ref, N_DIV)
    assert result.err == pytest.approx(np.full(5, -3e-12))
    assert np.all(result.counts == N_DIV)


def test_cycle_errors_counts_across_reference_edges():
    ref = np.arange(5) / F_REF
    out = np.arange(5 * N_DIV) * UI
    out[N_DIV] -= 2e-12
    out[2 * N_DIV] += 2e-12
    result = cycle_errors(out, ref, N_DIV)
    assert list(result.counts) == [N_DIV] * 4
    assert result.err == pytest.approx([0, 2e-12, -2e-12, 0], abs=1e-18)


def test_cycle_errors_missing_and_extra_edges():
    ref = np.arange(4) / F_REF
    out = list(np.arange(4 * N_DIV) * UI)
    del out[N_DIV + 5]
    out.insert(2 * N_DIV + 5, (2 * N_DIV + 5.5) * UI)
    assert list(cycle_errors(np.array(out), ref, N_DIV).counts) == [N_DIV, N_DIV - 1, N_DIV + 1]


# ── Lock figures ──────────────────────────────────────────────────────────

def flat(cycles=60, n_div=N_DIV, code=512):
    return np.zeros(cycles), np.full(cycles, n_div), np.full(cycles, float(code))


def test_lock_picks_start_of_final_run():
    err, counts, fine = flat()
    err[5] = 9e-12
    err[20] = -9e-12
    lock = lock_figures(err, counts, fine, N_DIV)
    assert lock.index == 21
    assert lock.locked_cycles == 39
    err[5], err[20] = -9e-12, 9e-12
    assert lock_figures(err, counts, fine, N_DIV).index == 21


def test_lock_counts_above_and_below():
    for first, second in ((N_DIV + 1, N_DIV - 1), (N_DIV - 1, N_DIV + 1)):
        err, counts, fine = flat()
        counts[3], counts[12] = first, second
        assert lock_figures(err, counts, fine, N_DIV).index == 13


def test_lock_fine_code_either_side():
    for first, second in ((515, 509), (509, 515)):
        err, counts, fine = flat()
        fine[4], fine[30] = first, second
        assert lock_figures(err, counts, fine, N_DIV).index == 31
    err, counts, fine = flat()
    fine[30] = 514
    assert lock_figures(err, counts, fine, N_DIV).index == 0


def test_lock_fine_centre_uses_final_hold_cycles():
    err, counts, fine = flat()
    fine[:20] = 500
    lock = lock_figures(err, counts, fine, N_DIV, hold=40)
    assert lock.index == 20
    assert lock_figures(err, counts, fine, N_DIV, hold=60).index is None


def test_lock_worst_error_both_orders():
    err, counts, fine = flat()
    err[40], err[50] = 3e-12, -4e-12
    assert lock_figures(err, counts, fine, N_DIV).worst_error == -4e-12
    err[40], err[50] = -3e-12, 4e-12
    assert lock_figures(err, counts, fine, N_DIV).worst_error == 4e-12


def test_lock_time_from_start_of_tracking():
    err, counts, fine = flat()
    err[:10] = 20e-12
    times = 100e-9 + np.arange(60) / F_REF
    lock = lock_figures(err, counts, fine, N_DIV, times=times, start=90e-9)
    assert lock.index == 10
    assert lock.time == pytest.approx(10e-9 + 10 / F_REF)
    assert lock_figures(err, counts, fine, N_DIV, times=times).time == pytest.approx(10 / F_REF)


def test_lock_none_when_last_cycle_unlocked():
    err, counts, fine = flat()
    err[-1] = 6e-12
    lock = lock_figures(err, counts, fine, N_DIV)
    assert lock.index is None
    assert lock.locked_cycles == 0
    assert lock_figures(err, counts, fine, N_DIV, tol=7e-12).index == 0


def test_lock_rejects_unequal_lengths():
    err, counts, fine = flat()
    with pytest.raises(MeasureError):
        lock_figures(err, counts[:-1], fine, N_DIV)


def test_settle_both_directions():
    t = np.arange(10.0)
    assert settle(t, [0, 5, 9, 11, 10, 10, 10, 10, 10, 10], 1.5) == 2.0
    assert settle(t, [20, 15, 11, 9, 10, 10, 10, 10, 10, 10], 1.5) == 2.0
    assert settle(t, [10] * 9 + [30], 1.5, final=10) is None


def test_limit_cycle_known_answer():
    assert limit_cycle([510, 512, 514, 512, 510]) == (512.0, 2.0)
    assert limit_cycle([514, 510]) == limit_cycle([510, 514]) == (512.0, 2.0)
    assert limit_cycle([500, 501, 500]) == (500.5, 0.5)


def test_limit_cycle_bad_input():
    for bad in ([], [3], [[1, 2], [3, 4]], [1, float("nan")]):
        with pytest.raises(MeasureError):
            limit_cycle(bad)


# ── Waveform files ────────────────────────────────────────────────────────

def test_read_good_file():
    t, waves = read_waveforms(CASES / "wave_good.txt", ["v(p4)", "REF"])
    assert t == pytest.approx(np.arange(6) * 10e-12)
    assert waves["v(p4)"] == pytest.approx(np.arange(6) * 0.14)
    assert waves["REF"] == pytest.approx(0.7 - np.arange(6) * 0.14)


@pytest.mark.parametrize("name, reason", [
    ("wave_text.txt", r"line 5: 'v\(p4\)' is not a finite number"),
    ("wave_short.txt", "line 6: expected 3 columns, found 2"),
])
def test_read_garbled_file(name, reason):
    with pytest.raises(MeasureError, match=reason) as caught:
        read_waveforms(CASES / name, ["p4"])
    assert name in str(caught.value)


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file") as caught:
        read_waveforms(tmp_path / "absent.txt", ["p4"])
    assert "absent.txt" in str(caught.value)


def test_read_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty file"):
        read_waveforms(path, ["p4"])
    path.write_text(" time v(p4)\n")
    with pytest.raises(MeasureError, match="no data rows"):
        read_waveforms(path, ["p4"])


def test_read_missing_column():
    with pytest.raises(MeasureError, match="no column 'p2'"):
        read_waveforms(CASES / "wave_good.txt", ["p4", "p2"])


def test_read_time_must_increase(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" time v(p4)\n 0 0\n 2e-12 0.1\n 1e-12 0.2\n")
    with pytest.raises(MeasureError, match="time does not increase at line 4"):
        read_waveforms(path, ["p4"])


def test_read_keeps_the_last_of_rows_printed_at_one_time(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(p4)\n 0 0\n 1e-12 0.1\n 1e-12 0.15\n 1e-12 0.2\n 2e-12 0.3\n")
    t, cols = read_waveforms(path, ["p4"])
    assert list(t) == [0, 1e-12, 2e-12]
    assert list(cols["p4"]) == [0, 0.2, 0.3]


def test_read_repeated_time_then_going_back_fails(tmp_path):
    path = tmp_path / "repeat_back.txt"
    path.write_text(" time v(p4)\n 0 0\n 2e-12 0.1\n 2e-12 0.15\n 1e-12 0.2\n")
    with pytest.raises(MeasureError, match="time does not increase at line 5"):
        read_waveforms(path, ["p4"])


def test_read_needs_names_and_single_scale(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_text(" 0 0\n 1e-12 0.1\n")
    with pytest.raises(MeasureError, match="no column names"):
        read_waveforms(path, ["p4"])
    path.write_text(" time v(p4) time v(p2)\n 0 0 0 0\n")
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_waveforms(path, ["p4"])


# ── Correction from the free periods ─────────────────────────────────────

T_REF = 1 / F_REF


def locked_edges(delta, cycles=6, start=1e-6, neighbours=0.0):
    """Injected edge at each reference edge, free periods of (T_ref + delta)/N
    after it; with neighbours, the periods either side of each injected edge
    are moved by that much in opposite senses."""
    free = (T_REF + delta) / N_DIV
    edges = [start + k * T_REF + i * free for k in range(cycles) for i in range(N_DIV)]
    edges = np.array(edges + [start + cycles * T_REF])
    if neighbours:
        for k in range(1, cycles):
            at = k * N_DIV
            edges[at + 1] += neighbours
            edges[at - 1] -= neighbours
    injections = start + np.arange(cycles + 1) * T_REF
    return edges, injections


@pytest.mark.parametrize("delta", [2e-12, -2e-12, 0.5e-12])
def test_free_periods_known_delta_both_signs(delta):
    edges, injections = locked_edges(delta)
    assert free_periods(edges, injections, N_DIV, T_REF) == pytest.approx(delta, abs=1e-16)


def test_free_periods_double_delta_reads_double():
    one = free_periods(*locked_edges(1e-12), N_DIV, T_REF)
    two = free_periods(*locked_edges(2e-12), N_DIV, T_REF)
    assert two / one == pytest.approx(2.0, rel=1e-6)


def test_free_periods_leave_out_the_neighbours_of_an_injection():
    edges, injections = locked_edges(1e-12, neighbours=3e-12)
    assert free_periods(edges, injections, N_DIV, T_REF) == pytest.approx(1e-12, abs=1e-16)


def test_free_periods_garbled_input_fails():
    edges, injections = locked_edges(1e-12)
    with pytest.raises(MeasureError):
        free_periods(edges[::-1], injections, N_DIV, T_REF)
    with pytest.raises(MeasureError):
        free_periods(np.append(edges, np.nan), injections, N_DIV, T_REF)
    with pytest.raises(MeasureError):
        free_periods(edges, [], N_DIV, T_REF)
    with pytest.raises(MeasureError):
        free_periods(edges, injections, N_DIV // 2, T_REF)
    with pytest.raises(MeasureError):
        free_periods(edges[:N_DIV + 1], injections[:2], N_DIV, T_REF)
    with pytest.raises(MeasureError):
        free_periods(edges, injections, N_DIV, -T_REF)


def test_sawtooth_dbc_known_answer_and_factor_of_two():
    assert sawtooth_dbc(1e-12, 4.5e9) == pytest.approx(-46.94, abs=0.01)
    assert sawtooth_dbc(-2e-12, 4.5e9) - sawtooth_dbc(1e-12, 4.5e9) == pytest.approx(6.02, abs=0.01)
    assert sawtooth_dbc(0.0, 4.5e9) == -np.inf
    with pytest.raises(MeasureError):
        sawtooth_dbc(float("nan"), 4.5e9)
    with pytest.raises(MeasureError):
        sawtooth_dbc(1e-12, 0.0)


def test_sawtooth_dbc_agrees_with_the_fft_spur():
    delta = 1.5e-12
    spur = spur_dbc(sawtooth_edges(delta), F_REF, F_OUT)
    assert sawtooth_dbc(delta, F_OUT) == pytest.approx(spur.dbc, abs=0.3)


# ── Recovery after reference pulses left out ────────────────────────────────

def clock(edges, dt=0.2e-12):
    """A 0 to 1 V wave that toggles at each edge time, starting low."""
    t = np.arange(0, edges[-1] + 50e-12, dt)
    v = (np.searchsorted(edges, t, side="right") % 2).astype(float)
    return t, v


def test_half_period_of_a_clean_clock_is_half_its_period():
    edges = 10e-12 + np.arange(40) * UI / 2
    t, v = clock(edges)
    assert shortest_half_period(t, v, 0.5) == pytest.approx(UI / 2, rel=2e-3)


@pytest.mark.parametrize("at", [9, 10])
def test_the_shortest_half_is_found_whichever_phase_it_is(at):
    half = UI / 2
    steps = [half] * 20
    # the wave is low after edge 9 and high after edge 10; cut that phase to
    # a quarter period and lengthen the next
    steps[at] = half / 2
    steps[at + 1] = half * 1.5
    edges = 10e-12 + np.cumsum([0] + steps)
    t, v = clock(edges)
    assert shortest_half_period(t, v, 0.5) == pytest.approx(half / 2, rel=5e-3)


def test_half_periods_before_start_are_not_counted():
    half = UI / 2
    steps = [half / 2, half * 1.5] + [half] * 20
    edges = 10e-12 + np.cumsum([0] + steps)
    t, v = clock(edges)
    assert shortest_half_period(t, v, 0.5) == pytest.approx(half / 2, rel=5e-3)
    assert shortest_half_period(t, v, 0.5, start=edges[3]) == pytest.approx(half, rel=5e-3)


def test_too_few_edges_for_a_half_period_fail():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        shortest_half_period(t, np.zeros_like(t), 0.5)
    with pytest.raises(MeasureError):
        shortest_half_period(t, np.zeros(10), 0.5)


def recovery_case(cycles=10, bad=(), timed_out=(), off=(), miscount=()):
    errors = np.full(cycles, 1e-12)
    counts = np.full(cycles, N_DIV)
    windows = np.ones(cycles, dtype=bool)
    noedges = np.zeros(cycles, dtype=bool)
    for k in bad:
        windows[k] = False
    for k in timed_out:
        noedges[k] = True
    for k in off:
        errors[k] = 8e-12
    for k in miscount:
        counts[k] = N_DIV - 1
    return errors, counts, windows, noedges


def test_back_in_phase_two_periods_after_one_gap():
    errors, counts, windows, noedges = recovery_case(timed_out=(3,), off=(4,))
    timed, back = gap_recovery(errors, counts, windows, noedges, N_DIV, 3)
    assert timed == [3]
    assert back == 2


def test_every_fault_of_a_cycle_keeps_it_out_of_phase():
    for case in ({"bad": (6,)}, {"timed_out": (6,)}, {"off": (6,)}, {"miscount": (6,)}):
        errors, counts, windows, noedges = recovery_case(**case)
        _, back = gap_recovery(errors, counts, windows, noedges, N_DIV, 3)
        assert back == 4, case


def test_an_early_ring_off_by_more_than_tol_is_out_of_phase():
    errors, counts, windows, noedges = recovery_case()
    errors[7] = -6e-12
    _, back = gap_recovery(errors, counts, windows, noedges, N_DIV, 3)
    assert back == 5


def test_a_ring_never_back_gives_none():
    errors, counts, windows, noedges = recovery_case(timed_out=(3, 5, 7, 9))
    timed, back = gap_recovery(errors, counts, windows, noedges, N_DIV, 3)
    assert timed == [3, 5, 7, 9]
    assert back is None


def test_recovery_inputs_of_unequal_length_or_a_gap_outside_fail():
    errors, counts, windows, noedges = recovery_case()
    with pytest.raises(MeasureError):
        gap_recovery(errors[:-1], counts, windows, noedges, N_DIV, 3)
    with pytest.raises(MeasureError):
        gap_recovery(errors, counts, windows, noedges, N_DIV, 10)
    with pytest.raises(MeasureError):
        gap_recovery([], [], [], [], N_DIV, 0)
