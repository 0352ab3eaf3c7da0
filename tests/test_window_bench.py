# ════════════════════════════════════════════════════════════════════════════
#  test_window_bench.py   window bench settings and time-out figures
# ════════════════════════════════════════════════════════════════════════════
import re
import sys
from pathlib import Path

import numpy as np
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

def row(close, timed_out=1, noedge=1, open_to_a=0.5):
    return {"timed_out": timed_out, "noedge": noedge, "close_ui": close,
            "open_to_a_ui": open_to_a}


def test_timeout_of_the_absent_window():
    captured = row(0.02, timed_out=0, noedge=0)
    assert window.timeout_figures([row(0.47), captured]) == (0.47, 0.47)
    assert window.timeout_figures([captured, row(0.41)]) == (0.41, 0.41)


def test_timeout_shortest_and_longest_in_either_order():
    captured = row(0.02, timed_out=0, noedge=0)
    assert window.timeout_figures([row(0.43), row(0.38), captured], windows=2) == (0.38, 0.43)
    assert window.timeout_figures([row(0.38), row(0.43), captured], windows=2) == (0.38, 0.43)


def test_timeout_without_noedge_fails():
    with pytest.raises(capture.CaptureError):
        window.timeout_figures([row(0.5, noedge=0)])


@pytest.mark.parametrize("count", [0, 2])
def test_timeout_needs_each_absent_window_alone_to_time_out(count):
    with pytest.raises(capture.CaptureError):
        window.timeout_figures([row(0.5) for _ in range(count)] + [row(0.0, timed_out=0)])


# ── Sweep deck ────────────────────────────────────────────────────────────

@pytest.mark.parametrize("offsets", [window.OFFSETS, window.SHORT, window.TIMEOUT_OFFSETS])
def test_every_sweep_starts_at_zero_and_leaves_one_reference_out(offsets):
    assert offsets[0] == 0.0
    assert offsets.count(window.ABSENT) == 1


def test_full_sweep_runs_outward_on_each_side():
    early = [x for x in window.OFFSETS[1:] if x != window.ABSENT and x < 0]
    late = [x for x in window.OFFSETS[1:] if x != window.ABSENT and x > 0]
    assert early == sorted(early, reverse=True) and early[-1] == pytest.approx(-0.6)
    assert late == sorted(late) and late[-1] == pytest.approx(0.5)
    assert max(np.diff([0.0] + late)) <= 0.05 + 1e-9


def test_deck_takes_the_offsets_and_a_stop_for_every_window():
    deck = window.sweep_deck("4.0", 34, window.SHORT)
    assert "foreach off 0 0.08 0.2 0.3 -0.3 -0.6 9\n" in deck
    windows = int(re.search(r"(?m)^\s*repeat (\d+)", deck).group(1))
    t_stop = float(re.search(r"(?m)^\.param tstop=(\S+)", deck).group(1))
    assert t_stop >= window.free_time("4.0") + len(window.SHORT) * windows * 4e-9


def test_deck_needs_zero_first():
    with pytest.raises(window.spicerun.SpiceError):
        window.sweep_deck("4.0", 34, [0.1, 0.0])


# ── Iterations ────────────────────────────────────────────────────────────

def test_iterations_summed_and_a_run_without_them_counted():
    tally = window.Tally()
    tally.add("Total iterations = 1200\n")
    tally.add("no count here\n")
    tally.add("Total iterations = 300\nTotal iterations = 800\n")
    assert tally.lines() == ["newton_iterations = 2000", "uncounted_runs = 1"]


# ── Printed events ────────────────────────────────────────────────────────

def test_event_table_one_line_an_offset():
    found = [{"x_ui": -0.452, "kind": "bounded", "ckp_min_pct": 31.24, "ckp_max_pct": 50.1,
              "ckn_min_pct": 44.0, "ckn_max_pct": 88.9, "back_periods": 2},
             {"x_ui": None, "kind": "time-out", "ckp_min_pct": 49.0, "ckp_max_pct": 93.0,
              "ckn_min_pct": 47.0, "ckn_max_pct": 91.0, "back_periods": None}]
    lines = window.event_table(found)
    assert len(lines) == 4
    assert lines[2].split() == ["-0.452", "bounded", "31.2", "50.1", "44.0", "88.9", "2"]
    assert lines[3].split() == ["none", "time-out", "49.0", "93.0", "47.0", "91.0", "no"]


def test_transfer_table_keeps_the_model_columns():
    cells = window.csv_cells({"x_ui": -0.3, "edge_ui": -0.21, "step_ps": None,
                              "delay_ps": 61.5, "close_ui": None, "captured": 0, "q": 0,
                              "noedge": 0, "kind": "bounded", "w_ui": -0.27, "event": 1})
    assert len(cells) == len(window.CSV_COLUMNS)
    assert window.CSV_COLUMNS[:2] == ("x_ui", "edge_ui")
    assert cells[:2] == ["-0.3000", "-0.2100"]
    assert cells[window.CSV_COLUMNS.index("kind")] == "bounded"
    assert cells[window.CSV_COLUMNS.index("close_ui")] == ""
