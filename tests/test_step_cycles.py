# ════════════════════════════════════════════════════════════════════════════
#  test_step_cycles.py    per-cycle figures of the loop's step run
# ════════════════════════════════════════════════════════════════════════════
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches"))

import loop                                       # noqa: E402
from model import measure                         # noqa: E402

VDD = 0.7
T_REF = 4e-9
N = 16
DT = 1e-12


def square(t, rises, width):
    """High for width after each rise, 1 ps edges."""
    v = np.zeros_like(t)
    for start in rises:
        v[(t >= start) & (t < start + width)] = VDD
    return v


def waves(cycles=6, gap=None, late_ps=10.0, missing_window=None, stop_ring_after=None,
          noedge_cycle=None, code=600):
    t = np.arange(0, (cycles + 2) * T_REF, DT)
    ref_rises = [1e-9 + k * T_REF for k in range(cycles + 2)]
    if gap is not None:
        del ref_rises[gap]
    period = T_REF / N
    a_rises = np.arange(1e-9 - 3 * period + late_ps * 1e-12, t[-1], period)
    if stop_ring_after is not None:
        # the ring stands still for one period at this time
        a_rises = np.concatenate([a_rises[a_rises < stop_ring_after],
                                  a_rises[a_rises >= stop_ring_after] + period])
    j_rises = [1e-9 + k * T_REF for k in range(cycles + 1)]
    if missing_window is not None:
        del j_rises[missing_window]
    j = VDD - square(t, [r - 0.1e-9 for r in j_rises], 0.1e-9)
    cols = {
        "ref": square(t, ref_rises, T_REF / 2),
        "xcore.p4": square(t, a_rises, period / 2),
        "xcore.j": j,
        "q": np.full_like(t, VDD),
        "noedge": np.zeros_like(t),
    }
    if noedge_cycle is not None:
        start = 1e-9 + noedge_cycle * T_REF
        cols["noedge"][(t > start) & (t < start + 2e-9)] = VDD
    for k, bit in enumerate(loop.BITS_F):
        cols[bit] = np.full_like(t, VDD if (code >> (9 - k)) & 1 else 0.0)
    return t, cols


def test_clean_cycles_count_n_and_read_the_code():
    t, cols = waves()
    rows = loop.step_cycles(t, cols, VDD, N, 1e-9, 5)
    assert [r["count"] for r in rows] == [N] * 5
    assert all(r["window"] and not r["noedge"] for r in rows)
    assert [r["fine"] for r in rows] == [600] * 5


def test_error_sign_follows_a_late_ring():
    t, cols = waves(late_ps=10.0)
    early = loop.step_cycles(t, cols, VDD, N, 1e-9, 3)
    t, cols = waves(late_ps=-20.0)
    late = loop.step_cycles(t, cols, VDD, N, 1e-9, 3)
    assert early[1]["error"] == pytest.approx(-10e-12, abs=1.5e-12)
    assert late[1]["error"] == pytest.approx(20e-12, abs=1.5e-12)


def test_lost_ring_edge_is_a_slip_in_its_cycle():
    t, cols = waves(stop_ring_after=1e-9 + 2.5 * T_REF)
    rows = loop.step_cycles(t, cols, VDD, N, 1e-9, 5)
    assert [r["count"] for r in rows] == [N, N, N - 1, N, N]


def test_window_missing_and_noedge_are_reported_in_their_cycles():
    t, cols = waves(missing_window=3, noedge_cycle=1)
    rows = loop.step_cycles(t, cols, VDD, N, 1e-9, 5)
    assert [r["window"] for r in rows] == [True, True, True, False, True]
    assert [r["noedge"] for r in rows] == [False, True, False, False, False]


def test_removed_reference_edge_keeps_its_own_cycle():
    t, cols = waves(gap=3)
    rows = loop.step_cycles(t, cols, VDD, N, 1e-9, 5)
    assert len(rows) == 5
    assert [r["count"] for r in rows] == [N] * 5


def test_too_few_reference_edges_fail():
    t, cols = waves(cycles=3)
    with pytest.raises(loop.LoopError):
        loop.step_cycles(t, cols, VDD, N, 1e-9, 8)


def test_missing_column_fails():
    t, cols = waves()
    del cols["xcore.j"]
    with pytest.raises(KeyError):
        loop.step_cycles(t, cols, VDD, N, 1e-9, 3)


def test_three_edges_left_out_keep_their_cycles():
    t, cols = waves(cycles=8)
    ref_rises = [1e-9 + k * T_REF for k in range(10) if k not in (3, 4, 5)]
    cols["ref"] = square(t, ref_rises, T_REF / 2)
    rows = loop.step_cycles(t, cols, VDD, N, 1e-9, 7)
    assert len(rows) == 7
    assert [r["count"] for r in rows] == [N] * 7


def test_a_stopped_reference_runs_on_its_grid_only_when_told():
    t, cols = waves(cycles=8)
    cols["ref"] = square(t, [1e-9 + k * T_REF for k in range(4)], T_REF / 2)
    with pytest.raises(loop.LoopError):
        loop.step_cycles(t, cols, VDD, N, 1e-9, 7)
    rows = loop.step_cycles(t, cols, VDD, N, 1e-9, 7, stop=4)
    assert [r["count"] for r in rows] == [N] * 7


@pytest.mark.parametrize("text, missing, stop", [("3", (3,), None), ("3,4,5", (3, 4, 5), None),
                                                 ("3,5-", (3,), 5), ("6-", (), 6)])
def test_gaps_parse(text, missing, stop):
    gap = loop.Gap.parse(text)
    assert (gap.missing, gap.stop) == (missing, stop)
    assert str(gap) == text
    assert not gap.keeps(missing[0] if missing else stop)
    assert gap.keeps(1) or 1 in missing


@pytest.mark.parametrize("text", ["", "0", "x", "3,-", "5-,6", "4-,5-", "3,5-,7"])
def test_bad_gaps_fail(text):
    with pytest.raises(loop.LoopError):
        loop.Gap.parse(text)


def test_placed_edges_leave_out_the_gap():
    rises = loop.placed_rises(loop.T_PLACE + 1e-9, 8, loop.Gap.parse("2,5-"))
    placed = [r for r in rises if r > loop.T_PLACE]
    assert len(placed) == 4
    assert placed[2] - placed[1] == pytest.approx(2 * T_REF)


def test_an_edge_after_the_stop_is_left_off_the_grid():
    t, cols = waves(cycles=8)
    cols["ref"] = square(t, [1e-9 + k * T_REF for k in range(4)] + [1e-9 + 5.6 * T_REF],
                         T_REF / 4)
    rows = loop.step_cycles(t, cols, VDD, N, 1e-9, 7, stop=4)
    assert [r["count"] for r in rows] == [N] * 7
