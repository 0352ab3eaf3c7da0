# ════════════════════════════════════════════════════════════════════════════
#  test_crossings.py      crossing run folders and figure lines
# ════════════════════════════════════════════════════════════════════════════
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "crossings"))

import crossings                                  # noqa: E402


def test_folder_name_sorts_settings_and_writes_temperature_as_float():
    assert crossings.where("ss", ["temp=-40"]) == "ss_temp_-40.0"
    assert (crossings.where("ss", ["rscale=0.8", "cscale=0.8"])
            == "ss_cscale_0.8_rscale_0.8")
    assert crossings.where("ff", ["vdd=0.665", "temp=105"]) == "ff_temp_105.0_vdd_0.665"


def test_figures_read_from_bench_lines_only():
    text = "* a note = 3\nring_fmax_ghz = 4.81\nduty_min_pct = -4.5e+01\nnoise here\n"
    assert crossings.read_figures(text) == {"ring_fmax_ghz": 4.81, "duty_min_pct": -45.0}


def test_output_without_figures_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures("blocks: BenchError: no band reached\n")
