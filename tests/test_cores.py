# ════════════════════════════════════════════════════════════════════════════
#  test_cores.py          the benches' pool of cores
# ════════════════════════════════════════════════════════════════════════════

import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spicerun                               # noqa: E402


def test_a_full_pool_holds_the_next_run_until_a_core_is_released(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "CORES", 2)
    monkeypatch.setattr(spicerun, "CORE_DIR", tmp_path)
    first = spicerun.Core().acquire()
    second = spicerun.Core().acquire()
    got = threading.Event()

    def third():
        with spicerun.Core():
            got.set()

    waiter = threading.Thread(target=third)
    waiter.start()
    assert not got.wait(1.5)            # both cores held: the third run waits
    second.release()
    assert got.wait(5)                  # one released: it runs
    waiter.join(5)
    first.release()
    assert sorted(p.name for p in tmp_path.iterdir()) == ["core0", "core1"]


def test_a_released_core_is_taken_again(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "CORES", 1)
    monkeypatch.setattr(spicerun, "CORE_DIR", tmp_path)
    for _ in range(3):
        with spicerun.Core():
            pass
