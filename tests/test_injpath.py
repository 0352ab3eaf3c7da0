# ════════════════════════════════════════════════════════════════════════════
#  test_injpath.py        injection-path bench's reference schedule
# ════════════════════════════════════════════════════════════════════════════
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from injpath import injpath                       # noqa: E402

UI_PS = {"3.5": 1e12 / 3.5e9, "4.0": 1e12 / 4e9, "4.5": 1e12 / 4.5e9}


@pytest.mark.parametrize("mode", sorted(UI_PS))
def test_schedule_ends_on_the_missing_edge(mode):
    offsets = injpath.schedule(injpath.LADDERS["narrow"], mode)
    assert offsets[-1] is injpath.MISSING
    assert offsets.count(injpath.MISSING) == 1
    assert injpath.schedule(injpath.LADDERS["narrow"], mode, far=False)[-1] == 6


def test_step_mode_late_point_is_followed_by_a_nominal_cycle():
    ladder = injpath.LADDERS["narrow"]
    offsets = injpath.schedule(ladder, "4.0")
    late = injpath.late_cycle(ladder, "4.0")
    # cycle k is the period after offset k - 1
    assert offsets[late - 1] == pytest.approx(-0.16 * UI_PS["4.0"], abs=0.01)
    assert offsets[late] == 0.0
    assert late == len(offsets) - 2


@pytest.mark.parametrize("mode", ["3.5", "4.5"])
def test_other_modes_late_point_comes_last(mode):
    ladder = injpath.LADDERS["wide"]
    offsets = injpath.schedule(ladder, mode)
    late = injpath.late_cycle(ladder, mode)
    assert offsets[late - 1] == pytest.approx(-0.1 * UI_PS[mode], abs=0.01)
    assert late == len(offsets) - 1


# ── Narrow ladder, then wide ──────────────────────────────────────────────

class Recorder:
    def __init__(self, *failures):
        self.failures = list(failures)
        self.calls = []

    def __call__(self, rundir, corner, mode, band, code, ladder, maxstep, vdd, far):
        self.calls.append((Path(rundir), ladder))
        if self.failures:
            raise self.failures.pop(0)
        return {"delta_ps": -0.5}, [(0.0, 0.0)]


def test_narrow_ladder_alone_when_the_turn_is_inside(tmp_path):
    record = Recorder()
    figures, points, ladder, _, first = injpath.measure_ladders(
        tmp_path, "tt", "4.0", 33, 514, measure=record)
    assert ladder == "narrow" and first is None
    assert record.calls == [(tmp_path, injpath.LADDERS["narrow"])]


def test_turn_past_the_narrow_ladder_runs_the_wide_one(tmp_path):
    record = Recorder(injpath.InjPathError("the turn lies outside the ladder"))
    figures, points, ladder, _, first = injpath.measure_ladders(
        tmp_path, "tt", "4.0", 33, 514, measure=record)
    assert ladder == "wide" and "outside the ladder" in str(first)
    assert record.calls == [(tmp_path, injpath.LADDERS["narrow"]),
                            (tmp_path / "wide", injpath.LADDERS["wide"])]
    assert figures == {"delta_ps": -0.5}


def test_other_errors_are_not_retried(tmp_path):
    record = Recorder(injpath.InjPathError("a window with its reference edge timed out"))
    with pytest.raises(injpath.InjPathError, match="timed out"):
        injpath.measure_ladders(tmp_path, "tt", "4.0", 33, 514, measure=record)
    assert len(record.calls) == 1


def test_wide_ladder_failure_is_raised(tmp_path):
    record = Recorder(injpath.InjPathError("outside the ladder"),
                      injpath.InjPathError("outside the ladder"))
    with pytest.raises(injpath.InjPathError):
        injpath.measure_ladders(tmp_path, "tt", "4.0", 33, 514, measure=record)
    assert len(record.calls) == 2
