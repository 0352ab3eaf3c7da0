# ════════════════════════════════════════════════════════════════════════════
#  test_mismatch.py       seeded delvtrand draws and instance copies
# ════════════════════════════════════════════════════════════════════════════

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import mismatch                        # noqa: E402
from model.mismatch import MismatchError          # noqa: E402

CASES = ROOT / "tests" / "cases" / "mismatch"


def cell(lines):
    return ".subckt cell a b vdd vss\n" + "\n".join(lines) + "\n.ends cell\n"


SINGLE = "Nn1 a b vss vss nmos_rvt l=20n nfin=2"
ARRAY  = "Nn2 a b vss vss nmos_rvt l=40n nfin=2 m=16"


# ── Draws ─────────────────────────────────────────────────────────────────

def test_known_seed_gives_known_draws():
    text = mismatch.apply(cell([SINGLE] * 3), seed=7)
    expected = 0.010 * np.random.default_rng(7).standard_normal(3)
    assert mismatch.shifts(text) == pytest.approx(expected, rel=1e-5)
    assert mismatch.apply(cell([SINGLE] * 3), seed=7) == text


def test_seeds_differ():
    one = mismatch.shifts(mismatch.apply(cell([SINGLE] * 4), seed=1))
    two = mismatch.shifts(mismatch.apply(cell([SINGLE] * 4), seed=2))
    assert one != two


def test_sigma_over_many_devices():
    values = mismatch.shifts(mismatch.apply(cell([SINGLE] * 4000), seed=3))
    assert np.std(values) == pytest.approx(0.010, rel=0.05)
    assert abs(np.mean(values)) < 0.001


def test_sigma_scales_with_inverse_root_m():
    single = mismatch.shifts(mismatch.apply(cell([SINGLE] * 2000), seed=5))
    arrays = mismatch.shifts(mismatch.apply(cell([ARRAY] * 2000), seed=5))
    # same draws, so the ratio is exact: 1/sqrt(16)
    assert np.array(arrays) == pytest.approx(np.array(single) / 4, rel=1e-5)


def test_comment_kept_after_the_parameter():
    text = mismatch.apply(cell([SINGLE + "   $ a reason"]), seed=1)
    line = [l for l in text.splitlines() if l.startswith("Nn1")][0]
    assert line.endswith("$ a reason")
    assert "delvtrand=" in line.split("$")[0]


def test_only_named_subcircuits_drawn():
    text = cell([SINGLE]) + ".subckt other a vss\n" + SINGLE + "\n.ends other\n"
    out = mismatch.apply(text, seed=1, subckts={"other"})
    lines = out.splitlines()
    assert "delvtrand" not in lines[1]
    assert "delvtrand" in lines[4]


# ── Faults ────────────────────────────────────────────────────────────────

def test_line_with_delvtrand_fails():
    with pytest.raises(MismatchError, match="already"):
        mismatch.apply(cell([SINGLE + " delvtrand=0.01"]), seed=1)


def test_applied_twice_fails():
    once = mismatch.apply(cell([SINGLE]), seed=1)
    with pytest.raises(MismatchError, match="already"):
        mismatch.apply(once, seed=1)


@pytest.mark.parametrize("line", [
    "Nn1 a b vss nmos_rvt l=20n nfin=2",                # a node missing
    "Nn1 a b vss vss nmos_rvt l= nfin=2",               # empty value
    "Nn1 a b vss vss nmos_rvt l=20n nfin=2 m=four",     # m not a number
    "Nn1 a b vss vss nmos_rvt l=20n nfin=2 m=0",        # m not positive
    "Nn1 a b vss vss nmos_rvt extra l=20n nfin=2",      # a word too many
])
def test_garbled_line_fails(line):
    with pytest.raises(MismatchError):
        mismatch.apply(cell([line]), seed=1)


@pytest.mark.parametrize("seed", [-1, 1.5, "1", True])
def test_bad_seed_fails(seed):
    with pytest.raises(MismatchError):
        mismatch.apply(cell([SINGLE]), seed=seed)


# ── Instance copies ───────────────────────────────────────────────────────

def test_every_instance_gets_its_own_copy():
    library = (CASES / "library.sp").read_text()
    lines, text = mismatch.uniquify(library, ["Xtop a b vdd 0 top"])
    assert lines == ["Xtop a b vdd 0 top__xtop"]
    names = set(mismatch.subcircuits(text))
    assert names == {"top__xtop", "leaf__xtop_x1", "leaf__xtop_x2"}
    drawn = mismatch.shifts(mismatch.apply(text, seed=4))
    assert len(drawn) == 4
    assert len(set(drawn)) == 4


def test_unknown_subcircuit_fails():
    library = (CASES / "library.sp").read_text()
    with pytest.raises(MismatchError, match="no subcircuit"):
        mismatch.uniquify(library, ["Xtop a b vdd 0 nocell"])


def test_unterminated_subcircuit_fails():
    with pytest.raises(MismatchError, match="no .ends"):
        mismatch.uniquify(".subckt leaf a\n" + SINGLE + "\n", ["X1 a leaf"])
