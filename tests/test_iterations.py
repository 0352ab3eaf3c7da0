# ════════════════════════════════════════════════════════════════════════════
#  test_iterations.py     Newton iteration counts of the benches' runs
# ════════════════════════════════════════════════════════════════════════════
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import loop                                       # noqa: E402
import spicerun                                   # noqa: E402

RC = """rc
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
{body}.end
"""


def test_the_count_goes_before_the_last_endc():
    deck = RC.format(body=".control\ntran 0.1n 20n\n.endc\n")
    counted = spicerun.with_iteration_count(deck)
    assert counted.splitlines()[-3:] == ["rusage totiter", ".endc", ".end"]
    assert spicerun.with_iteration_count(counted) == counted


def test_a_deck_without_control_gets_acct():
    counted = spicerun.with_iteration_count(RC.format(body=".tran 0.1n 20n\n"))
    assert counted.splitlines()[-2:] == [".options acct", ".end"]


def test_a_deck_without_end_fails():
    with pytest.raises(spicerun.SpiceError):
        spicerun.with_iteration_count("rc\nr1 a 0 1k\n")


def test_the_last_count_of_a_log_is_taken():
    log = "Total iterations = 459\nTransient iterations = 456\nTotal iterations = 918\n"
    assert spicerun.iterations_of(log) == 918


@pytest.mark.parametrize("log", ["", "Total iterations = many\n", "Transient iterations = 456\n"])
def test_a_missing_or_garbled_count_fails(log):
    with pytest.raises(spicerun.SpiceError):
        spicerun.iterations_of(log)


def test_counts_are_kept_by_thread():
    got = {}

    def worker(name, log):
        spicerun.add_iterations(log)
        got[name] = spicerun.thread_iterations()

    threads = [threading.Thread(target=worker, args=("a", "Total iterations = 100\n")),
               threading.Thread(target=worker, args=("b", "no count\n"))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert got == {"a": (100, 0), "b": (0, 1)}


def test_loop_figures_name_each_run_and_sum_them():
    figures = loop.iteration_figures({("calibration", "3.5"): (2_000_000, 0),
                                      ("lock", "4.0"): (5_000_000, 0),
                                      ("spur", "4.5"): (3_000_000, 0)})
    assert figures == {"calibration_3p5_iterations_m": 2.0, "lock_iterations_m": 5.0,
                       "spur_4p5_iterations_m": 3.0, "iterations_m": 10.0}


def test_the_gap_and_droop_runs_are_named_without_their_mode():
    figures = loop.iteration_figures({("gap", "4.0"): (90_429, 0), ("droop", "4.0"): (1, 0),
                                      ("gap1", "3.5"): (2, 0)})
    assert set(figures) == {"gap_iterations_m", "droop_iterations_m", "gap1_3p5_iterations_m",
                            "iterations_m"}
    assert figures["gap_iterations_m"] == pytest.approx(0.090429)


def test_a_loop_run_with_an_uncounted_process_fails():
    with pytest.raises(loop.LoopError):
        loop.iteration_figures({("lock", "4.0"): (5_000_000, 0), ("path", "3.5"): (1, 1)})


def test_an_ngspice_run_is_counted(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "CORE_DIR", tmp_path / "cores")
    deck = tmp_path / "rc.sp"
    deck.write_text(spicerun.with_iteration_count(
        RC.format(body=".control\ntran 0.1n 20n\ntran 0.1n 20n\n.endc\n")))
    before = spicerun.thread_iterations()[0]
    spicerun.run(deck, tmp_path)
    counted = spicerun.thread_iterations()[0] - before
    # two transients of about 460 iterations each, counted together
    assert 600 < counted < 1200
