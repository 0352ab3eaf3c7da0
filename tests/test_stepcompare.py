# ════════════════════════════════════════════════════════════════════════════
#  test_stepcompare.py    time-step comparison of the loop figures
# ════════════════════════════════════════════════════════════════════════════
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import stepcompare                                # noqa: E402


def held(rows):
    return {row[0]: row[5] for row in rows}


def test_delta_moves_at_most_a_tenth_of_a_ps():
    rows = stepcompare.judge({"delta_ps_3p5": -1.80}, {"delta_ps_3p5": -1.72},
                             ["delta_ps_3p5"])
    assert held(rows)["delta_ps_3p5"] is True
    for longer in (-1.95, -1.65):
        rows = stepcompare.judge({"delta_ps_3p5": -1.80}, {"delta_ps_3p5": longer},
                                 ["delta_ps_3p5"])
        assert held(rows)["delta_ps_3p5"] is False


def test_spur_may_move_a_tenth_of_its_margin_either_way():
    # -45 dBc has 10 dB of margin to -35 dBc, so 1 dB may move
    for longer, expected in ((-44.5, True), (-45.5, True), (-43.9, False), (-46.2, False)):
        rows = stepcompare.judge({"spur_dbc_4p0": -45.0}, {"spur_dbc_4p0": longer},
                                 ["spur_dbc_4p0"])
        assert held(rows)["spur_dbc_4p0"] is expected, longer


def test_margin_is_taken_from_the_base_run_in_both_orders():
    a, b = {"spur_dbc_3p5": -37.0}, {"spur_dbc_3p5": -36.9}
    assert held(stepcompare.judge(a, b, ["spur_dbc_3p5"]))["spur_dbc_3p5"] is True
    # from -36.9 the margin is 1.9 dB and the change is the same 0.1 dB
    assert held(stepcompare.judge(b, a, ["spur_dbc_3p5"]))["spur_dbc_3p5"] is True
    c = {"spur_dbc_3p5": -36.5}
    assert held(stepcompare.judge(a, c, ["spur_dbc_3p5"]))["spur_dbc_3p5"] is False
    assert held(stepcompare.judge(c, a, ["spur_dbc_3p5"]))["spur_dbc_3p5"] is False


def test_minimum_rows_use_their_own_sense():
    rows = stepcompare.judge({"locked_cycles_3p5": 40}, {"locked_cycles_3p5": 40},
                             ["locked_cycles_3p5"])
    assert held(rows)["locked_cycles_3p5"] is True
    rows = stepcompare.judge({"locked_cycles_3p5": 40}, {"locked_cycles_3p5": 39},
                             ["locked_cycles_3p5"])
    assert held(rows)["locked_cycles_3p5"] is False


def test_a_count_at_its_limit_must_not_move():
    rows = stepcompare.judge({"step_slips": 0}, {"step_slips": 1}, ["step_slips"])
    assert held(rows)["step_slips"] is False


def test_a_missing_figure_fails_its_row():
    rows = stepcompare.judge({"lock_ns": 4.0}, {}, ["lock_ns"])
    assert held(rows)["lock_ns"] is False
    assert math.isnan(rows[0][2])


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(stepcompare.CompareError, match="no output"):
        stepcompare.read_figures(tmp_path / "loop.out")
    (tmp_path / "loop.out").write_text("spur_dbc_3p5 = -40\nspur_dbc_3p5 = -41\n")
    with pytest.raises(stepcompare.CompareError, match="twice"):
        stepcompare.read_figures(tmp_path / "loop.out")
    (tmp_path / "loop.out").write_text("lock_ns = nan\n")
    with pytest.raises(stepcompare.CompareError):
        stepcompare.read_figures(tmp_path / "loop.out")


def test_every_corner_runs_the_worst_mode_at_both_steps():
    plan = stepcompare.runs("3.5p")
    for corner in ("tt", "ss", "ff"):
        steps = {step for c, modes, step in plan if c == corner and "3.5" in modes}
        assert {stepcompare.BASE[corner], "3.5p"} <= steps
    assert ("tt", "3.5", "1.25p") in plan


def test_a_step_a_corner_and_garbled_steps():
    plan = stepcompare.runs("tt=3.5p,ss=3.5p,ff=3p")
    assert ("ff", "3.5", "3p") in plan and ("ff", "3.5", "2p") in plan
    assert ("tt", "3.5,4.0,4.5", "3.5p") in plan
    for text in ("tt=3.5p,ss=3.5p", "tt=3.5p,ss=3.5p,nokit=3p", "tt=,ss=3.5p,ff=3p"):
        with pytest.raises(stepcompare.CompareError):
            stepcompare.runs(text)


def test_each_longer_run_is_compared_with_its_own_corner(tmp_path):
    plan = stepcompare.runs("tt=3.5p,ss=3p,ff=2.5p")
    for corner, modes, step in plan:
        folder = tmp_path / stepcompare.folder_name(corner, modes, step)
        folder.mkdir()
        lines = [f"delta_ps_{m.replace('.', 'p')} = -1.0" for m in modes.split(",")]
        lines += [f"spur_dbc_{m.replace('.', 'p')} = -40" for m in modes.split(",")]
        lines += [f"locked_cycles_{m.replace('.', 'p')} = 41" for m in modes.split(",")]
        if "4.0" in modes:
            lines += ["lock_ns = 4", "power_mw = 0.6", "step_slips = 0", "step_missed = 0",
                      "step_agree_pct = 5", "fstep_agree_pct = 10"]
        if corner == "ss" and step == "3p":
            lines[0] = "delta_ps_3p5 = -1.2"
        (folder / "loop.out").write_text("\n".join(lines) + "\n")
    lines, failed = stepcompare.compare(tmp_path, "tt=3.5p,ss=3p,ff=2.5p")
    assert failed == 1
    assert any(line.startswith("ss 3.5 3p") and "delta_ps_3p5" in line and line.endswith("no")
               for line in lines)


def test_a_finished_run_is_kept_and_options_name_their_folder(tmp_path, monkeypatch):
    assert (stepcompare.folder_name("tt", "3.5", "2.5p", "vntol=1e-5 abstol=1e-10")
            == "tt_3p5_2.5p_vntol1e-5_abstol1e-10")
    folder = tmp_path / stepcompare.folder_name("ss", "3.5", "2.5p")
    folder.mkdir()
    (folder / "loop.out").write_text("delta_ps_3p5 = -0.6\n")
    (folder / "sources.sha256").write_text(stepcompare.sources_key() + "\n")
    started = []
    monkeypatch.setattr(stepcompare.spicerun, "run_process",
                        lambda command, root: started.append(command) or ("", 0))
    assert stepcompare.run_one(tmp_path, "ss", "3.5", "2.5p", 3) == 0
    assert started == []
    stepcompare.run_one(tmp_path, "ss", "3.5", "2.5p", 3, "vntol=1e-5")
    assert started and "--options" in started[0] and "vntol=1e-5" in started[0]


def test_corners_narrow_the_plan_and_tt_must_be_among_them():
    assert {c for c, _, _ in stepcompare.runs("3.5p", ["tt"])} == {"tt"}
    assert len(stepcompare.runs("3.5p", ["tt"])) == 3
    assert len(stepcompare.runs("3.5p", ["tt", "ff"])) == 5
    assert stepcompare.corner_list("tt, ff") == ["tt", "ff"]
    for bad in ("ss,ff", "tt,xx", ""):
        with pytest.raises(stepcompare.CompareError):
            stepcompare.corner_list(bad)


def test_a_finished_run_of_other_sources_is_run_again(tmp_path, monkeypatch):
    folder = tmp_path / stepcompare.folder_name("tt", "3.5", "2.5p")
    folder.mkdir()
    (folder / "loop.out").write_text("delta_ps_3p5 = -0.6\n")
    started = []
    monkeypatch.setattr(stepcompare.spicerun, "run_process",
                        lambda command, root: started.append(command) or ("", 0))
    stepcompare.run_one(tmp_path, "tt", "3.5", "2.5p", 3)
    assert len(started) == 1
    (folder / "sources.sha256").write_text("0" * 64 + "\n")
    stepcompare.run_one(tmp_path, "tt", "3.5", "2.5p", 3)
    assert len(started) == 2
    stepcompare.run_one(tmp_path, "tt", "3.5", "2.5p", 3)
    assert len(started) == 2


def test_the_sources_key_follows_a_circuit(tmp_path):
    (tmp_path / "ip" / "spice").mkdir(parents=True)
    deck = tmp_path / "ip" / "spice" / "txc_stage.sp"
    deck.write_text("* a\n")
    first = stepcompare.sources_key(tmp_path)
    deck.write_text("* b\n")
    assert stepcompare.sources_key(tmp_path) != first
