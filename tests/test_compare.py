# ════════════════════════════════════════════════════════════════════════════
#  test_compare.py        model against transistor runs
# ════════════════════════════════════════════════════════════════════════════

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import compare                    # noqa: E402
from model.compare import CompareError       # noqa: E402

CASES = ROOT / "tests" / "cases" / "compare"
FIGURES = json.loads((CASES / "figures.json").read_text())


UI = 0.25e-9


def runs_of(corner):
    lock = np.genfromtxt(CASES / f"lock_{corner}.csv", delimiter=",", names=True)
    step = np.genfromtxt(CASES / f"step_{corner}.csv", delimiter=",", names=True)
    return ((lock["error_ps"] * 1e-12, lock["fine"]), (step["error_ps"] * 1e-12, step["fine"]),
            FIGURES[corner]["step_code_moved"])


def path_of(corner, held=40):
    """Path figures from the recorded runs themselves.

    The recorded runs predate the injection-path bench, so no path run
    exists for them. theta is the mean error of the held cycles, delta the
    closed loop's (its sign turned to N*T_free - T_ref), and the transfer
    passes through the lock run's first window, the lock point and a line
    through the step run's late windows; the time-out is 0.5 UI."""
    f = FIGURES[corner]
    free = compare.LoopFigures(4e9, 16, tuple(map(tuple, f["free_points"])), None)
    (x_lock, c_lock), (x_step, c_step), _ = runs_of(corner)
    left_lock = x_lock[1:] - np.array([compare.drift(free, c) for c in c_lock[:-1]])
    left_step = x_step[1:] - np.array([compare.drift(free, c) for c in c_step[:-1]])
    theta = float(np.mean(x_lock[-held:]))
    delta = -f["delta_closed_ps"] * 1e-12
    slope, offset = np.polyfit(x_step[1:-1], left_step[1:], 1)
    ends = [x_step[1:-1].min(), x_step[1:-1].max()]
    points = [(x, slope * x + offset) for x in ends] + [(theta, theta + delta),
                                                       (x_lock[0], left_lock[0])]
    return compare.PathFigures(theta, delta, tuple((x / UI, e / UI) for x, e in points), 0.5)


def loop_of(corner):
    f = FIGURES[corner]
    return compare.LoopFigures(4e9, 16, tuple(map(tuple, f["free_points"])), path_of(corner))


# ── Known answers ─────────────────────────────────────────────────────────

def synthetic(corner="tt", **wrong):
    """Transistor runs made by the model itself, then compared."""
    loop = loop_of(corner)
    lock, step, code_step = runs_of(corner)
    inject = compare.injection(loop)
    made_lock = compare.run_model(loop, inject, lock[0][0], int(lock[1][0]), 40)
    made_step = compare.run_model(loop, inject, step[0][0], int(step[1][0]), len(step[0]))
    return compare.compare(loop, made_lock, made_step, code_step, **wrong)


def test_model_against_itself_agrees():
    result = synthetic()
    # g is taken afresh from the made runs, so a few per cent remain
    assert result["step_agree_pct"] < 5.0
    assert result["fstep_agree_pct"] < 5.0


@pytest.mark.parametrize("wrong", [{"strength": 0.5}, {"strength": 2.0}])
def test_wrong_injection_fails_both(wrong):
    result = synthetic(**wrong)
    assert result["step_agree_pct"] > 20
    assert result["fstep_agree_pct"] > 20


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_transistor_runs_agree(corner):
    lock, step, code_step = runs_of(corner)
    result = compare.compare(loop_of(corner), lock, step, code_step)
    assert result["step_agree_pct"] < 20
    assert result["fstep_agree_pct"] < 20
    # the filter is the RTL's, so every code of both runs is the transistors'
    assert np.array_equal(result["model_lock"][1], lock[1])
    assert np.array_equal(result["model_step"][1], step[1])


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("wrong", [{"strength": 0.5}, {"strength": 2.0}])
def test_transistor_runs_catch_wrong_injection(corner, wrong):
    lock, step, code_step = runs_of(corner)
    result = compare.compare(loop_of(corner), lock, step, code_step, **wrong)
    assert max(result["step_agree_pct"], result["fstep_agree_pct"]) > 20


@pytest.mark.parametrize("wrong", [{"ki": 256}, {"ki": 64}])
def test_transistor_runs_catch_wrong_gain(wrong):
    """The 30-cycle step run at tt: the gear runs for 13 cycles."""
    lock, step, code_step = runs_of("tt")
    result = compare.compare(loop_of("tt"), lock, step, code_step, **wrong)
    assert result["fstep_agree_pct"] > 20


# The recorded ss and ff step runs are 20 cycles long, so the gear shows for
# 3 and 2*KI moves the last codes by 8 to 12 of a 65 to 84 LSB step.  A
# latency of 1 or 4 cycles moves the codes by 1 to 2 LSB in any of these
# runs.  These cases stay in as listed misses.
@pytest.mark.xfail(reason="listed miss: the comparison does not show the latency, nor KI on "
                          "a 20-cycle step run, at 20 %", strict=False)
@pytest.mark.parametrize("corner, wrong", [("ss", {"ki": 256}), ("ff", {"ki": 256}),
                                           ("ss", {"ki": 64}), ("ff", {"ki": 64})]
                         + [(c, {"latency": n}) for c in ("tt", "ss", "ff") for n in (1, 4)])
def test_transistor_runs_catch_wrong_filter(corner, wrong):
    lock, step, code_step = runs_of(corner)
    result = compare.compare(loop_of(corner), lock, step, code_step, **wrong)
    assert max(result["step_agree_pct"], result["fstep_agree_pct"]) > 20


def test_agreement_picks_the_worse_part_in_both_orders():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    c = np.array([10.0, 10.0, 11.0, 11.0])
    # edge differs by 0.5 at one cycle, code by 2 at another
    edge_worse = compare.agreement_pct((x + [0, 0.5, 0, 0], c), (x, c), 1.0, 10.0)
    assert edge_worse == pytest.approx(50.0)
    code_worse = compare.agreement_pct((x, c + [0, 0, 5, 0]), (x, c), 1.0, 10.0)
    assert code_worse == pytest.approx(50.0)
    both = compare.agreement_pct((x + [0, 0.2, 0, 0], c + [0, 0, 5, 0]), (x, c), 1.0, 10.0)
    assert both == pytest.approx(50.0)
    both = compare.agreement_pct((x + [0, 0.7, 0, 0], c + [0, 0, 5, 0]), (x, c), 1.0, 10.0)
    assert both == pytest.approx(70.0)
    # a factor of 2 in the scale shows
    assert compare.agreement_pct((x + 0.5, c), (x, c), 2.0, 10.0) == pytest.approx(25.0)


def test_missed_window_in_the_model_fails_the_figure():
    x = np.array([0.0, np.nan, 2.0])
    c = np.array([1.0, 1.0, 1.0])
    assert compare.agreement_pct((x, c), (np.zeros(3), c), 1.0, 1.0) >= 1e3


# ── Bad input ─────────────────────────────────────────────────────────────

def test_bad_runs_fail():
    good = (np.zeros(5), np.ones(5))
    for bad in [(np.zeros(5), np.ones(4)), (np.zeros(2), np.ones(2)),
                (np.array([0, 1, np.inf]), np.ones(3))]:
        with pytest.raises(CompareError):
            compare.agreement_pct(bad, good, 1.0, 1.0)
    with pytest.raises(CompareError):
        compare.agreement_pct(good, (np.zeros(6), np.ones(6)), 1.0, 1.0)
    with pytest.raises(CompareError):
        compare.agreement_pct(good, good, 0.0, 1.0)


def test_path_without_transfer_fails():
    loop = loop_of("tt")
    lock, step, code_step = runs_of("tt")
    short = loop._replace(path=loop.path._replace(transfer=loop.path.transfer[:1]))
    with pytest.raises(CompareError, match="fewer than two"):
        compare.compare(short, lock, step, code_step)
    late = loop._replace(path=loop.path._replace(timeout=1.2))
    with pytest.raises(CompareError, match="time-out"):
        compare.compare(late, lock, step, code_step)


def test_path_delta_enters_with_the_drift_sign():
    loop = loop_of("tt")
    inject = compare.injection(loop)
    theta = loop.path.theta / UI
    assert inject.g(theta) == pytest.approx(theta + loop.path.delta / UI)
