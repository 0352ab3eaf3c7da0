# ════════════════════════════════════════════════════════════════════════════
#  test_window_bench.py   window bench settings and time-out figures
# ════════════════════════════════════════════════════════════════════════════
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "window"))

import capture                                    # noqa: E402
import window                                     # noqa: E402

HEADER = """* tt
.include models.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param wire=1.0
"""


# ── Corner settings ───────────────────────────────────────────────────────

def test_settings_replace_their_own_lines():
    text = window.header_settings(HEADER, {"temp": -40, "vdd": 0.665, "wire": 2.0})
    assert ".temp -40\n" in text
    assert ".param vdd=0.665\n" in text
    assert ".param wire=2.0\n" in text
    assert ".param rscale=1.0\n" in text and ".param cscale=1.0\n" in text


def test_setting_on_a_shared_param_line():
    text = window.header_settings(".param rscale=1.2 cscale=1.2 wire=1\n", {"wire": 2.0})
    assert text == ".param rscale=1.2 cscale=1.2 wire=2.0\n"


def test_setting_missing_from_header_fails():
    with pytest.raises(window.spicerun.SpiceError):
        window.header_settings(HEADER, {"vth": 0.3})


def test_settings_parsed_from_words_and_commas():
    assert window.parse_settings(["temp=105,vdd=0.665", "wire=2"]) == {
        "temp": 105.0, "vdd": 0.665, "wire": 2.0}


@pytest.mark.parametrize("words", [["temp"], ["temp=cold"], ["=3"], ["temp=1,"]])
def test_garbled_setting_fails(words):
    with pytest.raises(ValueError):
        window.parse_settings(words)


# ── Time-out figures ──────────────────────────────────────────────────────

def row(close, timed_out=1, noedge=1, open_to_a=0.5, restarted=0):
    return {"timed_out": timed_out, "noedge": noedge, "close_ui": close,
            "open_to_a_ui": open_to_a, "restarted": restarted}


def test_timeout_of_the_absent_window():
    captured = row(0.02, timed_out=0, noedge=0)
    assert window.timeout_figures([row(0.47), captured]) == (0.47, 0.47)
    assert window.timeout_figures([captured, row(0.61)]) == (0.61, 0.61)


def test_timeout_shortest_and_longest_in_either_order():
    captured = row(0.02, timed_out=0, noedge=0)
    assert window.timeout_figures([row(0.61), row(0.47), captured], windows=2) == (0.47, 0.61)
    assert window.timeout_figures([row(0.47), row(0.61), captured], windows=2) == (0.47, 0.61)


def test_timeout_leaves_out_the_restarted_window():
    waited = row(16.0, restarted=1)
    assert window.timeout_figures([row(0.47), waited]) == (0.47, 0.47)
    assert window.timeout_figures([waited, row(0.47)]) == (0.47, 0.47)
    with pytest.raises(capture.CaptureError):
        window.timeout_figures([waited])


def test_timeout_without_noedge_fails():
    with pytest.raises(capture.CaptureError):
        window.timeout_figures([row(0.5, noedge=0)])


@pytest.mark.parametrize("count", [0, 2])
def test_timeout_needs_each_absent_window_alone_to_time_out(count):
    with pytest.raises(capture.CaptureError):
        window.timeout_figures([row(0.5) for _ in range(count)] + [row(0.0, timed_out=0)])
