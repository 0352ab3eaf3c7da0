# ════════════════════════════════════════════════════════════════════════════
#  test_lolreplay.py      known answers for the lock detector replay
# ════════════════════════════════════════════════════════════════════════════

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import lolreplay                                # noqa: E402
from model import control                       # noqa: E402

F, T = False, True


def single_time_outs(length, at):
    """noedge and tmo with one time-out at each cycle of at."""
    noedge, tmo, level = [], [], F
    for k in range(length):
        level ^= k in at
        noedge.append(k in at)
        tmo.append(level)
    return noedge, tmo


def model_lol(noedge, tmo):
    """lol of the cycle model after the same clean cycles, replay and tail."""
    ref = control.RefDomain()
    ref.ctrl = control.EN | control.INJ_EN | control.TRACK_EN
    ref.state, ref.track = "track", True
    stream = [(F, tmo[0])] * 300
    for count, (missed, level) in enumerate(stream, 1):
        ref.clock(count, count, count % 2 == 0, missed, level, set())
    assert ref.status & control.LOCK, "the cycle model did not lock on the clean cycles"
    stream = list(zip(noedge, tmo)) + [(F, tmo[-1])] * 20
    for count, (missed, level) in enumerate(stream, 301):
        ref.clock(count, count, count % 2 == 0, missed, level, set())
    return bool(ref.status & control.LOL)


# ── Known answers ─────────────────────────────────────────────────────────

def test_one_time_out(tmp_path):
    noedge, tmo = single_time_outs(30, {5})
    assert lolreplay.replay(noedge, tmo, tmp_path) == {"lol": False, "misses": 1, "events": 1}


def test_relative_run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    noedge, tmo = single_time_outs(30, {5})
    assert lolreplay.replay(noedge, tmo, "replay") == {"lol": False, "misses": 1, "events": 1}


def test_noedge_over_three_cycles_is_one_miss(tmp_path):
    noedge = [F, T, T, T, F, F]
    tmo = [F, T, T, T, T, T]
    assert lolreplay.replay(noedge, tmo, tmp_path) == {"lol": False, "misses": 1, "events": 1}


def test_noedge_alone_counts_nothing(tmp_path):
    noedge = [F] + [T] * 10 + [F]
    assert lolreplay.replay(noedge, [T] * 12, tmp_path) == {"lol": False, "misses": 0,
                                                            "events": 0}


@pytest.mark.parametrize("run, lol", [(3, False), (4, True)])
def test_time_outs_in_a_row(tmp_path, run, lol):
    tmo = [k % 2 == 1 for k in range(run + 1)] + [run % 2 == 1] * 3
    noedge = [F] + [T] * run + [F] * 3
    result = lolreplay.replay(noedge, tmo, tmp_path)
    assert result == {"lol": lol, "misses": 1, "events": run}


@pytest.mark.parametrize("apart, lol", [(50, True), (300, False)])
def test_two_separate_time_outs(tmp_path, apart, lol):
    noedge, tmo = single_time_outs(apart + 20, {10, 10 + apart})
    assert lolreplay.replay(noedge, tmo, tmp_path) == {"lol": lol, "misses": 2, "events": 2}


def test_first_level_makes_no_event(tmp_path):
    result = lolreplay.replay([F] * 5, [T] * 5, tmp_path)
    assert result == {"lol": False, "misses": 0, "events": 0}


# ── Garbled input ─────────────────────────────────────────────────────────

@pytest.mark.parametrize("noedge, tmo", [
    ([F, F], [F]),
    ([], []),
    ([F, 1], [F, F]),
    ([F, F], [F, "x"]),
    (None, [F]),
])
def test_garbled_levels_fail(tmp_path, noedge, tmo):
    with pytest.raises(lolreplay.ReplayError):
        lolreplay.replay(noedge, tmo, tmp_path)


def test_numpy_booleans_taken(tmp_path):
    noedge, tmo = single_time_outs(20, {4})
    result = lolreplay.replay(np.array(noedge), np.array(tmo), tmp_path)
    assert result["misses"] == 1 and not result["lol"]


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lolreplay, "IVERILOG", str(tmp_path / "no_iverilog"))
    with pytest.raises(lolreplay.ReplayError):
        lolreplay.replay([F], [F], tmp_path)


@pytest.mark.parametrize("text", ["lock_before 1\nentries 3\nevents 1\nmisses 1\n",
                                  "lock_before 0\nentries 3\nevents 1\nmisses 1\nlol 0\n",
                                  "lock_before 1\nentries 2\nevents 1\nmisses 1\nlol 0\n"])
def test_garbled_output_fails(text):
    with pytest.raises(lolreplay.ReplayError):
        lolreplay.read_figures(text, 3)


# ── Cycle model against the RTL ───────────────────────────────────────────

def random_streams(count=6, length=120, seed=11):
    rng = np.random.default_rng(seed)
    for _ in range(count):
        changes = rng.random(length) < 0.06
        runs = rng.random(length) < 0.4
        noedge = [bool(c or (k and changes[k - 1] and runs[k])) for k, c in enumerate(changes)]
        yield noedge, [bool(x) for x in np.cumsum(changes) % 2 == 1]


def test_cycle_model_follows_the_rtl(tmp_path):
    streams = [single_time_outs(30, {5}), ([F, T, T, T, F], [F, T, T, T, T]),
               ([F] + [T] * 4 + [F], [k % 2 == 1 for k in range(5)] + [F]),
               single_time_outs(80, {10, 60}), *random_streams()]
    outcomes = set()
    for noedge, tmo in streams:
        rtl = lolreplay.replay(noedge, tmo, tmp_path)["lol"]
        assert model_lol(noedge, tmo) == rtl, (noedge, tmo)
        outcomes.add(rtl)
    assert outcomes == {False, True}
