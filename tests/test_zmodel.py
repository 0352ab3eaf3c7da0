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


def path_entry(band, delta_s, theta_s=-2e-12, timeout_ui=0.5):
    """A mode whose injection leaves 0.01 UI whatever error it started from."""
    transfer = [[x, 0.01] for x in np.round(np.arange(-0.2, 0.31, 0.05), 3)]
    return {"band": band, "code": 512, "f_free_hz": 4e9, "theta_s": theta_s,
            "delta_s": delta_s, "timeout_ui": timeout_ui, "a_shift_s": 0.0,
            "injected_s": 0.0, "rest_s": 0.0, "cpu_minutes": 1.0, "transfer": transfer}


def synthetic_table(carry_step=0.0):
    """carry_step in Hz is added to every code of the carry band from 512 up.

    The modes' deltas differ, so that a mode given another's figures shows."""
    points = [{"band": b, "code": c, "f_hz": ring_frequency(b, c)}
              for b in range(0, 128, 4) if b != 20 for c in (0, 512, 1023)]
    carry = [{"band": 20, "code": c,
              "f_hz": ring_frequency(20, c) + (carry_step if c >= 512 else 0.0)}
             for c in CARRY_CODES]
    g_table = [[x, x + 0.05] for x in np.round(np.arange(-0.2, 0.31, 0.05), 3)]
    return {"format": blocks.FORMAT, "corner": "tt", "f_ref_hz": F_REF,
            "ring": points + carry, "bands": list(range(0, 128, 4)), "carry_band": 20,
            "detector": {"theta_s": -2e-12, "delta_s": 0.0, "delta_sigma_s": 1e-13,
                         "delta_each_s": [0.0, 0.0]},
            "injection": {"g_table": g_table, "g_slope": 1.0, "capture_lo_ui": -0.2,
                          "capture_hi_ui": 0.3, "timeout_ui": 0.5},
            "path": {"3.5": path_entry(28, 2e-12, timeout_ui=0.45),
                     "4.0": path_entry(20, -1e-12),
                     "4.5": path_entry(12, 3e-12, timeout_ui=0.6)},
            "dac_dnl_lsb": {"127": 0.1, "255": -0.2, "511": 0.3, "767": 0.1, "worst": 0.3}}


def table_file(tmp_path, table):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(table))
    return path


@pytest.fixture
def params(tmp_path):
    return zmodel.load_params(table_file(tmp_path, synthetic_table()))


# ── Parameters ────────────────────────────────────────────────────────────

def test_params_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ParamsError):
        zmodel.load_params(tmp_path / "none.json")
    path = tmp_path / "garbled.json"
    path.write_text('{"format": "txclock-params 2", "ring": [')
    with pytest.raises(ParamsError):
        zmodel.load_params(path)
    table = synthetic_table()
    table["dac_dnl_lsb"] = None
    with pytest.raises(ParamsError, match="dac_dnl_lsb"):
        zmodel.load_params(table_file(tmp_path, table))


def test_params_old_format_fails(tmp_path):
    table = synthetic_table()
    table["format"] = "txclock-params 1"
    del table["path"]
    with pytest.raises(ParamsError, match="format 1"):
        zmodel.load_params(table_file(tmp_path, table))


@pytest.mark.parametrize("fault, message", [
    (lambda t: t.pop("path"), "no 'path'"),
    (lambda t: t.update(path=None), "'path' was not measured"),
    (lambda t: t["path"].pop("4.5"), "exactly the modes"),
    (lambda t: t["path"].update({"4.0": None}), "path 4.0 was not measured"),
    (lambda t: t["path"]["3.5"].pop("theta_s"), "no 'theta_s'"),
    (lambda t: t["path"]["3.5"].update(delta_s="-1e-12"), "not a finite number"),
    (lambda t: t["path"]["4.5"].update(transfer=[[0.0, 0.01]]), "two points"),
    (lambda t: t["path"]["4.5"]["transfer"].append([0.1]), "not \\[x_ui, e_ui\\]"),
])
def test_params_missing_or_garbled_path_fails(tmp_path, fault, message):
    table = synthetic_table()
    fault(table)
    with pytest.raises(ParamsError, match=message):
        zmodel.load_params(table_file(tmp_path, table))


def test_params_each_mode_takes_its_own_path(params):
    assert params.delta_s(3.5e9) == pytest.approx(2e-12)
    assert params.delta_s(4.0e9) == pytest.approx(-1e-12)
    assert params.delta_s(4.5e9) == pytest.approx(3e-12)
    assert params.injection(3.5e9).timeout == pytest.approx(0.45)
    assert params.injection(4.5e9).timeout == pytest.approx(0.6)
    # the capture range stays the window sweep's
    assert (params.injection(3.5e9).lo, params.injection(3.5e9).hi) == (-0.2, 0.3)


def test_params_mode_not_measured(tmp_path):
    table = synthetic_table()
    table["path"]["4.5"] = None
    params = zmodel.load_params(table_file(tmp_path, table), every_mode=False)
    assert sorted(params.paths) == [14, 16]
    with pytest.raises(zmodel.ModelError, match="4.5 GHz"):
        params.injection(4.5e9)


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
    extra = 14e6
    ring = zmodel.load_params(table_file(tmp_path, synthetic_table(carry_step=extra))).ring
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
    # the path's delta is N*T_free - T_ref; the ring drifts by its negative
    inject = params.injection(4e9)
    ui = 0.25e-9
    assert inject.theta == pytest.approx(-2e-12 / ui)
    assert inject.g(inject.theta) == pytest.approx(inject.theta - 1e-12 / ui)
    assert params.injection(4.5e9).g(-2e-12 * 4.5e9) == pytest.approx((-2e-12 + 3e-12) * 4.5e9)
    # the transfer is flat, so every captured offset lands there
    assert inject.g(0.2) == pytest.approx(inject.g(-0.1))
    assert inject.captures(-0.2) and inject.captures(0.3)
    assert not inject.captures(-0.21) and not inject.captures(0.31)


def test_injection_drift_given(params):
    inject = params.injection(4e9, drift_s=2e-12)
    assert inject.g(inject.theta) == pytest.approx(inject.theta - 2e-12 / 0.25e-9)


def test_injection_shape_from_the_transfer(tmp_path):
    table = synthetic_table()
    # the error left rises by 0.1 UI for every UI the window started from
    table["path"]["4.0"]["transfer"] = [[x, 0.1 * x] for x in (-0.2, 0.0, 0.2)]
    inject = zmodel.load_params(table_file(tmp_path, table)).injection(4e9)
    assert inject.g(0.2) - inject.g(-0.2) == pytest.approx(0.04)
    assert inject.g(0.1) - inject.g(0.0) == pytest.approx(0.01)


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
    """A reference beyond the capture range is not injected: noedge, a
    time-out, and the ring is held to the time-out."""
    plant = zmodel.Plant(params.ring, params.injection(4e9), zmodel.Reference(start=0.0))
    plant.armed = T_REF - 0.35 * 0.25e-9        # reference 0.35 UI after A
    events = plant.advance(2 * T_REF, controls(inj_en=True))
    first = events.windows[0]
    assert first.noedge and first.timeout and not first.early
    assert events.fdiv[0] == pytest.approx(T_REF - 0.35 * 0.25e-9 + 0.5 * 0.25e-9)


UI = 0.25e-9
EARLY_W = -0.25                # W's rise about A, in UI


def bounded_injection(capture_lo=-0.6, timeout=0.4):
    """A window that leaves no error from W's rise on, and injects an
    earlier reference at W's rise."""
    rows = [(x, x - min(x - EARLY_W, 0.0)) for x in np.round(np.arange(-0.8, 0.31, 0.05), 3)]
    return zmodel.Injection(rows, capture_lo, 0.3, timeout, 0.0, 0.0)


@pytest.mark.parametrize("x, out_ui, timed_out", [(-0.5, EARLY_W, False), (-0.7, 0.4, True),
                                                   (-0.2, -0.2, False)])
def test_plant_early_reference(params, x, out_ui, timed_out):
    """A reference before W's rise is injected there, one before the early
    capture edge is not taken and the ring is held to the time-out."""
    plant = zmodel.Plant(params.ring, bounded_injection(), zmodel.Reference(start=0.0))
    plant.armed = T_REF - x * UI
    events = plant.advance(2 * T_REF, controls(inj_en=True))
    window = events.windows[0]
    assert (window.noedge, window.timeout) == (timed_out, timed_out)
    assert events.fdiv[0] == pytest.approx(T_REF + (out_ui - x) * UI, abs=1e-15)


def locked_run(params, injection, pulses, cycles=40, gap_at=20):
    reference = zmodel.Reference(start=0.0)
    plant = zmodel.Plant(params.ring, injection, reference)
    code = min(range(1024), key=lambda c: abs(params.ring.frequency(20, c) - 4e9))
    windows, gone = [], None
    for k in range(1, cycles + 1):
        if k == gap_at:
            gone = reference.leave_out(k * T_REF, pulses)
        windows += plant.advance(k * T_REF, controls(inj_en=True, fine=code, hold=k == 1)).windows
    return [w for w in windows if w.t_j > gone[0] - 0.5 * T_REF], gone


def test_plant_one_pulse_left_out(params):
    """The window without a reference times out and leaves the ring 0.4 UI
    late, the next reference is injected at W's rise, and the one after is
    a plain capture."""
    after, gone = locked_run(params, bounded_injection(), 1)
    assert [w.timeout for w in after[:4]] == [True, False, False, False]
    assert after[0].t_j == pytest.approx(gone[0] + 0.4 * UI, abs=0.05 * UI)
    assert after[1].x / UI == pytest.approx(-0.4, abs=0.03)
    assert after[2].x / UI == pytest.approx(-0.4 - EARLY_W, abs=0.03)
    assert not any(w.noedge for w in after[1:])
    assert all(abs(w.x) < 0.02 * UI for w in after[3:])


@pytest.mark.parametrize("capture_lo, recaptured", [(-0.85, True), (-0.6, False)])
def test_plant_two_pulses_left_out(params, capture_lo, recaptured):
    """Two time-outs leave the ring 0.8 UI late, which only a window that
    closes from -0.85 UI takes."""
    after, gone = locked_run(params, bounded_injection(capture_lo), 2)
    assert after[0].timeout and after[1].timeout
    assert after[2].x / UI == pytest.approx(-0.8, abs=0.03)
    assert after[2].timeout != recaptured
    assert all(w.timeout for w in after[3:]) != recaptured


# ── Logic model ───────────────────────────────────────────────────────────

def tracking_domain():
    ref = control.RefDomain()
    ref.ctrl = control.EN | control.INJ_EN | control.TRACK_EN
    ref.state, ref.track = "track", True
    return ref


def run_domain(ref, stream, start=0):
    """(noedge, tmo) a cycle, the fdiv count right and early alternating."""
    for count, (noedge, tmo) in enumerate(stream, start + 1):
        ref.clock(count, count, count % 2 == 0, noedge, tmo, set())
    return start + len(stream)


def locked_domain():
    ref = tracking_domain()
    count = run_domain(ref, [(False, False)] * 300)
    assert ref.status & control.LOCK and not ref.status & control.LOL
    return ref, count


def toggles(changes, tail=20):
    """noedge and tmo with a time-out in each cycle where changes is 1."""
    stream, level = [], False
    for change in changes + [0] * tail:
        level ^= bool(change)
        stream.append((bool(change), level))
    return stream


@pytest.mark.parametrize("changes, lol", [
    ([1, 1, 1], False),
    ([1, 1, 1, 1], True),
    ([1] + [0] * 49 + [1], True),
    ([1] + [0] * 299 + [1], False),
])
def test_logic_model_time_outs(changes, lol):
    ref, count = locked_domain()
    run_domain(ref, toggles(changes), count)
    assert bool(ref.status & control.LOL) == lol
    assert bool(ref.status & control.LOCK) != lol


def test_logic_model_noedge_held_is_one_miss():
    ref, count = locked_domain()
    count = run_domain(ref, [(True, True), (True, True), (True, True), (False, True)], count)
    assert ref.lock_missed == 1 and ref.status & control.LOCK
    count = run_domain(ref, [(True, True)] * 10, count)
    assert ref.lock_missed == 1 and not ref.status & control.LOL


def test_logic_model_first_sample_makes_no_time_out():
    ref = tracking_domain()
    run_domain(ref, [(False, True)])
    assert ref.timeout_run == 0
    run_domain(ref, [(False, False)], 1)
    assert ref.timeout_run == 1


def test_ki_and_preset_formulas():
    assert control.ki_for(92) == 96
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
    figures = runs.corner_figures(params, no_lock, notes)
    assert figures["lock_us"] >= 1e3
    assert figures["settle_us"] >= 1e3
    assert figures["limit_cycle_lsb"] >= 1e3
    assert any("norm_fail" in note for note in notes)
    # the deltas the model ran at are printed, each mode's own
    assert figures["model_delta_ps_3p5"] == pytest.approx(2.0)
    assert figures["model_delta_ps_4p0"] == pytest.approx(-1.0)
    assert figures["model_delta_ps_4p5"] == pytest.approx(3.0)


def test_runs_mode_without_path_fails(tmp_path):
    from model import runs

    table = synthetic_table()
    table["path"]["3.5"] = None
    params = zmodel.load_params(table_file(tmp_path, table), every_mode=False)
    def no_lock(bus, divsel):
        bus.read(control.STATUS)
        return "norm_fail", {}

    notes = []
    figures = runs.corner_figures(params, no_lock, notes)
    assert figures["lock_us"] >= 1e3 and figures["settle_us"] >= 1e3
    assert "model_delta_ps_3p5" not in figures
    assert any("3.5 GHz" in note for note in notes)


# ── Lock point ────────────────────────────────────────────────────────────

def carry_ring(tmp_path, extra=14e6):
    return zmodel.load_params(table_file(tmp_path, synthetic_table(carry_step=extra))).ring


def test_lock_point_known_answer(tmp_path):
    ring = carry_ring(tmp_path, extra=0.0)
    timed = range(0, 128, 4)
    assert ring.mid(20) == pytest.approx(4e9)
    target = ring_frequency(20, 600)
    assert zmodel.lock_point(ring, target, timed) == (20, 600)
    assert zmodel.lock_code(ring, 20, target) == pytest.approx(600.0)
    lower = ring_frequency(20, 300) + 0.3 * (ring_frequency(20, 301) - ring_frequency(20, 300))
    assert zmodel.lock_code(ring, 20, lower) == pytest.approx(300.3)
    assert zmodel.lock_point(ring, lower, timed) == (20, 300)
    # among every band, band 19 lies nearer at mid
    assert zmodel.lock_point(ring, target)[0] == 19


@pytest.mark.parametrize("share, code", [(0.3, 511), (0.7, 512)])
def test_lock_point_either_side_of_a_carry(tmp_path, share, code):
    """The carry step of 14 MHz is about 30 codes of frequency wide, so a target
    inside it falls on the nearer side of the carry."""
    ring = carry_ring(tmp_path)
    low, high = ring.frequency(20, 511), ring.frequency(20, 512)
    assert high - low > 20 * ring.lsb_hz(20)
    target = low + share * (high - low)
    assert zmodel.lock_point(ring, target, range(0, 128, 4)) == (20, code)
    assert zmodel.lock_code(ring, 20, target) == pytest.approx(511 + share)


@pytest.mark.parametrize("bands", [[16, 20, 24], [24, 20, 16]])
def test_lock_point_nearest_band_in_either_order(tmp_path, bands):
    ring = carry_ring(tmp_path)
    # between bands 20 (4.0 GHz) and 24 (3.75 GHz), nearer 24
    assert zmodel.nearest_band(ring, 3.8e9, bands) == 24
    assert zmodel.nearest_band(ring, 3.95e9, bands) == 20
    assert zmodel.lock_point(ring, 3.8e9, bands)[0] == 24


def test_lock_point_outside_the_fine_range_fails(tmp_path):
    ring = carry_ring(tmp_path)
    with pytest.raises(zmodel.ModelError, match="band 20"):
        zmodel.lock_code(ring, 20, 1.07 * ring_frequency(20, 512))
    with pytest.raises(zmodel.ModelError):
        zmodel.lock_point(ring, 4e9, [60])
