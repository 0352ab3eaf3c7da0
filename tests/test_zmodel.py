# ════════════════════════════════════════════════════════════════════════════
#  test_zmodel.py         known answers for the loop model
# ════════════════════════════════════════════════════════════════════════════

import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, control, zmodel  # noqa: E402
from model.blocks import ParamsError       # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF


# ── Synthetic tables ──────────────────────────────────────────────────────

def ring_frequency(band, code):
    """A ring whose period is linear in the band, +-6 % about mid code."""
    mid = 6e9 * 40 / (40 + band)
    return mid * (1 + 0.06 * (code - 512) / 512)


CARRY_CODES = (0, 127, 128, 255, 256, 511, 512, 767, 768, 1023)


def synthetic_table(carry_step=0.0):
    """carry_step in Hz is added to every code of the carry band from 512 up."""
    points = [{"band": b, "code": c, "f_hz": ring_frequency(b, c)}
              for b in range(0, 128, 4) if b != 20 for c in (0, 512, 1023)]
    carry = [{"band": 20, "code": c,
              "f_hz": ring_frequency(20, c) + (carry_step if c >= 512 else 0.0)}
             for c in CARRY_CODES]
    transfer = [[x, x + 0.05] for x in np.round(np.arange(-0.2, 0.31, 0.05), 3)]
    return {"format": blocks.FORMAT, "corner": "tt", "f_ref_hz": F_REF,
            "ring": points + carry, "bands": list(range(0, 128, 4)), "carry_band": 20,
            "detector": {"theta_s": -2e-12, "delta_s": 0.0, "delta_sigma_s": 1e-13,
                         "delta_each_s": [0.0, 0.0]},
            "injection": {"g_table": transfer, "g_slope": 1.0, "capture_lo_ui": -0.2,
                          "capture_hi_ui": 0.3, "timeout_ui": 0.5},
            "dac_dnl_lsb": {"127": 0.1, "255": -0.2, "511": 0.3, "767": 0.1, "worst": 0.3}}


@pytest.fixture
def params(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(synthetic_table()))
    return zmodel.load_params(path, delta_s=1e-12)


# ── Parameters ────────────────────────────────────────────────────────────

def test_params_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ParamsError):
        zmodel.load_params(tmp_path / "none.json", 0.0)
    path = tmp_path / "garbled.json"
    path.write_text('{"format": "txclock-params 1", "ring": [')
    with pytest.raises(ParamsError):
        zmodel.load_params(path, 0.0)
    table = synthetic_table()
    del table["injection"]["timeout_ui"]
    path.write_text(json.dumps(table))
    with pytest.raises(ParamsError):
        zmodel.load_params(path, 0.0)
    table = synthetic_table()
    table["detector"] = None
    path.write_text(json.dumps(table))
    with pytest.raises(ParamsError):
        zmodel.load_params(path, 0.0)


# ── Ring ──────────────────────────────────────────────────────────────────

def test_ring_reproduces_measured_points(params):
    for band, code in [(0, 512), (40, 0), (40, 1023), (124, 512), (20, 256)]:
        assert params.ring.frequency(band, code) == pytest.approx(ring_frequency(band, code),
                                                                  rel=1e-9)


def test_ring_interpolates_period_between_bands(params):
    expected = 1 / (0.5 / ring_frequency(40, 512) + 0.5 / ring_frequency(44, 512))
    assert params.ring.frequency(42, 512) == pytest.approx(expected, rel=1e-9)
    assert params.ring.frequency(41, 512) > params.ring.frequency(42, 512)


def test_ring_carries_measured_step(tmp_path):
    path = tmp_path / "params.json"
    extra = 14e6
    path.write_text(json.dumps(synthetic_table(carry_step=extra)))
    ring = zmodel.load_params(path, 0.0).ring
    step = ring.frequency(20, 512) - ring.frequency(20, 511)
    assert step == pytest.approx(ring_frequency(20, 512) + extra - ring_frequency(20, 511),
                                 rel=1e-9)
    lsb = (ring_frequency(20, 1023) - ring_frequency(20, 0) + extra) / 1023
    assert ring.lsb_hz(20) == pytest.approx(lsb, rel=1e-9)
    assert ring.frequency(20, 300) - ring.frequency(20, 299) < 1.1 * lsb


def test_ring_gap_placed(params):
    ring = params.ring
    before = ring.frequency(40, 600) - ring.frequency(40, 599)
    ring.place_gap(599, 2.0)
    after = ring.frequency(40, 600) - ring.frequency(40, 599)
    assert after - before == pytest.approx(2.0 * ring.lsb_hz(40), rel=1e-9)


# ── Injection ─────────────────────────────────────────────────────────────

def test_injection_pinned_by_delta(params):
    inject = params.injection(4e9)
    ui = 0.25e-9
    assert inject.g(inject.theta) == pytest.approx(inject.theta - 1e-12 / ui)
    # the synthetic shape is flat, so every captured offset lands there
    assert inject.g(0.2) == pytest.approx(inject.g(-0.1))
    assert inject.captures(-0.2) and inject.captures(0.3)
    assert not inject.captures(-0.21) and not inject.captures(0.31)


def test_injection_strength_scales_the_correction(params):
    x = 0.2
    full = params.injection(4e9).g(x)
    half = params.injection(4e9, strength=0.5).g(x)
    double = params.injection(4e9, strength=2.0).g(x)
    assert half == pytest.approx(x + 0.5 * (full - x))
    assert double == pytest.approx(x + 2.0 * (full - x))


# ── Reference ─────────────────────────────────────────────────────────────

def test_reference_period_change_and_stop():
    ref = zmodel.Reference(start=0.0)
    ref.change(10.5e-9, 2 * T_REF)
    ref.change(30e-9, None)
    ref.change(50e-9, T_REF)
    edges = np.array(ref.edges_until(60e-9)) * 1e9
    # a change takes effect from the edge after the last one before it
    assert edges == pytest.approx([0, 4, 8, 16, 24, 50, 54, 58])


# ── Filter ────────────────────────────────────────────────────────────────

def clocked(filter_, decisions, ki=128, preset=500):
    for _ in range(3):
        filter_.clock(False, True, preset, ki, False, False)
    codes = []
    for early in decisions:
        filter_.clock(True, False, preset, ki, early, False)
        codes.append(filter_.fine)
    return codes


def test_filter_latency_and_sign():
    codes = clocked(zmodel.Filter(), [True] * 6)
    # acc starts at 500.5; a decision is captured at one edge and taken at
    # the next, so it reaches fine after the second
    assert codes == [500, 500, 499, 499, 498, 498]
    codes = clocked(zmodel.Filter(), [False] * 6)
    assert codes == [500, 501, 501, 502, 502, 503]
    codes = clocked(zmodel.Filter(latency=3), [False] * 6)
    assert codes == [500, 500, 501, 501, 502, 502]


def test_filter_gear_after_sixteen_and_hold_off():
    codes = clocked(zmodel.Filter(), [False] * 24)
    steps = np.diff(codes)
    assert max(steps[:16]) <= 1 and steps[-1] == 2
    # after a reversal the gear stays off for 64 cycles
    codes = clocked(zmodel.Filter(), [False] * 20 + [True] + [False] * 40)
    assert max(np.diff(codes[24:])) <= 1


def test_filter_matches_rtl(tmp_path):
    """The same decision stream through txc_filter.sv in Icarus."""
    iverilog = shutil.which("iverilog") or "/usr/local/bin/iverilog"
    vvp = shutil.which("vvp") or "/usr/local/bin/vvp"
    rng = np.random.default_rng(7)
    stream = np.concatenate([np.ones(30), rng.integers(0, 2, 120), np.zeros(25),
                             rng.integers(0, 2, 60)]).astype(int)
    noedge = (rng.random(len(stream)) < 0.05).astype(int)
    (tmp_path / "stream.hex").write_text(
        "\n".join(f"{2 * n + e:x}" for e, n in zip(stream, noedge)) + "\n")
    image = tmp_path / "tb.vvp"
    result = subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_filter_stream",
                             "-o", str(image), str(ROOT / "tests/rtl/tb_filter_stream.sv"),
                             str(ROOT / "ip/rtl/txc_filter.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    result = subprocess.run([vvp, "-n", str(image), f"+count={len(stream)}"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    rtl = [int(line) for line in result.stdout.splitlines() if line.strip().isdigit()]
    assert len(rtl) == len(stream), result.stdout[-400:]

    model = zmodel.Filter()
    for _ in range(3):
        model.clock(False, True, 500, 100, False, False)
    codes = []
    for early, missed in zip(stream, noedge):
        model.clock(True, False, 500, 100, bool(early), bool(missed))
        codes.append(model.fine)
    assert codes == rtl


# ── Plant ─────────────────────────────────────────────────────────────────

def controls(**changes):
    base = {"en": True, "divhold": False, "inj_en": False, "hold": False, "divsel": 1,
            "band": 20, "fine": 512}
    base.update(changes)
    return base


def test_plant_free_count(params):
    plant = zmodel.Plant(params.ring, params.injection(4e9), zmodel.Reference(start=0.0))
    f = params.ring.frequency(20, 512)
    rises = []
    for k in range(1, 201):
        rises += plant.advance(k * T_REF, controls()).fdiv
    assert len(rises) == pytest.approx(200 * T_REF * f / 16, abs=1)
    assert np.diff(rises) == pytest.approx(16 / f, rel=1e-9)


def test_plant_locks_one_edge_a_cycle(params):
    plant = zmodel.Plant(params.ring, params.injection(4e9), zmodel.Reference(start=0.0))
    code = min(range(1024), key=lambda c: abs(params.ring.frequency(20, c) - 4e9))
    counts, windows = [], []
    for k in range(1, 101):
        events = plant.advance(k * T_REF, controls(inj_en=True, fine=code, hold=k == 1))
        counts.append(len(events.fdiv))
        windows += events.windows
    assert counts[5:] == [1] * 95
    assert not any(w.noedge for w in windows[5:])


def test_plant_late_reference_times_out(params):
    """A reference beyond the capture range is not injected: noedge, and the
    ring is held to the time-out."""
    plant = zmodel.Plant(params.ring, params.injection(4e9), zmodel.Reference(start=0.0))
    plant.armed = T_REF - 0.35 * 0.25e-9        # reference 0.35 UI after A
    events = plant.advance(2 * T_REF, controls(inj_en=True))
    first = events.windows[0]
    assert first.noedge and not first.early
    assert events.fdiv[0] == pytest.approx(T_REF - 0.35 * 0.25e-9 + 0.5 * 0.25e-9)


# ── Logic model ───────────────────────────────────────────────────────────

def test_ki_and_preset_formulas():
    assert control.ki_for(92) == 128
    assert control.ki_for(184) == 77 and control.ki_for(46) == 169
    assert control.preset_for(1024 - 46, 92) == 64 + 448
    assert control.preset_for(1024 + 5, 92) == 64 - 49
    assert control.preset_for(1024 + 46, 92) == 0
    assert control.preset_for(1024, 92) == 64


# ── Model runs ────────────────────────────────────────────────────────────

def test_runs_without_lock_measure_nothing(params):
    from model import runs

    def no_lock(bus, divsel):
        bus.read(control.STATUS)
        return "norm_fail", {}

    notes = []
    figures = runs.corner_figures(params, no_lock, (0.0,), notes)
    assert figures["lock_us"] >= 1e3
    assert figures["settle_us"] >= 1e3
    assert figures["limit_cycle_lsb"] >= 1e3
    assert any("norm_fail" in note for note in notes)
