# ════════════════════════════════════════════════════════════════════════════
#  test_blocks.py         known answers for the block figures
# ════════════════════════════════════════════════════════════════════════════

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks                          # noqa: E402
from model.blocks import BlocksError, ParamsError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "blocks"
GHZ = 1e9


# ── Step frequency ────────────────────────────────────────────────────────

def test_step_frequency_uses_last_periods_of_the_step():
    # 4 GHz until 10 ns, then 5 GHz; the step from 10 to 14 ns reads 5 GHz
    slow = np.arange(0, 10e-9, 250e-12)
    fast = 10e-9 + 60e-12 + np.arange(0, 4e-9, 200e-12)
    edges = np.concatenate([slow, fast])
    assert blocks.step_frequency(edges, 10e-9, 14e-9, 4) == pytest.approx(5 * GHZ)
    assert blocks.step_frequency(edges, 0, 10e-9, 2) == pytest.approx(4 * GHZ)


def test_step_frequency_averages_alternate_periods():
    periods = np.tile([240e-12, 260e-12], 10)
    edges = np.concatenate([[0], np.cumsum(periods)])
    assert blocks.step_frequency(edges, 0, 1, 2) == pytest.approx(4 * GHZ)


def test_step_frequency_too_few_edges_fails():
    edges = np.arange(0, 1e-9, 250e-12)
    with pytest.raises(BlocksError, match="usable edges"):
        blocks.step_frequency(edges, 0, 1e-9, 4)


def test_step_frequency_odd_periods_fail():
    with pytest.raises(BlocksError, match="even"):
        blocks.step_frequency(np.arange(20) * 1e-10, 0, 1, 3)


# ── Band overlap and fine span ────────────────────────────────────────────

def ranges_from(lows, ratio=1.10, first=0):
    return {first + k: (low * GHZ, low * ratio * GHZ) for k, low in enumerate(lows)}


def test_overlap_known_answer():
    # 3.8-4.18 and 3.6-3.96 overlap by 0.16 over the smaller range 0.36
    ranges = {0: (3.8 * GHZ, 4.18 * GHZ), 1: (3.6 * GHZ, 3.96 * GHZ)}
    worst = blocks.band_overlap_pct(ranges)
    assert worst.value == pytest.approx(100 * 0.16 / 0.36)
    assert worst.key == 0


def test_overlap_gap_is_negative():
    ranges = {0: (4.0 * GHZ, 4.4 * GHZ), 1: (3.6 * GHZ, 3.9 * GHZ)}
    assert blocks.band_overlap_pct(ranges).value == pytest.approx(-100 * 0.1 / 0.3)


@pytest.mark.parametrize("weak", [0, 3])
def test_overlap_picks_the_worst_pair_in_either_order(weak):
    # 0.4 GHz ranges 0.2 GHz apart overlap by 50 %, the weak pair by 20 %
    ranges, low = {}, 4.3
    for band in range(5):
        ranges[band] = (low * GHZ, (low + 0.4) * GHZ)
        low -= 0.32 if band == weak else 0.2
    worst = blocks.band_overlap_pct(ranges)
    assert worst.key == weak
    assert worst.value == pytest.approx(20.0)


def test_overlap_ignores_bands_out_of_use():
    # band 0 lies above 4.5 GHz and band 3 below 3.5 GHz, both with gaps
    ranges = {0: (5.5 * GHZ, 6.0 * GHZ), 1: (4.2 * GHZ, 4.6 * GHZ),
              2: (3.9 * GHZ, 4.3 * GHZ), 3: (2.0 * GHZ, 2.2 * GHZ)}
    assert blocks.bands_in_use(ranges) == [1, 2]
    assert blocks.band_overlap_pct(ranges).value == pytest.approx(100 * 0.1 / 0.4)


def test_overlap_missing_band_fails():
    ranges = ranges_from([4.3, 4.1, 3.9, 3.7])
    del ranges[2]
    with pytest.raises(BlocksError, match="not measured"):
        blocks.band_overlap_pct(ranges)


def test_overlap_swapped_codes_fail():
    ranges = {0: (4.18 * GHZ, 3.8 * GHZ), 1: (3.6 * GHZ, 3.96 * GHZ)}
    with pytest.raises(BlocksError, match="not above"):
        blocks.band_overlap_pct(ranges)


def test_overlap_no_band_in_use_fails():
    with pytest.raises(BlocksError, match="no band"):
        blocks.band_overlap_pct({0: (5.0 * GHZ, 5.5 * GHZ), 1: (4.6 * GHZ, 4.9 * GHZ)})


def test_fine_span_known_answer():
    # +5 % above mid and -6 % below: the smaller side is 5 %
    worst = blocks.fine_span_pct({3: (3.76 * GHZ, 4.0 * GHZ, 4.2 * GHZ)})
    assert worst.value == pytest.approx(5.0)
    assert worst.key == 3
    low = blocks.fine_span_pct({3: (3.84 * GHZ, 4.0 * GHZ, 4.4 * GHZ)})
    assert low.value == pytest.approx(4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_fine_span_worst_band_in_either_order(order):
    wide = (3.6 * GHZ, 4.0 * GHZ, 4.4 * GHZ)
    narrow = (3.88 * GHZ, 4.0 * GHZ, 4.16 * GHZ)
    points = {1: wide, 2: narrow} if order == 1 else {1: narrow, 2: wide}
    worst = blocks.fine_span_pct(points)
    assert worst.value == pytest.approx(3.0)
    assert worst.key == (2 if order == 1 else 1)


def test_fine_span_bad_input_fails():
    with pytest.raises(BlocksError):
        blocks.fine_span_pct({})
    with pytest.raises(BlocksError):
        blocks.fine_span_pct({1: (3.6 * GHZ, float("nan"), 4.4 * GHZ)})


# ── DNL ───────────────────────────────────────────────────────────────────

def ideal(lsb=1.0, offset=10.0):
    codes = [0, 1023] + [c for k in blocks.CARRIES for c in (k, k + 1)]
    return {c: offset + lsb * c for c in codes}


def test_dnl_ideal_is_zero():
    assert all(v == pytest.approx(0, abs=1e-9) for v in blocks.dnl_lsb(ideal()).values())


def test_dnl_known_answer_and_sign():
    # LSB 2: a step of 3 at 511/512 is +0.5 LSB, a step of 1 at 767/768 is -0.5
    values = ideal(lsb=2.0)
    for code in values:
        values[code] += (1.0 if code >= 512 else 0.0) - (1.0 if code >= 768 else 0.0)
    dnl = blocks.dnl_lsb(values)
    assert dnl[511] == pytest.approx(0.5)
    assert dnl[767] == pytest.approx(-0.5)
    assert dnl[127] == pytest.approx(0.0, abs=1e-9)
    assert dnl[255] == pytest.approx(0.0, abs=1e-9)


def test_dnl_falling_quantity_fails():
    falling = {c: -v for c, v in ideal().items()}
    with pytest.raises(BlocksError, match="not positive"):
        blocks.dnl_lsb(falling)


def test_dnl_missing_code_fails():
    values = ideal()
    del values[256]
    with pytest.raises(BlocksError, match="256"):
        blocks.dnl_lsb(values)


@pytest.mark.parametrize("values, expected", [
    ({1: 0.2, 2: -0.7, 3: 0.5}, (-0.7, 2)),
    ({1: -0.2, 2: 0.7, 3: -0.5}, (0.7, 2)),
    ([0.1, 0.3], (0.3, 1)),
    ([0.3, 0.1], (0.3, 0)),
])
def test_worst_magnitude_keeps_sign(values, expected):
    worst = blocks.worst_magnitude(values)
    assert (worst.value, worst.key) == expected


def test_worst_magnitude_bad_input_fails():
    with pytest.raises(BlocksError):
        blocks.worst_magnitude([])
    with pytest.raises(BlocksError):
        blocks.worst_magnitude([0.1, float("nan")])


# ── Statistics over seeds ─────────────────────────────────────────────────

def test_seed_stats_known_answer():
    stats = blocks.seed_stats([49.0, 51.0, 50.0, 52.0])
    assert stats.minimum == 49.0 and stats.maximum == 52.0
    assert stats.mean == pytest.approx(50.5)
    assert stats.sigma == pytest.approx(np.sqrt(5.0 / 3.0))


def test_seed_stats_order_free():
    assert blocks.seed_stats([3.0, 1.0, 2.0]) == blocks.seed_stats([1.0, 2.0, 3.0])


def test_duty_outside_range_fails():
    with pytest.raises(BlocksError):
        blocks.duty_stats([50.0, 101.0])
    with pytest.raises(BlocksError):
        blocks.duty_stats([50.0])
    with pytest.raises(BlocksError):
        blocks.duty_stats([50.0, float("nan")])


def test_duty_extremes_take_either_output():
    ckn_low = {("ckp", 11, 1): 52.9, ("ckn", 11, 1): 44.2, ("ckp", 40, 2): 54.1,
               ("ckn", 40, 2): 46.0}
    low, high = blocks.duty_extremes(ckn_low)
    assert low == (44.2, ("ckn", 11, 1)) and high == (54.1, ("ckp", 40, 2))
    ckp_low = {("ckp", 11, 1): 44.2, ("ckn", 11, 1): 52.9, ("ckp", 40, 2): 46.0,
               ("ckn", 40, 2): 54.1}
    low, high = blocks.duty_extremes(ckp_low)
    assert low == (44.2, ("ckp", 11, 1)) and high == (54.1, ("ckn", 40, 2))


def test_duty_extremes_refuse_bad_values():
    with pytest.raises(BlocksError):
        blocks.duty_extremes({})
    with pytest.raises(BlocksError):
        blocks.duty_extremes({("ckp", 11, 1): 50.0, ("ckn", 11, 1): float("nan")})
    with pytest.raises(BlocksError):
        blocks.duty_extremes({("ckp", 11, 1): 50.0, ("ckn", 11, 1): 100.0})
    with pytest.raises(ValueError):
        blocks.duty_extremes({("ckp", 11, 1): "garbled"})


def test_delta_sign():
    # theta 1 ps, J path 3 ps slower than A: delta = +4 ps
    assert blocks.delta_s(1e-12, 20e-12, 17e-12) == pytest.approx(4e-12)
    assert blocks.delta_s(1e-12, 17e-12, 20e-12) == pytest.approx(-2e-12)


# ── Parameter table ───────────────────────────────────────────────────────

def test_params_round_trip(tmp_path):
    path = tmp_path / "params.json"
    table = json.loads((CASES / "params.json").read_text())
    blocks.write_params(path, table)
    assert blocks.read_params(path) == table


def test_params_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError, match="no such file"):
        blocks.read_params(tmp_path / "params.json")


@pytest.mark.parametrize("name, message", [
    ("garbled.json", "not JSON"), ("missing_key.json", "carry_band"),
    ("bad_point.json", "f_hz"), ("bad_g.json", "g_table row 1"),
    ("not_measured.json", "'injection' was not measured"),
    ("path_missing.json", "no 'path'"), ("path_mode_missing.json", "exactly the modes"),
    ("path_not_measured.json", "path 3.5 was not measured"),
    ("path_garbled.json", "4.0 transfer point 1"), ("path_no_delta.json", "no 'delta_s'"),
    ("path_bad_number.json", "4.5 delta_s"), ("old_format.json", "format 1"),
])
def test_params_garbled_fails(name, message):
    with pytest.raises(ParamsError, match=message):
        blocks.read_params(CASES / name)


def test_params_part_not_run_reads_when_not_required():
    table = blocks.read_params(CASES / "not_measured.json", required=("ring",))
    assert table["injection"] is None
    table = blocks.read_params(CASES / "path_not_measured.json", required=("ring",))
    assert table["path"]["3.5"] is None and table["path"]["4.0"]["band"] == 24


def test_params_path_read_back():
    path = blocks.read_params(CASES / "params.json")["path"]
    assert path["4.0"]["delta_s"] == -1.2e-12
    assert path["4.5"]["transfer"][0] == [-0.17, 0.04]


def test_params_path_unknown_field_fails(tmp_path):
    table = json.loads((CASES / "params.json").read_text())
    table["path"]["4.0"]["delta_ps"] = -1.2
    path = tmp_path / "params.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ParamsError, match="unknown field 'delta_ps'"):
        blocks.read_params(path)


# ── Injection-path figures ────────────────────────────────────────────────

PATH_FIGURES = {"band": 32, "code": 475, "f_free_ghz": 4.0, "delta_ps": -1.241,
                "theta_ps": 3.822, "theta_res_ps": 0.5596, "injected_ps": 1.3,
                "a_shift_ps": -0.8888, "rest_ps": -0.8301, "timeout_ui": 0.583,
                "drift_ps": -0.8933, "cpu_minutes": 7.07}
PATH_POINTS = [(0.0803, 0.0115), (-0.1542, 0.034), (0.2136, 0.023)]


def test_path_entry_units_and_signs():
    entry = blocks.path_entry(PATH_FIGURES, PATH_POINTS)
    assert entry["delta_s"] == pytest.approx(-1.241e-12)
    assert entry["theta_s"] == pytest.approx(3.822e-12)
    assert entry["a_shift_s"] == pytest.approx(-0.8888e-12)
    assert entry["f_free_hz"] == pytest.approx(4.0e9)
    assert entry["timeout_ui"] == pytest.approx(0.583)
    assert entry["transfer"] == [[0.0803, 0.0115], [-0.1542, 0.034], [0.2136, 0.023]]
    assert (entry["band"], entry["code"]) == (32, 475)
    assert "out_less_rep_s" not in entry


def test_path_entry_missing_or_garbled_fails():
    figures = dict(PATH_FIGURES)
    del figures["delta_ps"]
    with pytest.raises(ParamsError, match="delta_ps"):
        blocks.path_entry(figures, PATH_POINTS)
    with pytest.raises(ParamsError, match="not a finite number"):
        blocks.path_entry({**PATH_FIGURES, "theta_ps": float("nan")}, PATH_POINTS)
    with pytest.raises(ParamsError, match="two points"):
        blocks.path_entry(PATH_FIGURES, PATH_POINTS[:1])
    with pytest.raises(ParamsError):
        blocks.path_entry(PATH_FIGURES, [(0.1,), (0.2, 0.3)])


# ── Other benches' output ─────────────────────────────────────────────────

def test_script_figures_known_answer():
    values = blocks.script_figures((CASES / "script.out").read_text())
    assert values == {"fmax_ghz_4p0": 6.1, "fmax_ghz": 5.83, "min_phase_ui": 0.12,
                      "margin_ui": 0.03}


@pytest.mark.parametrize("text", ["a = 1\na = 2\n", "a = nan\n", "a = 1.2.3\n"])
def test_script_figures_garbled_fails(text):
    with pytest.raises(BlocksError):
        blocks.script_figures(text)


def test_transfer_sorted_and_without_the_missing_edge():
    rows = blocks.read_transfer(CASES / "transfer.csv")
    assert rows == [[-0.2, -0.08], [0.0, 0.0], [0.1, 0.04]]


@pytest.mark.parametrize("name", ["transfer_garbled.csv", "absent.csv", "script.out"])
def test_transfer_garbled_fails(name):
    with pytest.raises(BlocksError):
        blocks.read_transfer(CASES / name)


# ── Waveform files ────────────────────────────────────────────────────────

def test_repeated_times_keep_the_last_row():
    text = "time v(a)\n1e-9 0.1\n2e-9 0.2\n2e-9 0.3\n2e-9 0.4\n3e-9 0.5\n"
    assert blocks.drop_repeated_times(text) == "time v(a)\n1e-9 0.1\n2e-9 0.4\n3e-9 0.5\n"


def test_distinct_times_unchanged():
    text = "time v(a)\n1e-9 0.1\n2e-9 0.2\n"
    assert blocks.drop_repeated_times(text) == text


# ── Code from a free run ──────────────────────────────────────────────────

@pytest.mark.parametrize("points", [[(481, 3.4872e9), (545, 3.5200e9)],
                                    [(545, 3.5200e9), (481, 3.4872e9)]])
def test_code_for_known_answer_in_either_order(points):
    # 0.0328 GHz over 64 codes; 3.5 GHz lies 25 codes above 481
    assert blocks.code_for(points, 3.5e9) == 506
    assert blocks.code_for(points, 3.4872e9) == 481
    assert blocks.code_for(points, 3.4800e9) == 467


@pytest.mark.parametrize("points, target", [
    ([(481, 3.52e9), (545, 3.48e9)], 3.5e9),
    ([(481, 3.5e9), (481, 3.6e9)], 3.5e9),
    ([(481, float("nan")), (545, 3.6e9)], 3.5e9),
    ([(481, 3.4872e9), (545, 3.5200e9)], 4.5e9),
])
def test_code_for_bad_points_fail(points, target):
    with pytest.raises(BlocksError):
        blocks.code_for(points, target)
