# ════════════════════════════════════════════════════════════════════════════
#  test_ngspice_commands.py  refused alter, stop and resume fail a run
# ════════════════════════════════════════════════════════════════════════════
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import loop                                       # noqa: E402
import spicerun                                   # noqa: E402

CASES = ROOT / "tests" / "cases" / "ngspice"

# ── Canned logs ───────────────────────────────────────────────────────────

REFUSED = {
    "alter_too_many_args.log":  "alter: too many args.",
    "alter_no_device.log":      "Error: no such device or model name vnone",
    "alter_no_parameter.log":   "Error: no such parameter nosuch.",
    "alter_no_assignment.log":  "Error: no assignment found.",
    "alterparam_skipped.log":   "Error: parameter 'nosuch' not found,",
    "altermod_no_model.log":    "Warning: Could not open file modelcard.txt, altermod ignored",
    "pwl_non_increasing.log":   "Warning : voltage source vref has non-increasing PWL time "
                                "points.",
    "stop_in_the_past.log":     "Warning: command 'stop' would set breakpoint in the past, "
                                "ignored!",
    "stop_syntax.log":          "Syntax error parsing breakpoint specification.",
    "resume_not_started.log":   "Warning: No job (tran, ac, op etc.) defined:",
    "resume_no_circuit.log":    "No circuit loaded. Stopping is not possible.",
}


@pytest.mark.parametrize("name, line", sorted(REFUSED.items()))
def test_every_refused_command_is_found_with_its_line(name, line):
    assert spicerun.refused((CASES / name).read_text()) == line


def test_a_clean_paused_run_is_not_refused():
    assert spicerun.refused((CASES / "clean_pause.log").read_text()) is None


def test_the_skipped_alterparam_is_found_without_its_error_line():
    text = (CASES / "alterparam_skipped.log").read_text().replace("Error: ", "")
    assert spicerun.refused(text) == "command 'alterparam' skipped"


def test_a_batch_log_with_a_refused_command_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "run_process",
                        lambda *args, **kwargs: ((CASES / "alter_too_many_args.log").read_text()
                                                 + "Total iterations = 10\n", 0))
    deck = tmp_path / "deck.sp"
    deck.write_text("deck\n.end\n")
    with pytest.raises(spicerun.SpiceError, match="too many args"):
        spicerun.run(deck, tmp_path)


# ── Real ngspice runs ─────────────────────────────────────────────────────

def copy_case(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / name)
    return tmp_path / name


def test_a_deck_whose_pwl_alter_is_too_long_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "CORE_DIR", tmp_path / "cores")
    deck = copy_case(tmp_path, "long_alter.sp")
    with pytest.raises(spicerun.SpiceError, match="not carried out, 'alter: too many args"):
        spicerun.run(deck, tmp_path)


def test_a_deck_whose_alter_names_no_device_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "CORE_DIR", tmp_path / "cores")
    deck = copy_case(tmp_path, "bad_alter.sp")
    with pytest.raises(spicerun.SpiceError, match="Error"):
        spicerun.run(deck, tmp_path)


def test_the_same_deck_with_its_own_source_altered_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "CORE_DIR", tmp_path / "cores")
    deck = copy_case(tmp_path, "good_alter.sp")
    assert "Total iterations" in spicerun.run(deck, tmp_path)


@pytest.fixture
def paused(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "CORE_DIR", tmp_path / "cores")
    deck = copy_case(tmp_path, "rc.sp")
    sim = loop.Spice(deck, tmp_path, tmp_path / "rc.log")
    sim.cmd("stop when time > 1n")
    sim.cmd("tran 10p 3n 0 10p uic")
    yield sim
    sim.kill()


def test_a_long_pwl_alter_in_a_paused_run_fails(paused):
    # ngspice takes at most 1000 words a command
    points = " ".join(f"{k * 1e-11:.3e} {k % 2}" for k in range(600))
    with pytest.raises(loop.LoopError, match="too many args"):
        paused.cmd(f"alter @v1[pwl] = [ {points} ]")


def test_a_stop_in_the_past_fails(paused):
    with pytest.raises(loop.LoopError, match="breakpoint in the past"):
        paused.cmd("stop when time > 0.5n")


def test_a_short_pwl_alter_and_resume_run_on(paused):
    paused.cmd("alter @v1[pwl] = [ 0 0 1n 1 2n 0.5 ]")
    paused.cmd("delete all")
    paused.cmd("resume")
    assert paused.value("v(a)[length(time)-1]") == pytest.approx(0.5, abs=1e-6)
