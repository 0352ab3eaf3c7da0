# ════════════════════════════════════════════════════════════════════════════
#  test_cores.py          the benches' pool of cores
# ════════════════════════════════════════════════════════════════════════════

import sys
import threading
import time
from pathlib import Path

import pytest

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
    assert sorted(p.name for p in tmp_path.iterdir()) == ["core0", "core1", "queue"]
    assert list((tmp_path / "queue").iterdir()) == []   # no ticket left behind


def test_a_released_core_is_taken_again(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "CORES", 1)
    monkeypatch.setattr(spicerun, "CORE_DIR", tmp_path)
    for _ in range(3):
        with spicerun.Core():
            pass


def _waiter(rank, order, started):
    def take():
        with spicerun.Core(rank):
            order.append(rank)
    thread = threading.Thread(target=take)
    thread.start()
    started.append(thread)


def _tickets(folder, count, timeout=5.0):
    deadline = time.monotonic() + timeout
    while time.monotonic() < deadline:
        queue = folder / "queue"
        if queue.exists() and len([p for p in queue.iterdir()
                                   if not p.name.startswith(".")]) == count:
            return
        time.sleep(0.05)
    raise AssertionError(f"{count} tickets did not appear")


def test_a_freed_core_goes_to_the_lowest_rank_then_the_earliest(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "CORES", 1)
    monkeypatch.setattr(spicerun, "CORE_DIR", tmp_path)
    held = spicerun.Core(0).acquire()
    order, threads = [], []
    # ranks 3, 1, 2, 1 arrive in turn while the one core is held
    for count, rank in enumerate((3, 1, 2, 1), start=1):
        _waiter(rank, order, threads)
        _tickets(tmp_path, count)
    held.release()
    for thread in threads:
        thread.join(10)
    assert order == [1, 1, 2, 3]


def test_the_ticket_of_an_ended_run_is_passed_over(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "CORES", 1)
    monkeypatch.setattr(spicerun, "CORE_DIR", tmp_path)
    queue = tmp_path / "queue"
    queue.mkdir()
    # a rank-0 ticket that no process holds locked, as a killed run leaves it
    (queue / "0-00000000000000000001-1-1").write_text("")
    got = threading.Event()

    def take():
        with spicerun.Core(3):
            got.set()
    thread = threading.Thread(target=take)
    thread.start()
    assert got.wait(5)
    thread.join(5)
    assert list(queue.iterdir()) == []


def test_a_rank_outside_the_ranks_fails(monkeypatch):
    with pytest.raises(spicerun.SpiceError):
        spicerun.Core(7)
    monkeypatch.setenv("TXC_RANK", "first")
    with pytest.raises(spicerun.SpiceError):
        spicerun.Core()
    monkeypatch.setenv("TXC_RANK", "1")
    assert spicerun.Core().rank == 1


def test_a_thread_rank_goes_before_the_environment(monkeypatch):
    monkeypatch.setenv("TXC_RANK", "3")
    seen = []

    def ranked():
        spicerun.set_rank(0)
        seen.append(spicerun.Core().rank)
    thread = threading.Thread(target=ranked)
    thread.start()
    thread.join(5)
    assert seen == [0]
    assert spicerun.Core().rank == 3
