# ════════════════════════════════════════════════════════════════════════════
#  test_blocks_bench.py   blocks bench: seeded time-out and script counts
# ════════════════════════════════════════════════════════════════════════════

import importlib.util
import sys
import textwrap
import threading
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# The bench imports injpath and noise as plain modules, which would shadow
# the packages of those names in later tests, so its path entries and the
# modules it loaded are dropped again once it is loaded.
_path, _modules = list(sys.path), set(sys.modules)
sys.path[:0] = [str(ROOT / "benches" / name) for name in ("injpath", "noise")] \
    + [str(ROOT / "benches")]
_spec = importlib.util.spec_from_file_location("blocks_bench", ROOT / "benches" / "blocks" / "blocks.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
sys.path[:] = _path
for _name in set(sys.modules) - _modules:
    if str(getattr(sys.modules[_name], "__file__", "")).startswith(str(ROOT / "benches")):
        del sys.modules[_name]

VDD = 0.7
PERIOD = 1 / 3.5e9
EDGE = 10e-12
STEP = 0.5e-12
T_END = 4e-9


def trace(t, changes, start=0):
    """Ramps of EDGE centred on each (time, level) change."""
    v = np.full_like(t, start * VDD)
    level = start
    for when, new in sorted(changes):
        v += (new - level) * VDD * np.clip((t - when) / EDGE + 0.5, 0.0, 1.0)
        level = new
    return v


# ── Seeded time-out ───────────────────────────────────────────────────────
# A rises every period, the prescaler making alternate periods 5 % short and
# long; the window opens as A falls at 4.5 ns and J rises TIME_OUT after the
# A rise that follows (not within the run for None); noedge sets 60 ps
# after J.

TIME_OUT = 0.42


def window_case(time_out=TIME_OUT, noedge_up=True, ref_at=None, second=False):
    t = np.arange(0.0, 8e-9, STEP)
    rises, now = [], 0.2e-9
    for k in range(40):
        rises.append(now)
        now += PERIOD * (0.95 if k % 2 else 1.05)
    rises = np.array(rises)
    falls = rises[:-1] + 0.5 * np.diff(rises)
    t_a = rises[rises > 4.5e-9][0]
    opened = falls[falls < t_a][-1]
    closed = t_a + (time_out if time_out is not None else 20) * PERIOD
    j_changes = [(opened, 0), (closed, 1)]
    if second:
        j_changes += [(opened + 4 * PERIOD, 0), (closed + 4 * PERIOD, 1)]
    return t, {
        "xcore.p4": trace(t, [(x, 1) for x in rises] + [(x, 0) for x in falls]),
        "xcore.j": trace(t, j_changes, start=1),
        "noedge": trace(t, [(closed + 60e-12, 1)] if noedge_up else []),
        "ref": trace(t, [] if ref_at is None else [(ref_at, 1)]),
    }


def test_seed_timeout_known():
    t, cols = window_case()
    assert bench.seed_timeout(t, cols, VDD, T_END) == pytest.approx(TIME_OUT, abs=0.003)
    t, cols = window_case(time_out=0.31)
    assert bench.seed_timeout(t, cols, VDD, T_END) == pytest.approx(0.31, abs=0.003)


@pytest.mark.parametrize("case, message", [
    ({"time_out": -0.1}, "before A"),
    ({"noedge_up": False}, "noedge"),
    ({"ref_at": 4.6e-9}, "reference"),
    ({"second": True}, "2 windows"),
])
def test_seed_timeout_bad_window_fails(case, message):
    t, cols = window_case(**case)
    with pytest.raises(bench.BenchError, match=message):
        bench.seed_timeout(t, cols, VDD, T_END)


def test_seed_timeout_without_a_window_fails():
    t, cols = window_case()
    with pytest.raises(bench.BenchError, match="0 windows"):
        bench.seed_timeout(t, cols, VDD, 7e-9)


def test_seed_timeout_that_never_fires_fails():
    t, cols = window_case(time_out=None)
    with pytest.raises(bench.BenchError, match="never rose"):
        bench.seed_timeout(t, cols, VDD, T_END)


def test_timeout_spread_in_either_order():
    for timeouts in ([0.41, 0.36, 0.47], [0.47, 0.41, 0.36]):
        figures = bench.timeout_spread(timeouts)
        assert figures["seed_timeout_min_ui"] == 0.36
        assert figures["seed_timeout_max_ui"] == 0.47
        assert figures["seed_timeout_ceiling_ui"] == 0.5
        assert figures["seed_timeout_outside"] == 0


def test_timeout_spread_against_the_early_capture_edge():
    figures = bench.timeout_spread([0.28, 0.41, 0.46], early=-0.45)
    assert figures["seed_timeout_ceiling_ui"] == 0.45
    assert figures["seed_timeout_floor_ui"] == 0.3
    # 0.28 is below the floor and 0.46 beyond the early edge
    assert figures["seed_timeout_outside"] == 2
    assert bench.timeout_spread([0.41], early=-0.6)["seed_timeout_ceiling_ui"] == 0.5
    with pytest.raises(bench.BenchError):
        bench.timeout_spread([])


# ── Seeded deck ───────────────────────────────────────────────────────────

STEPS = [(25, 512, 4e-9), (40, 512, 2e-9)]


def test_deck_without_the_window_keeps_injection_off():
    deck = bench.core_deck(STEPS, ["ckp"])
    assert "vinj   injs   0  0\n" in deck
    assert "vds0   ds0s   0  {vdd}\n" in deck
    assert "stop when" not in deck
    assert "tran 0.5p 6.000000e-09 0 2.5e-12 uic\n" in deck


def test_deck_with_the_window_enables_it_after_the_steps():
    deck = bench.core_deck(STEPS, ["ckp"] + bench.TIMEOUT_SAVED, timeout=(VDD, PERIOD))
    assert "vinj   injs   0  pulse(0 {vdd} 1u 20p 20p 1u 2u)" in deck
    # the 3.5 GHz mode from the end of the steps
    assert "vds0   ds0s   0  pwl(0 {vdd} 6.000000e-09 {vdd} 6.020000e-09 0)" in deck
    assert "stop when time = 6.000000e-09\n" in deck
    # the step the runner replaces, and tc's high phase waited out
    assert " 0 2.5e-12 uic\n" in deck
    assert f"let ten = tcr + {3 * PERIOD:.4e}" in deck
    assert "stop when v(xcore.j) < 0.35" in deck
    assert "wrdata waves.txt v(ckp) v(xcore.p4) v(xcore.j)" in deck


# ── Iterations of a bench script ──────────────────────────────────────────

class Runner:
    def __init__(self, folder):
        self.rundir = folder
        self.corner = "tt"
        self.lock = threading.Lock()
        self.runs = 0
        self.cpu, self.iterations, self.uncounted, self.spans = {}, {}, {}, {}


def fake_script(folder, lines, monkeypatch):
    script = folder / "fake.py"
    script.write_text("print('''" + textwrap.dedent(lines) + "''')\n")
    monkeypatch.setitem(bench.SCRIPTS, "inject", [str(script)])


def test_script_iterations_reach_the_part(tmp_path, monkeypatch):
    fake_script(tmp_path, """\
        capture_lo_ui = -0.45
        newton_iterations = 1234567
        uncounted_runs = 0""", monkeypatch)
    runner = Runner(tmp_path)
    bench.Runner.charged(runner, "inject", bench.bench_script,
                         (runner, "inject", ("capture_lo_ui",)))
    assert runner.iterations["inject"] == 1234567
    assert runner.uncounted["inject"] == 0


def test_script_without_a_count_is_uncounted(tmp_path, monkeypatch):
    fake_script(tmp_path, "capture_lo_ui = -0.45", monkeypatch)
    runner = Runner(tmp_path)
    bench.Runner.charged(runner, "inject", bench.bench_script,
                         (runner, "inject", ("capture_lo_ui",)))
    assert runner.iterations["inject"] == 0
    assert runner.uncounted["inject"] == 1


@pytest.mark.parametrize("values", [{"newton_iterations": -3.0},
                                    {"newton_iterations": 10.5},
                                    {"newton_iterations": 10.0, "uncounted_runs": 0.5}])
def test_garbled_counts_fail(values):
    with pytest.raises(bench.BenchError):
        bench.script_iterations(values)


def test_counts_read():
    assert bench.script_iterations({"newton_iterations": 2e6, "uncounted_runs": 1.0}) \
        == (2_000_000, 1)


# ── Duty of one output in a step ──────────────────────────────────────────

def clock(t, period, high, delay=0.0):
    changes = []
    for k in range(int(t[-1] / period) + 2):
        start = delay + k * period
        changes += [(start, 1), (start + high * period, 0)]
    return trace(t, [c for c in changes if c[0] > 0])


def test_step_duty_reads_each_output():
    t = np.arange(0.0, 3e-9, STEP)
    period = 1 / 4.5e9
    ckp = clock(t, period, 0.53, delay=0.05e-9)
    ckn = clock(t, period, 0.46, delay=0.05e-9 + 0.53 * period)
    assert bench.step_duty(t, ckp, VDD, 0.0, 3e-9) == pytest.approx(53.0, abs=0.3)
    assert bench.step_duty(t, ckn, VDD, 0.0, 3e-9) == pytest.approx(46.0, abs=0.3)
    # an inverted output reads its complement
    assert bench.step_duty(t, VDD - ckp, VDD, 0.0, 3e-9) == pytest.approx(47.0, abs=0.3)


def test_step_duty_needs_its_periods():
    t = np.arange(0.0, 3e-9, STEP)
    period = 1 / 4.5e9
    ckp = clock(t, period, 0.53, delay=0.05e-9)
    with pytest.raises(bench.BenchError):
        bench.step_duty(t, ckp, VDD, 0.0, 0.8e-9)
    with pytest.raises(bench.BenchError):
        bench.step_duty(t, np.zeros_like(t), VDD, 0.0, 3e-9)
