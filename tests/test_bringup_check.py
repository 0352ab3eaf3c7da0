# ════════════════════════════════════════════════════════════════════════════
#  test_bringup_check.py  table and ring steps of the bring-up check
# ════════════════════════════════════════════════════════════════════════════

import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, zmodel                  # noqa: E402

# The blocks bench imports injpath and noise as plain modules, which would
# shadow the packages of those names in later tests, so the bench's modules
# and path entries are dropped again once the check is loaded.
_path, _modules = list(sys.path), set(sys.modules)
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import bringup                                    # noqa: E402
sys.path[:] = _path
for _name in set(sys.modules) - _modules:
    if str(getattr(sys.modules[_name], "__file__", "")).startswith(str(ROOT / "benches")):
        del sys.modules[_name]

CASES = ROOT / "tests" / "cases" / "model"
GHZ = 1e9

# mode bands of the committed tables, by N
BANDS = {"tt": {14: 45, 16: 35, 18: 27},
         "ss": {14: 23, 16: 17, 18: 12},
         "ff": {14: 87, 16: 71, 18: 58}}


def table(corner="tt"):
    return json.loads((CASES / f"params_{corner}.json").read_text())


def written(tmp_path, data, name="params.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


# ── Committed table ───────────────────────────────────────────────────────

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_tables_give_the_mode_bands(corner):
    committed = bringup.committed_table(CASES / f"params_{corner}.json", corner)
    bands, _ = bringup.mode_bands(committed)
    assert bands == BANDS[corner]


def test_mode_band_is_nearest_at_fine_mid():
    ring = [{"band": b, "code": c, "f_hz": f * GHZ}
            for b, f in [(0, 5.0), (10, 4.6), (20, 4.1), (30, 3.6), (40, 3.2)]
            for c in (512,)]
    ring += [{"band": 20, "code": c, "f_hz": f * GHZ} for c, f in [(0, 3.9), (1023, 4.3)]]
    data = {"ring": ring, "carry_band": 20, "bands": [0, 10, 20, 30, 40]}
    bands, _ = bringup.mode_bands(data)
    assert bands == {14: 30, 16: 20, 18: 10}


def test_wrong_corner_fails(tmp_path):
    path = written(tmp_path, table("ss"))
    with pytest.raises(bringup.CheckError, match="corner ss, not tt"):
        bringup.committed_table(path, "tt")


def test_table_without_source_fails(tmp_path):
    data = table()
    del data["source"]
    with pytest.raises(bringup.CheckError, match="no source"):
        bringup.committed_table(written(tmp_path, data), "tt")
    data["source"] = " "
    with pytest.raises(bringup.CheckError, match="no source"):
        bringup.committed_table(written(tmp_path, data), "tt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(table())[:-40])
    with pytest.raises(blocks.ParamsError, match="not JSON"):
        bringup.committed_table(path, "tt")


@pytest.mark.parametrize("part", ["ring", "injection", "path", "dac_dnl_lsb"])
def test_table_missing_a_part_fails(tmp_path, part):
    data = table()
    data[part] = None
    with pytest.raises(blocks.ParamsError, match="was not measured"):
        bringup.committed_table(written(tmp_path, data), "tt")


def test_table_missing_a_mode_fails(tmp_path):
    data = table()
    data["path"]["4.5"] = None
    with pytest.raises(blocks.ParamsError, match="path 4.5 was not measured"):
        bringup.committed_table(written(tmp_path, data), "tt")


def test_modes_in_one_band_fail():
    ring = [{"band": b, "code": 512, "f_hz": f * GHZ} for b, f in [(10, 8.0), (20, 2.0)]]
    ring += [{"band": 10, "code": c, "f_hz": f * GHZ} for c, f in [(0, 7.8), (1023, 8.2)]]
    with pytest.raises(bringup.CheckError, match="share a band"):
        bringup.mode_bands({"ring": ring, "carry_band": 10, "bands": [10, 20]})


# ── Ring steps ────────────────────────────────────────────────────────────

def test_ring_steps_cover_each_point_once():
    steps = bringup.ring_steps(BANDS["tt"], lambda b, c: 4 * GHZ)
    timed = [(b, c) for b, c, _ in steps[1:]]
    assert steps[0][:2] == timed[0] == (0, 512)
    assert timed[-1] == (127, 512)
    assert sorted(timed) == sorted({(b, c) for b in (27, 35, 45) for c in (0, 512, 1023)}
                                   | {(0, 512), (127, 512)})


def test_ring_steps_move_the_dac_at_most_half_range():
    steps = bringup.ring_steps(BANDS["ff"], lambda b, c: 4 * GHZ)
    codes = [c for _, c, _ in steps]
    assert max(abs(b - a) for a, b in zip(codes, codes[1:])) <= 512


def test_ring_step_length_follows_the_guess():
    steps = bringup.ring_steps(BANDS["tt"], lambda b, c: (2 if b == 127 else 4) * GHZ)
    assert steps[0][2] == bringup.bench.T_START
    assert steps[-1][2] == pytest.approx(2 * steps[1][2])


# ── Model table ───────────────────────────────────────────────────────────

def test_run_table_loads_with_this_runs_ring(tmp_path):
    committed = table()
    points = {(b, c): 4 * GHZ * (1 + (c - 512) / 1e4) * (1 - (b - 35) / 100)
              for b in (27, 35, 45) for c in (0, 512, 1023)}
    points.update({(0, 512): 6 * GHZ, (127, 512): 2.5 * GHZ})
    data = bringup.run_table(points, BANDS["tt"], committed, "tt", "params_tt.json")
    assert data["carry_band"] == 35 and data["bands"] == [27, 35, 45]
    assert "params_tt.json" in data["source"]
    path = tmp_path / "params.json"
    blocks.write_params(path, data)
    params = zmodel.load_params(path)
    assert params.ring.frequency(35, 512) == pytest.approx(4 * GHZ)
    assert params.ring.mid(127) == pytest.approx(2.5 * GHZ)
    assert set(params.paths) == {14, 16, 18}


def test_run_table_leaves_the_committed_table_alone():
    committed = table()
    before = copy.deepcopy(committed)
    bringup.run_table({(35, 512): 4 * GHZ}, BANDS["tt"], committed, "tt", "params_tt.json")
    assert committed == before
