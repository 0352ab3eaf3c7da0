# ════════════════════════════════════════════════════════════════════════════
#  test_gap_hit.py        half-periods, phase hit and droop of the loop bench
# ════════════════════════════════════════════════════════════════════════════
import argparse
import shutil
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches"))

import loop                                       # noqa: E402
import spicerun                                   # noqa: E402

VDD    = 0.7
LEVEL  = VDD / 2
T_REF  = 4e-9
N      = 16
UI     = T_REF / N
F_OUT  = N / T_REF
DT     = 1e-12
T0     = 1e-9

# ── Waveforms ─────────────────────────────────────────────────────────────


def toggling(halves, dt=0.2e-12, first=10e-12, tail=100e-12):
    """Time and a 0 to VDD wave that starts low and toggles after each of
    the spans in halves."""
    edges = first + np.cumsum([0.0] + list(halves))
    t = np.arange(0, edges[-1] + tail, dt)
    return t, VDD * (np.searchsorted(edges, t, side="right") % 2), edges


def pair(halves_p, halves_n):
    """ckp and ckn on one time axis, each with its own half-periods."""
    t, ckp, _ = toggling(halves_p)
    _, ckn, _ = toggling(halves_n)
    size = min(len(t), len(ckn))
    return t[:size], {"ckp": ckp[:size], "ckn": VDD - ckn[:size]}


def square(t, rises, width):
    v = np.zeros_like(t)
    for start in rises:
        v[(t >= start) & (t < start + width)] = VDD
    return v


# ── Half-periods ──────────────────────────────────────────────────────────

HALF = UI / 2


def test_a_clean_pair_has_every_half_at_half_the_period():
    t, cols = pair([HALF] * 30, [HALF] * 30)
    shortest, longest = loop.half_periods(t, cols, ("ckp", "ckn"), LEVEL, 5e-12, t[-1] - 80e-12)
    assert shortest == pytest.approx(HALF, rel=2e-3)
    assert longest == pytest.approx(HALF, rel=2e-3)


@pytest.mark.parametrize("stretched", [7, 8])
def test_one_stretched_half_is_the_longest_high_or_low(stretched):
    halves = [HALF] * 30
    halves[stretched] = 1.6 * HALF
    t, cols = pair(halves, [HALF] * 30)
    shortest, longest = loop.half_periods(t, cols, ("ckp", "ckn"), LEVEL)
    assert longest == pytest.approx(1.6 * HALF, rel=2e-3)
    assert shortest == pytest.approx(HALF, rel=2e-3)


@pytest.mark.parametrize("short_on, long_on", [("ckp", "ckn"), ("ckn", "ckp")])
def test_the_worst_of_either_clock_is_taken_in_both_orders(short_on, long_on):
    short, long = [HALF] * 30, [HALF] * 30
    short[10], short[11] = 0.4 * HALF, 1.6 * HALF
    long[12] = 1.9 * HALF
    halves = {short_on: short, long_on: long}
    t, cols = pair(halves["ckp"], halves["ckn"])
    shortest, longest = loop.half_periods(t, cols, ("ckp", "ckn"), LEVEL)
    assert shortest == pytest.approx(0.4 * HALF, rel=5e-3)
    assert longest == pytest.approx(1.9 * HALF, rel=2e-3)


@pytest.mark.parametrize("order", [(0.3, 1.7), (1.7, 0.3)])
def test_a_short_and_a_long_half_are_found_in_either_order(order):
    halves = [HALF] * 30
    halves[9], halves[10] = order[0] * HALF, order[1] * HALF
    t, cols = pair(halves, halves)
    shortest, longest = loop.half_periods(t, cols, ("ckp", "ckn"), LEVEL)
    assert shortest == pytest.approx(0.3 * HALF, rel=5e-3)
    assert longest == pytest.approx(1.7 * HALF, rel=2e-3)


def test_halves_outside_the_span_are_left_out():
    halves = [HALF] * 30
    halves[3], halves[25] = 0.3 * HALF, 1.8 * HALF
    t, cols = pair(halves, [HALF] * 30)
    _, _, edges = toggling(halves)
    shortest, longest = loop.half_periods(t, cols, ("ckp",), LEVEL, edges[5], edges[24])
    assert shortest == pytest.approx(HALF, rel=2e-3)
    assert longest == pytest.approx(HALF, rel=2e-3)


def test_a_clock_that_stops_reads_as_long_as_it_stands():
    t, cols = pair([HALF] * 10, [HALF] * 10)
    stop = 10e-12 + 10 * HALF
    t = np.append(t, np.arange(t[-1] + 0.2e-12, stop + 4 * HALF, 0.2e-12))
    for name in cols:
        cols[name] = np.append(cols[name], np.full(len(t) - len(cols[name]), cols[name][-1]))
    _, longest = loop.half_periods(t, cols, ("ckp", "ckn"), LEVEL)
    assert longest == pytest.approx(t[-1] - stop, rel=2e-3)


def test_a_missing_or_garbled_clock_fails():
    t, cols = pair([HALF] * 20, [HALF] * 20)
    with pytest.raises(loop.LoopError, match="no wave"):
        loop.half_periods(t, {"ckp": cols["ckp"]}, ("ckp", "ckn"), LEVEL)
    broken = dict(cols, ckn=cols["ckn"].copy())
    broken["ckn"][100] = np.nan
    with pytest.raises(loop.LoopError, match="finite"):
        loop.half_periods(t, broken, ("ckp", "ckn"), LEVEL)
    with pytest.raises(loop.LoopError, match="finite"):
        loop.half_periods(t, dict(cols, ckn=cols["ckn"][:-5]), ("ckp", "ckn"), LEVEL)
    with pytest.raises(loop.LoopError, match="too few"):
        loop.half_periods(t, dict(cols, ckn=np.zeros_like(t)), ("ckp", "ckn"), LEVEL)
    with pytest.raises(loop.LoopError, match="rising"):
        loop.half_periods(t[::-1], cols, ("ckp",), LEVEL)
    with pytest.raises(loop.LoopError, match="outside"):
        loop.half_periods(t, cols, ("ckp",), LEVEL, 0.0, t[-1] + 1e-9)
    with pytest.raises(loop.LoopError, match="no wave named"):
        loop.half_periods(t, cols, (), LEVEL)


# ── Gap figures ───────────────────────────────────────────────────────────

T_GAP = 2.5e-9


def gap_case(stretch_at=None):
    halves = [HALF] * (6 * N * 2 + 20)
    if stretch_at is not None:
        halves[stretch_at] = 1.6 * HALF
    t, cols = pair(halves, halves)
    cols["ref"] = square(t, [T_GAP + k * T_REF for k in range(7)], T_REF / 2)
    rows = [{"error": 1e-12, "count": N, "window": True, "noedge": False}
            for _ in range(6)]
    rows[2]["noedge"] = True
    rows[3]["error"] = 12e-12
    return t, cols, rows


def test_gap_figures_give_the_halves_against_the_nominal_period():
    t, cols, rows = gap_case(stretch_at=40)
    ctx = loop.Context(n_div=N, vdd=VDD, f_target=F_OUT, notes=[])
    figures = loop.gap_figures(ctx, "gap", loop.Gap.parse("2"), rows, t, cols, T_GAP)
    assert figures["gap_max_half_pct"] == pytest.approx(80.0, abs=0.2)
    assert figures["gap_min_half_pct"] == pytest.approx(50.0, abs=0.2)
    assert figures["gap_back_periods"] == 2
    assert figures["gap_timeouts"] == 1


def test_gap_figures_stop_at_their_end():
    t, cols, rows = gap_case(stretch_at=60)
    ctx = loop.Context(n_div=N, vdd=VDD, f_target=F_OUT, notes=[])
    _, _, edges = toggling([HALF] * 60)
    figures = loop.gap_figures(ctx, "gap", loop.Gap.parse("2"), rows, t, cols, T_GAP,
                               edges[-1])
    assert figures["gap_max_half_pct"] == pytest.approx(50.0, abs=0.2)


# ── Phase hit ─────────────────────────────────────────────────────────────

def hit_waves(cycles=9, pulse=3, shift_ui=-0.6, timeout=None):
    """A locked ring whose reference moves shift_ui early from pulse on: it
    takes a quarter UI, then half, then all of it at the next windows, J
    10 ps ahead of A in the two bounded early injections. With timeout, that
    cycle's window times out: noedge is high through it and tmo toggles."""
    t = np.arange(0, (cycles + 2) * T_REF, DT)
    shift = shift_ui * UI
    refs = [T0 - 20e-12 + k * T_REF + (shift if k >= pulse else 0.0)
            for k in range(cycles + 2)]
    m = np.arange(-3, (cycles + 2) * N)
    moved = np.select([m >= (pulse + 2) * N, m >= (pulse + 1) * N, m >= pulse * N],
                      [shift, -0.5 * UI, -0.25 * UI], 0.0)
    a_rises = T0 + m * UI + moved
    j_rises = [a_rises[m == k * N][0] - (10e-12 if k in (pulse, pulse + 1) else 0.0)
               for k in range(cycles + 1)]
    cols = {
        "ref": square(t, refs, T_REF / 2),
        "xcore.p4": square(t, a_rises, UI / 2),
        "ckp": square(t, a_rises + 30e-12, UI / 2),
        "xcore.j": VDD - square(t, [r - 0.1e-9 for r in j_rises], 0.1e-9),
        "q": np.full_like(t, VDD),
        "noedge": np.zeros_like(t),
        "tmo": np.zeros_like(t),
    }
    cols["ckn"] = VDD - cols["ckp"]
    if timeout is not None:
        inside = (t > j_rises[timeout]) & (t < j_rises[timeout + 1])
        cols["noedge"][inside] = VDD
        cols["tmo"][t > j_rises[timeout] + 0.1e-9] = VDD
    for k, bit in enumerate(loop.BITS_F):
        cols[bit] = np.full_like(t, VDD if (600 >> (9 - k)) & 1 else 0.0)
    return t, cols, (pulse, shift)


def test_placed_edges_move_from_the_hit_on():
    rises = loop.placed_rises(loop.T_PLACE + 1e-9, 8, loop.Gap.parse("2"), (5, -150e-12))
    placed = np.array([r for r in rises if r > loop.T_PLACE])
    assert len(placed) == 7
    assert np.diff(placed) == pytest.approx([T_REF, 2 * T_REF, T_REF, T_REF - 150e-12,
                                             T_REF, T_REF])


@pytest.mark.parametrize("hit", [(0, -1e-10), (3, 2.1e-9), (3, -2.1e-9)])
def test_a_hit_on_the_first_pulse_or_by_half_a_period_fails(hit):
    with pytest.raises(loop.LoopError):
        loop.placed_rises(loop.T_PLACE + 1e-9, 8, None, hit)


def test_the_hit_is_counted_where_its_edge_was_due():
    t, cols, hit = hit_waves()
    rows = loop.step_cycles(t, cols, VDD, N, T0, 8, hit=hit)
    assert [row["count"] for row in rows] == [N] * 8
    assert rows[3]["ref"] - rows[2]["ref"] == pytest.approx(T_REF - 0.6 * UI, abs=2e-12)

    # counted on the moved edges, the cycle before the hit reads as a slip
    plain = loop.step_cycles(t, cols, VDD, N, T0, 8)
    assert [row["count"] for row in plain][2:4] == [N - 1, N + 1]


def hit_context(tmp_path):
    return loop.Context(n_div=N, vdd=VDD, f_target=F_OUT, notes=[], folder=tmp_path)


@pytest.fixture
def fed(monkeypatch):
    calls = []

    def replay(noedge, tmo, rundir):
        calls.append((noedge, tmo))
        return {"lol": False, "misses": sum(noedge), "events": 0}

    monkeypatch.setitem(sys.modules, "lolreplay", types.SimpleNamespace(replay=replay))
    return calls


def test_hit_figures_of_a_clean_recovery(tmp_path, fed):
    t, cols, hit = hit_waves()
    rows = loop.step_cycles(t, cols, VDD, N, T0, 8, hit=hit)
    ctx = hit_context(tmp_path)
    figures = loop.hit_figures(ctx, tmp_path, (3, -0.6), rows, t, cols)
    assert figures["hit_back_periods"] == 2
    assert figures["hit_timeouts"] == 0
    assert figures["hit_lol"] == 0
    # the first move of a quarter UI leaves a quarter-UI low phase
    assert figures["hit_min_half_pct"] == pytest.approx(25.0, abs=0.5)
    assert figures["hit_max_half_pct"] == pytest.approx(50.0, abs=0.5)
    assert fed == [([False] * 6, [False] * 6)]


def test_a_time_out_after_the_hit_is_fed_and_delays_recovery(tmp_path, fed):
    t, cols, hit = hit_waves(timeout=5)
    rows = loop.step_cycles(t, cols, VDD, N, T0, 8, hit=hit)
    figures = loop.hit_figures(hit_context(tmp_path), tmp_path, (3, -0.6), rows, t, cols)
    assert figures["hit_timeouts"] == 1
    assert figures["hit_back_periods"] == 3
    assert fed == [([False, False, False, True, False, False],
                    [False, False, False, True, True, True])]


def test_a_ring_never_back_reads_past_four_periods(tmp_path, fed):
    t, cols, hit = hit_waves()
    rows = loop.step_cycles(t, cols, VDD, N, T0, 8, hit=hit)
    rows[-1]["error"] = 20e-12
    figures = loop.hit_figures(hit_context(tmp_path), tmp_path, (3, -0.6), rows, t, cols)
    assert figures["hit_back_periods"] == 5


@pytest.mark.parametrize("result", [{"lol": True}, {"misses": 0}, None, {"lol": [0], "misses": 0},
                                    {"lol": 2, "misses": 0}, {"lol": 0, "misses": -1},
                                    {"lol": 0, "misses": 1.5}])
def test_a_garbled_replay_fails(tmp_path, monkeypatch, result):
    monkeypatch.setitem(sys.modules, "lolreplay",
                        types.SimpleNamespace(replay=lambda noedge, tmo, rundir: result))
    with pytest.raises(loop.LoopError):
        loop.replay_lol([False], [False], tmp_path)


def test_a_missing_or_failing_replay_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "lolreplay", None)
    with pytest.raises(loop.LoopError, match="no lock detector replay"):
        loop.replay_lol([False], [False], tmp_path)

    def broken(noedge, tmo, rundir):
        raise ValueError("no lock")

    monkeypatch.setitem(sys.modules, "lolreplay", types.SimpleNamespace(replay=broken))
    with pytest.raises(loop.LoopError, match="no lock"):
        loop.replay_lol([False], [False], tmp_path)


def test_the_lock_detector_replay_keeps_a_clean_run_in_lock(tmp_path):
    assert loop.replay_lol([False] * 6, [True] * 6, tmp_path)[:2] == (0, 0)


def test_the_lock_gap_run_goes_on_into_the_hit():
    assert loop.lock_gap_plan(loop.Gap.parse("2")) == (2 + loop.HIT_AFTER + loop.HIT_CYCLES,
                                                       (2 + loop.HIT_AFTER, loop.HIT_UI))
    assert loop.lock_gap_plan(loop.Gap.parse("2,3,4")) == (4 + loop.HIT_AFTER
                                                           + loop.HIT_CYCLES,
                                                           (4 + loop.HIT_AFTER, loop.HIT_UI))
    assert loop.lock_gap_plan(loop.Gap.parse("2,5-")) == (loop.GAP_CYCLES, None)
    assert loop.HIT_CYCLES > 4


# ── Supply droop ──────────────────────────────────────────────────────────

@pytest.mark.parametrize("text, volts", [("12m", 0.012), ("0.012", 0.012), ("12mV", 0.012),
                                         ("500u", 0.0005)])
def test_a_droop_reads_volts_and_spice_values(text, volts):
    assert loop.droop_argument(text) == pytest.approx(volts)


@pytest.mark.parametrize("text", ["", "-12m", "0", "12x", "0.2"])
def test_a_garbled_or_outsized_droop_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        loop.droop_argument(text)


def test_the_serializer_loads_have_their_own_supply():
    lines = loop.deck_text("4.0", 33, 512, 1e-9, None).splitlines()
    assert "vdd    vdd    0  {vdd}" in lines and "vdl    vdl    0  {vdd}" in lines
    loads = [line.split() for line in lines if line.startswith(("Xlp", "Xln"))]
    assert [words[2] for words in loads] == ["vdl", "vdl"]
    assert not any("vdl" in line for line in lines if line.startswith("Xcore")
                   or line.startswith("+"))


def test_the_droop_steps_the_deck_supply_in_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "CORE_DIR", tmp_path / "cores")
    deck = tmp_path / "supply.sp"
    shutil.copy(ROOT / "tests" / "cases" / "ngspice" / "supply.sp", deck)
    sim = loop.Spice(deck, tmp_path, tmp_path / "supply.log")
    try:
        sim.cmd("stop when time > 1n")
        sim.cmd("tran 10p 3n 0 10p uic")
        sim.cmd(loop.supply_step(VDD, 0.012, 1.2e-9))
        sim.cmd("delete all")
        sim.cmd("resume")
        assert sim.value("v(vdd)[0]") == pytest.approx(VDD, abs=1e-9)
        assert sim.value("v(vdd)[length(time)-1]") == pytest.approx(VDD - 0.012, abs=1e-9)
        assert sim.value("v(vdl)[length(time)-1]") == pytest.approx(VDD, abs=1e-9)
    finally:
        sim.kill()
