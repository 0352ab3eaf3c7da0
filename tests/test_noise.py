# ════════════════════════════════════════════════════════════════════════════
#  test_noise.py          jitter estimate: integration, shaping and ISF
# ════════════════════════════════════════════════════════════════════════════
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import phasenoise as pn                # noqa: E402
from noise import noise as bench                  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
F_OUT = 4e9
F_REF = 250e6


# ── Integration ───────────────────────────────────────────────────────────

def test_flat_floor_integrates_to_its_closed_form():
    f = np.logspace(3, 9, 7)
    s_x = pn.dbc_to_time_psd(np.full(len(f), -150.0), F_OUT)
    sigma = pn.rms_jitter(f, s_x, 10e3, 100e6)
    # sigma_phi^2 = 2 * L * (f_hi - f_lo)
    expected = math.sqrt(2 * 1e-15 * (100e6 - 10e3)) / (2 * math.pi * F_OUT)
    assert sigma == pytest.approx(expected, rel=1e-9)
    assert sigma * 1e15 == pytest.approx(17.79, abs=0.01)


def test_slope_of_one_over_f_squared_integrates_to_its_closed_form():
    f = np.logspace(3, 9, 5)
    l_dbc = -100 - 20 * np.log10(f / 1e6)
    sigma = pn.rms_jitter(f, pn.dbc_to_time_psd(l_dbc, F_OUT), 10e3, 100e6)
    expected = math.sqrt(2 * 1e-10 * 1e12 * (1 / 10e3 - 1 / 100e6)) / (2 * math.pi * F_OUT)
    assert sigma == pytest.approx(expected, rel=1e-9)
    assert sigma * 1e12 == pytest.approx(5.627, abs=0.001)


def test_dbc_and_time_psd_are_inverse():
    s_x = pn.dbc_to_time_psd(-123.0, 3.5e9)
    assert pn.time_psd_to_dbc(s_x, 3.5e9) == pytest.approx(-123.0)


def test_integration_fails_outside_its_grid_or_on_garbled_input():
    f = np.logspace(4, 8, 5)
    with pytest.raises(pn.NoiseError):
        pn.integrate(f, np.ones(5), 1e3, 1e8)
    with pytest.raises(pn.NoiseError):
        pn.integrate(f, np.array([1, 1, np.nan, 1, 1]), 1e4, 1e8)
    with pytest.raises(pn.NoiseError):
        pn.integrate(f, np.ones(4), 1e4, 1e8)
    with pytest.raises(pn.NoiseError):
        pn.integrate(f[::-1], np.ones(5), 1e4, 1e8)
    with pytest.raises(pn.NoiseError):
        pn.integrate(f, -np.ones(5), 1e4, 1e8)


def test_folding_of_a_band_limited_white_process():
    grid = np.logspace(3, 10, 71)
    level = 1e-30
    s = np.where(grid <= 1e9, level, level * 1e-12)
    f = np.array([1e6, 50e6])
    # everything up to 1 GHz lands in 0 to f_ref/2, 2*f_top/f_ref deep
    assert pn.folded(f, grid, s, F_REF, f_top=1e9) == pytest.approx(
        level * 2 * 1e9 / F_REF, rel=0.02)


# ── Injection shaping ─────────────────────────────────────────────────────

def test_full_injection_removes_the_ring_and_passes_the_reference():
    f = np.logspace(4, 8, 9)
    ring, ref = pn.injection_shaping(f, 1.0, F_REF)
    assert np.allclose(ring, 0.0)
    assert np.allclose(ref, 1.0)


def test_no_injection_passes_the_ring_and_removes_the_reference():
    f = np.logspace(4, 8, 9)
    ring, ref = pn.injection_shaping(f, 0.0, F_REF)
    assert np.allclose(ring, 1.0)
    assert np.allclose(ref, 0.0)


def test_half_injection_at_a_quarter_and_a_half_of_the_reference():
    # z^-1 = -j: |0.5(1 + j)|^2 / |1 + 0.5j|^2 = 0.5/1.25, and 0.25/1.25
    ring, ref = pn.injection_shaping(np.array([F_REF / 4, F_REF / 2]), 0.5, F_REF)
    assert ring == pytest.approx([0.4, 4 / 9])
    assert ref == pytest.approx([0.2, 1 / 9])


def test_ring_noise_is_high_passed_and_reference_low_passed():
    ring, ref = pn.injection_shaping(np.array([1e4, 1e6, 1e8]), 0.9, F_REF)
    assert ring[0] < 1e-6 and ring[0] < ring[1] < ring[2]
    assert ref[0] == pytest.approx(1.0, rel=1e-6) and ref[2] < ref[0]


def test_share_from_a_transfer_with_a_known_slope():
    x = np.linspace(-0.01, 0.03, 8)
    transfer = [(v, 0.1 * v + 0.01) for v in x] + [(0.2, 0.02), (-0.13, 0.03)]
    assert pn.injection_share(transfer, 0.015) == pytest.approx(0.9)
    steep = [(v, 0.5 * v) for v in x]
    assert pn.injection_share(steep, 0.015) == pytest.approx(0.5)


def test_share_fails_on_too_few_or_garbled_points():
    with pytest.raises(pn.NoiseError):
        pn.injection_share([(0.2, 0.02), (0.0, 0.0)], 0.0)
    with pytest.raises(pn.NoiseError):
        pn.injection_share([(0.0, "x"), (0.01, 0.0), (0.02, 0.0)], 0.0)
    with pytest.raises(pn.NoiseError):
        pn.injection_share([(0.0, 0.0), (0.01, 0.03), (0.02, 0.06)], 0.0)


# ── ISF read-out ──────────────────────────────────────────────────────────

def synthetic_edges(shifts, period=250e-12, cycles=40, drift=2e-16):
    """Ten crossing classes of a ring whose period creeps up, with each kick
    moving every later crossing by its shift."""
    kicks = np.array([(4.33 + 1.5 * k) * period for k in range(len(shifts))])
    classes = []
    for number in range(10):
        n = np.arange(cycles)
        t = 0.1 * number * period + n * period + drift * n ** 2
        for kick, shift in zip(kicks, shifts):
            t = t + np.where(t > kick, shift, 0.0)
        classes.append(t)
    return classes, kicks


def test_isf_read_out_recovers_shifts_of_either_sign():
    shifts = [0.5e-12, -0.3e-12, 0.0, 0.12e-12, -0.8e-12, 0.05e-12]
    classes, kicks = synthetic_edges(shifts)
    found = pn.kick_shifts(classes, kicks, settle=0.1e-12)
    assert found == pytest.approx(shifts, abs=1e-16)


def test_isf_read_out_sees_a_swapped_sign():
    classes, kicks = synthetic_edges([0.4e-12, -0.4e-12])
    found = pn.kick_shifts(classes, kicks, settle=0.1e-12)
    assert found[0] > 0 > found[1]


def test_isf_read_out_leaves_out_the_crossings_of_the_recovery():
    period = 250e-12
    classes, kicks = synthetic_edges([0.5e-12])
    # a crossing just after the kick that had not yet moved
    spoiled = [c.copy() for c in classes]
    for c in spoiled:
        near = np.flatnonzero((c > kicks[0]) & (c < kicks[0] + 0.3 * period))
        c[near] -= 0.5e-12
    found = pn.kick_shifts(spoiled, kicks, settle=0.3 * period)
    assert found == pytest.approx([0.5e-12], abs=1e-16)


def test_isf_read_out_fails_without_crossings_after_a_kick():
    classes, kicks = synthetic_edges([0.5e-12, 0.2e-12])
    late = np.append(kicks, max(c[-1] for c in classes) + 1e-12)
    with pytest.raises(pn.NoiseError):
        pn.kick_shifts(classes, late, settle=0.1e-12)
    with pytest.raises(pn.NoiseError):
        pn.kick_shifts([c[:0] for c in classes], kicks, settle=0.1e-12)
    broken = [c.copy() for c in classes]
    broken[3][5] = np.nan
    with pytest.raises(pn.NoiseError):
        pn.kick_shifts(broken, kicks, settle=0.1e-12)


def test_cycle_phase_and_periodic_interpolation():
    rises = np.arange(5) * 250e-12
    assert pn.cycle_phase([260e-12, 437.5e-12], rises) == pytest.approx([0.04, 0.75])
    with pytest.raises(pn.NoiseError):
        pn.cycle_phase([2e-9], rises)
    xs, hs = np.array([0.1, 0.5, 0.9]), np.array([1.0, 3.0, 1.0])
    assert pn.periodic_interp([0.0, 0.3, 1.3], xs, hs) == pytest.approx([1.0, 2.0, 2.0])


# ── Ring, FM and edge sources ─────────────────────────────────────────────

def test_white_node_noise_with_a_flat_isf():
    f = np.array([1e5, 1e6])
    h = {"p0": np.full(8, 2e10)}
    total, white, slow = pn.ring_time_psd(f, h, {"p0": np.full(8, 1e-24)}, [])
    assert total == pytest.approx(4e20 * 1e-24 / (2 * math.pi * f) ** 2)
    assert np.all(slow == 0)


def test_slow_noise_cancels_over_an_isf_of_both_signs_and_adds_over_one_sign():
    f = np.array([1e5])
    sign = np.array([1.0] * 4 + [-1.0] * 4)
    spectrum = np.full((8, 1), 1e-22)
    white = {"p0": np.zeros(8)}
    _, _, both = pn.ring_time_psd(f, {"p0": 3e10 * sign}, white, [("p0", spectrum)])
    _, _, one = pn.ring_time_psd(f, {"p0": np.full(8, 3e10)}, white, [("p0", spectrum)])
    assert both == pytest.approx([0.0], abs=1e-40)
    assert one == pytest.approx(9e20 * 1e-22 / (2 * math.pi * f) ** 2)


def test_fm_noise_of_a_current():
    f = np.array([1e4, 1e6])
    s_x = pn.fm_time_psd(f, np.full(2, 1e-24), 2e4)
    assert s_x == pytest.approx(4e8 * 1e-24 / (2 * math.pi * f) ** 2)


def test_edge_noise_over_its_slope():
    grid = np.logspace(4, 10, 13)
    level, sigma = pn.edge_time_psd([1e6], grid, np.full(13, 1e-14), 2e10, F_REF)
    assert sigma == pytest.approx(math.sqrt(1e-14 * (1e10 - 1e4)) / 2e10)
    assert level[0] == pytest.approx(sigma ** 2 / (F_REF / 2))
    with pytest.raises(pn.NoiseError):
        pn.edge_time_psd([1e6], grid, np.full(13, 1e-14), 0.0, F_REF)


# ── Bench inputs ──────────────────────────────────────────────────────────

def test_noise_table_reads_and_garbled_tables_fail():
    table = bench.read_table(CASES / "noise_good.txt")
    assert table["onoise_spectrum"][1] == pytest.approx(2.0e-13)
    for name in ("noise_garbled.txt", "noise_short.txt", "missing.txt"):
        with pytest.raises(bench.NoiseBenchError):
            bench.read_table(CASES / name)


def test_fm_sensitivity_needs_the_band_codes_and_a_rising_dac():
    ring = [{"band": 30, "code": c, "f_hz": f}
            for c, f in ((0, 3.8e9), (512, 4.0e9), (1023, 4.2e9))]
    current = {0: -6e-6, 512: 0.0, 1023: 6e-6}
    assert bench.fm_sensitivity(ring, 30, 700, current) == pytest.approx(
        math.log(4.2 / 4.0) / 6e-6)
    with pytest.raises(bench.NoiseBenchError):
        bench.fm_sensitivity(ring, 31, 700, current)
    with pytest.raises(bench.NoiseBenchError):
        bench.fm_sensitivity(ring, 30, 700, {0: 0.0, 512: 0.0, 1023: -1e-6})


def test_printed_value_must_appear_once():
    assert bench.printed("i(vm_c0) = -6.5e-06\n", "i(vm_c0)") == -6.5e-06
    with pytest.raises(bench.NoiseBenchError):
        bench.printed("i(vm_c1) = 1\n", "i(vm_c0)")


def test_kick_plan_walks_each_node_through_the_cycle():
    points = {"4.0": (33, 577, 4.0e9), "3.5": (42, 512, 3.5e9), "4.5": (25, 534, 4.5e9)}
    steps, kicks, segments = bench.kick_plan(points, 7e-9)
    assert len(steps) == 4
    for mode in bench.MODES:
        start, stop, period = segments[mode]
        own = [k for k in kicks if k[4] == mode and not k[3]]
        assert len(own) == bench.KICKS
        for node in bench.KICK_NODES:
            times = np.array([k[0] for k in own if k[1] == node])
            phases = ((times - times[0]) / period + 1e-9) % 1.0
            assert np.allclose(np.sort(phases), np.arange(bench.KICKS // 2) / (bench.KICKS // 2))
        assert all(start < k[0] < stop for k in kicks if k[4] == mode)
    assert sum(k[3] for k in kicks) == bench.DOUBLED


def test_part_fails_without_every_mode_measured():
    table = {"ring": [{"band": 30, "code": 0, "f_hz": 4e9}],
             "path": {"3.5": None, "4.0": {"band": 30}, "4.5": None}}
    with pytest.raises(bench.NoiseBenchError, match="3.5, 4.5"):
        bench.run_noise(None, None, table, CASES, 0.7)
    with pytest.raises(bench.NoiseBenchError):
        bench.run_noise(None, None, {"ring": None, "path": None}, CASES, 0.7)


def test_kick_source_carries_its_charge_into_the_node():
    kicks = [(1e-9, "p0", 100e-18, False, "4.0"), (2e-9, "p2", 200e-18, True, "4.0")]
    lines = bench.kick_sources(kicks)
    charge = {}
    for line in lines:
        name, plus, minus, text = line.split(None, 3)
        # current from ground into the node
        assert plus == "0" and minus.startswith("xcore.")
        values = np.array(text[4:-1].split(), dtype=float).reshape(-1, 2)
        charge[minus] = np.trapezoid(values[:, 1], values[:, 0])
    assert charge == pytest.approx({"xcore.p0": 100e-18, "xcore.p2": 200e-18}, rel=1e-9)


def write_path_waves(folder, vdd=0.7):
    """J rising at 1, 5, 9, 13 and 17 ns; p0 falling 10 ps after each in
    20 ps and rising in 5 ps between them."""
    t = np.arange(0, 20e-9, 1e-12)
    j = np.zeros_like(t)
    p0 = np.full_like(t, vdd)
    for k, start in enumerate(np.arange(1e-9, 20e-9, 4e-9)):
        j += vdd * np.clip((t - start) / 10e-12, 0, 1) - vdd * np.clip((t - start - 2e-9) / 10e-12, 0, 1)
        fall = start + 10e-12
        p0 -= vdd * np.clip((t - fall) / 20e-12, 0, 1)
        p0 += vdd * np.clip((t - fall - 1e-9) / 5e-12, 0, 1)
    folder.mkdir(parents=True)
    rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, j, p0))
    (folder / "waves.txt").write_text("time v(xcore.j) v(xcore.p0)\n" + rows + "\n")


def test_injected_slope_is_the_falling_p0_edge_after_j(tmp_path):
    write_path_waves(tmp_path / "mode4.0")
    slope = bench.injected_slope(tmp_path / "mode4.0", 0.7)
    assert slope == pytest.approx(0.7 / 20e-12, rel=1e-6)
    with pytest.raises(bench.NoiseBenchError):
        bench.injected_slope(tmp_path / "mode3.5", 0.7)


# ── Held points read three times ──────────────────────────────────────────

def write_read(path, white, spike=1.0):
    f = np.array([1e3, 1e6, 1e9])
    with open(path, "w") as handle:
        handle.write("frequency onoise_spectrum onoise_n.xring.xinj.npj\n")
        for x in f:
            handle.write(f"{x:.6e} {white * spike:.6e} {0.5 * white * spike:.6e}\n")
    return path


@pytest.mark.parametrize("spiked", [0, 1, 2])
def test_median_leaves_out_a_singular_read(tmp_path, spiked):
    # two reads beside each other and one at a singular bias, 650 times larger
    whites = [6.29e-12, 6.30e-12, 6.28e-12]
    paths = [write_read(tmp_path / f"r{k}.txt", w, 650.0 if k == spiked else 1.0)
             for k, w in enumerate(whites)]
    table = bench.median_table(paths)
    sane = sorted(w for k, w in enumerate(whites) if k != spiked)
    # the median of one spike and two sane reads is the larger sane read
    assert table["onoise_spectrum"][1] == pytest.approx(sane[1], rel=1e-6)
    assert table["onoise_n.xring.xinj.npj"][1] == pytest.approx(0.5 * table["onoise_spectrum"][1])


def test_median_of_equal_reads_is_the_read(tmp_path):
    paths = [write_read(tmp_path / f"r{k}.txt", 6.3e-12) for k in range(3)]
    assert bench.median_table(paths)["onoise_spectrum"] == pytest.approx([6.3e-12] * 3)


def test_median_needs_three_reads(tmp_path):
    paths = [write_read(tmp_path / f"r{k}.txt", 6.3e-12) for k in range(2)]
    with pytest.raises(bench.NoiseBenchError):
        bench.median_table(paths)
    with pytest.raises(bench.NoiseBenchError):
        bench.median_table(paths + [tmp_path / "missing.txt"])


def test_median_needs_matching_columns(tmp_path):
    paths = [write_read(tmp_path / f"r{k}.txt", 6.3e-12) for k in range(3)]
    paths[2].write_text("frequency onoise_spectrum\n1e3 1e-12\n1e6 1e-12\n1e9 1e-12\n")
    with pytest.raises(bench.NoiseBenchError):
        bench.median_table(paths)
