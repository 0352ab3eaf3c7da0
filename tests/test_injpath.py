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
