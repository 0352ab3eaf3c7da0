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


def path_of(corner):
    p = FIGURES[corner]["path"]
    return compare.PathFigures(p["theta_ps"] * 1e-12, p["delta_ps"] * 1e-12,
                               tuple(map(tuple, p["transfer_ui"])), p["timeout_ui"])


def loop_of(corner):
    f = FIGURES[corner]
    return compare.LoopFigures(4e9, 16, tuple(map(tuple, f["free_points"])), path_of(corner))


def runs_of(corner):
    lock = np.genfromtxt(CASES / f"lock_{corner}.csv", delimiter=",", names=True)
    step = np.genfromtxt(CASES / f"step_{corner}.csv", delimiter=",", names=True)
    return ((lock["error_ps"] * 1e-12, lock["fine"]), (step["error_ps"] * 1e-12, step["fine"]),
            FIGURES[corner]["step_code_moved"])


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
    assert result["step_agree_pct"] < 1e-6
    assert result["fstep_agree_pct"] < 1e-6


@pytest.mark.parametrize("wrong", [{"strength": 0.5}, {"strength": 2.0}])
def test_wrong_injection_fails_both(wrong):
    result = synthetic(**wrong)
    assert result["step_agree_pct"] > 20
    assert result["fstep_agree_pct"] > 20


# The recorded runs' transfer from the injection-path bench reaches only
# -0.12 UI on the late side, and the step run's ring is 0.16 UI late, so the
# model holds it about 6 ps later than the transistors at tt and ff; at ss
# the bench's delta is 1.2 ps from the lock run's own.
MISSES = {"tt": "fstep 28 %: transfer short of the step run's late ring",
          "ss": "every code 11 LSB off: the bench's delta 1.2 ps from the lock run's",
          "ff": "fstep 25 %: transfer short of the step run's late ring"}


@pytest.mark.parametrize("corner", [pytest.param(c, marks=pytest.mark.xfail(
    reason=f"listed miss: {MISSES[c]}", strict=True)) if c in MISSES else c
                                    for c in ("tt", "ss", "ff")])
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
# runs.  These cases stay in as listed misses.  At tt and ff they pass only
# by chance: the right filter already reads fstep_agree 28 and 25 %, the
# listed misses of test_transistor_runs_agree, and the wrong filter leaves
# that figure as it is or brings it closer (26 % at tt and 24 % at ff with a
# latency of 1), so nothing shows the wrong filter.
FILTER_MISS = ("listed miss: the comparison does not show the latency, nor KI on a 20-cycle "
               "step run, at 20 %")
FILTER_CHANCE = ("listed miss, passes only by chance: the right filter's own fstep_agree "
                 "is above 20 % at tt and ff, and the wrong one does not raise it")


def filter_case(corner, wrong):
    reason = FILTER_MISS if corner == "ss" else FILTER_CHANCE
    return pytest.param(corner, wrong, marks=pytest.mark.xfail(reason=reason, strict=False))


@pytest.mark.parametrize("corner, wrong", [
    filter_case(c, w) for c, w in [("ss", {"ki": 256}), ("ff", {"ki": 256}),
                                   ("ss", {"ki": 64}), ("ff", {"ki": 64})]
    + [(c, {"latency": n}) for c in ("tt", "ss", "ff") for n in (1, 4)]])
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


def test_bad_path_figures_fail():
    lock, step, code_step = runs_of("tt")
    loop = loop_of("tt")
    for bad in [loop.path._replace(transfer=loop.path.transfer[:1]),
                loop.path._replace(timeout=1.2),
                loop.path._replace(transfer=((float("nan"), 0.0),) + loop.path.transfer)]:
        with pytest.raises(CompareError):
            compare.compare(loop._replace(path=bad), lock, step, code_step)


@pytest.mark.parametrize("shift", [4e-12, -4e-12])
def test_delta_moves_the_model_lock_code(shift):
    """4 ps more delta, a ring slower between windows, settles about 4 ps of
    drift lower in code (0.34 ps an LSB at tt); 4 ps less, higher."""
    lock, step, code_step = runs_of("tt")
    loop = loop_of("tt")
    moved = loop._replace(path=loop.path._replace(delta=loop.path.delta + shift))
    right = compare.compare(loop, lock, step, code_step)["model_lock"][1][-10:]
    wrong = compare.compare(moved, lock, step, code_step)["model_lock"][1][-10:]
    change = float(np.mean(wrong) - np.mean(right))
    assert -change * np.sign(shift) > 6
