# ════════════════════════════════════════════════════════════════════════════
#  test_logic_bench.py    logic bench results, replay grouping and checks
# ════════════════════════════════════════════════════════════════════════════

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import harness                                  # noqa: E402
import logic                                    # noqa: E402
from model import control                       # noqa: E402


# ── Listed misses ─────────────────────────────────────────────────────────

def test_misses_read_with_reasons(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# note\n\ngear   the reason\nreset  another one\n")
    assert logic.read_misses(path, ["gear", "reset", "fdiv_phase"]) == \
        {"gear": "the reason", "reset": "another one"}


@pytest.mark.parametrize("text", ["gear\n", "nocase  a reason\n"])
def test_misses_garbled_fail(tmp_path, text):
    path = tmp_path / "misses.txt"
    path.write_text(text)
    with pytest.raises(logic.BenchFailure):
        logic.read_misses(path, ["gear"])


def test_committed_misses_name_real_cases():
    misses = logic.read_misses(logic.HERE / "misses.txt", logic.expected_cases())
    assert all(reason for reason in misses.values())


# ── results.xml ───────────────────────────────────────────────────────────

def test_results_pass_failure_and_error():
    results = logic.read_results(CASES / "results_mixed.xml")
    assert results == {"reset": True, "bringup/corner=tt/divsel=1": False,
                       "gear": False, "fdiv_phase": True}


def test_results_garbled_fails():
    with pytest.raises(logic.BenchFailure):
        logic.read_results(CASES / "results_garbled.xml")


def test_results_missing_fails(tmp_path):
    with pytest.raises(logic.BenchFailure):
        logic.read_results(tmp_path / "results.xml")


def test_expected_cases_cover_every_corner_table():
    names = logic.expected_cases()
    corners = sorted(p.stem.split("_", 1)[1] for p in (ROOT / "tests" / "cases" / "model")
                     .glob("params_*.json"))
    for corner in corners:
        assert f"bringup/corner={corner}/divsel=2" in names
    assert names[0] == "reset" and len(names) == len(set(names))


# ── reset count ───────────────────────────────────────────────────────────

def test_unknowns_add_both_phases(tmp_path):
    path = tmp_path / "reset.json"
    path.write_text(json.dumps({"idle": 3, "pclk": 1}))
    assert logic.read_unknowns(path) == 4


@pytest.mark.parametrize("text", ['{"idle": 0}', "{idle: 0, pclk: 0}", '{"idle": "x", "pclk": 0}'])
def test_unknowns_garbled_fail(tmp_path, text):
    path = tmp_path / "reset.json"
    path.write_text(text)
    with pytest.raises(logic.BenchFailure):
        logic.read_unknowns(path)


def test_unknowns_missing_fail(tmp_path):
    with pytest.raises(logic.BenchFailure):
        logic.read_unknowns(tmp_path / "reset.json")


# ── Replay ────────────────────────────────────────────────────────────────

def test_status_runs_gather_polls_only():
    accesses = [("w", control.CTRL, 1, 0.0), ("r", control.STATUS, 1, 0.1),
                ("r", control.STATUS, 0, 0.2), ("r", control.BAND, 35, 0.3),
                ("r", control.STATUS, 2, 0.4)]
    assert harness.status_runs(accesses) == [("w", control.CTRL, 1), ("poll", [1, 0]),
                                             ("r", control.BAND, 35), ("poll", [2])]


def gain_read(value):
    return [("r", control.BAND, 35), ("r", control.GAIN, value & 0xFFFF)]


def test_compare_reads_bounds():
    model = gain_read(128)
    assert harness.compare_reads(model, {control.BAND: 36, control.GAIN: 130}) == []
    assert harness.compare_reads(model, {control.BAND: 34, control.GAIN: 126}) == []
    assert len(harness.compare_reads(model, {control.BAND: 37, control.GAIN: 128})) == 1
    assert len(harness.compare_reads(model, {control.BAND: 33, control.GAIN: 131})) == 2


def test_compare_reads_sign_and_factor_two():
    model = gain_read(-20)
    assert harness.compare_reads(model, {control.BAND: 35, control.GAIN: -21 & 0xFFFF}) == []
    assert harness.compare_reads(model, {control.BAND: 35, control.GAIN: 20})
    assert harness.compare_reads(gain_read(64), {control.BAND: 35, control.GAIN: 128})


def test_compare_reads_missing_register():
    assert harness.compare_reads(gain_read(128), {control.BAND: 35}) == ["GAIN was not read"]


# ── Corner choice ─────────────────────────────────────────────────────────

def test_fine_span_is_the_narrowest_band():
    params = harness.params_for("tt")
    ring = params.ring
    spans = [ring.up[b] - ring.down[b] for b in ring.span_bands]
    assert harness.fine_span(params) == pytest.approx(min(spans))
    assert 0.04 < harness.fine_span(params) < 0.3
