# ════════════════════════════════════════════════════════════════════════════
#  test_tuning.py         known answers for the ring coverage figures
# ════════════════════════════════════════════════════════════════════════════

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "ring"))

from tuning import figures  # noqa: E402

CODES = [0, 512, 1023]


def ring_table(bands, period0=125e-12, step=4e-12, extra=None, spans=None):
    """Frequencies in GHz of an ideal bank, with an optional extra step."""
    extra = extra or {}
    spans = spans or {}
    table = {}
    for band in bands:
        period = period0 + band * step + sum(v for b, v in extra.items() if band > b)
        f = 1e-9 / period
        minus, plus = spans.get(band, (-5.0, 5.0))
        table[band] = {0: {"f": f * (1 + minus / 100), "p": 500.0},
                       512: {"f": f, "p": 510.0},
                       1023: {"f": f * (1 + plus / 100), "p": 520.0}}
    return table


# ── Coarse range and fine span ────────────────────────────────────────────

def test_ideal_bank():
    out = figures(ring_table([0, 1, 2, 126, 127]), CODES)
    assert out["coarse_range"] == pytest.approx((125 + 127 * 4) / 125)
    assert out["fine_minus_pct"] == pytest.approx(-5.0)
    assert out["fine_plus_pct"] == pytest.approx(5.0)
    assert out["step_ratio_min"] == pytest.approx(1.0)
    assert out["step_ratio_max"] == pytest.approx(1.0)
    assert out["step_pct_max"] == pytest.approx(100 * 4 / 125)
    assert out["power_uw_max"] == 520.0


@pytest.mark.parametrize("spans", [{0: (-3.0, 6.0), 127: (-6.0, 3.5)},
                                   {0: (-6.0, 3.5), 127: (-3.0, 6.0)}])
def test_fine_span_takes_the_smaller_side(spans):
    out = figures(ring_table([0, 127], spans=spans), CODES)
    assert out["fine_minus_pct"] == pytest.approx(-3.0)
    assert out["fine_plus_pct"] == pytest.approx(3.5)


# ── Bank steps ────────────────────────────────────────────────────────────

@pytest.mark.parametrize("big, small", [(31, 7), (7, 31)])
def test_worst_step_in_either_order(big, small):
    bands = [0, 7, 8, 31, 32, 127]
    extra = {big: 8e-12, small: -2e-12}
    out = figures(ring_table(bands, extra=extra), CODES)
    mean = (127 * 4e-12 + 6e-12) / 127
    assert out["step_ratio_max"] == pytest.approx(12e-12 / mean)
    assert out["step_ratio_min"] == pytest.approx(2e-12 / mean)
    assert out["step_worst_band"] == big


def test_non_monotonic_step_is_negative():
    out = figures(ring_table([0, 63, 64, 127], extra={63: -6e-12}), CODES)
    assert out["step_ratio_min"] < 0


# ── Bad input ─────────────────────────────────────────────────────────────

def test_missing_code_fails():
    table = ring_table([0, 127])
    del table[127][1023]
    with pytest.raises(KeyError):
        figures(table, CODES)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf")])
def test_garbled_frequency_fails(value):
    table = ring_table([0, 127])
    table[0][512]["f"] = value
    with pytest.raises(ValueError):
        figures(table, CODES)
