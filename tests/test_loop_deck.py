# ════════════════════════════════════════════════════════════════════════════
#  test_loop_deck.py      loop bench deck, arguments and figure names
# ════════════════════════════════════════════════════════════════════════════
import argparse
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches"))

import loop                                       # noqa: E402
from model import measure                         # noqa: E402


def test_fine_bits_reach_the_core_through_1k_with_their_wire():
    deck = loop.deck_text("4.0", 34, 512, 1e-9, None)
    lines = deck.splitlines()
    assert "BUFx2" not in deck
    for bit in loop.BITS_F:
        assert f"r{bit} {bit}a {bit} 1k" in lines
        assert f"Cw{bit} {bit} 0 {{wire*1f}}" in lines
    assert "+ t_rise=20p t_fall=20p" in lines


def test_start_codes_are_read_per_mode():
    assert loop.codes_argument("3.5=600,4.5=420") == {"3.5": 600, "4.5": 420}
    assert loop.codes_argument("") == {}
    for text in ("3.6=600", "3.5=six", "3.5"):
        with pytest.raises(argparse.ArgumentTypeError):
            loop.codes_argument(text)


def test_start_code_without_a_spur_run_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="no spur run"):
        loop.run("tt", tmp_path, "2.5p", start_codes={"4.0": 500})
    with pytest.raises(loop.LoopError, match="not a fine code"):
        loop.run("tt", tmp_path, "2.5p", start_codes={"3.5": 1024})


def test_mode_figures_are_named_in_word_characters():
    ctx = loop.Context(mode="3.5", f_target=3.5e9, band=44, ki=90)
    lock = measure.Lock(np.ones(42, bool), 2, 8e-9, 40, 1e-12)
    held = loop.Context(spur=measure.Spur(-50.0, -50.0, -51.0, -50.0), delta=-1e-12,
                        lock=lock, codes=np.full(42, 600.0))
    figures = loop.held_figures(ctx, held)
    assert all(re.fullmatch(r"\w+", name) for name in figures)
    assert figures["delta_ps_3p5"] == pytest.approx(-1.0)
    assert figures["delta_dbc_3p5"] == pytest.approx(20 * np.log10(3.5e9 * 1e-12))
    assert figures["locked_cycles_3p5"] == 40
    assert figures["cycles_run_3p5"] == 42
    assert figures["ki_3p5"] == 90


# ── Gain normalization ────────────────────────────────────────────────────

def test_nominal_gain_gives_the_nominal_ki():
    counts, ki = loop.normalized_ki(4e9 * 92 / (1024 * 896), 4e9)
    assert (counts, ki) == (92, 96)


def test_steeper_ring_gets_smaller_ki():
    counts, ki = loop.normalized_ki(4e9 * 110e-6, 4e9)
    assert counts == 101
    assert ki == 8832 // 101
    assert loop.normalized_ki(4e9 * 90e-6, 4e9)[1] == 8832 // 83


def test_ki_is_clamped_both_ways():
    assert loop.normalized_ki(4e9 * 400e-6, 4e9)[1] == 77
    assert loop.normalized_ki(4e9 * 40e-6, 4e9)[1] == 169


def test_no_gain_fails():
    with pytest.raises(loop.LoopError):
        loop.normalized_ki(0.0, 4e9)


# ── Logic clock delay ─────────────────────────────────────────────────────

def bridges(deck):
    lines = deck.splitlines()
    return {line.split()[0]: line for line in lines if line.startswith("abr")}, lines


@pytest.mark.parametrize("text, seconds", [("60p", 60e-12), ("120p", 120e-12),
                                           ("6e-11", 60e-12), ("0", 0.0), ("0.12n", 120e-12)])
def test_clock_delay_reads_seconds_and_spice_values(text, seconds):
    assert loop.delay_argument(text) == pytest.approx(seconds)


@pytest.mark.parametrize("text", ["-60p", "60x", "", "2n", "1"])
def test_clock_delay_outside_half_a_period_or_garbled_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        loop.delay_argument(text)


def test_clock_delay_moves_the_logic_clock_alone():
    plain = loop.deck_text("4.0", 34, 512, 1e-9, 20e-9)
    late = loop.deck_text("4.0", 34, 512, 1e-9, 20e-9, clock_delay=120e-12)
    found, lines = bridges(late)
    assert found["abrref"].split()[1:3] == ["[ref]", "[refd]"]
    assert "ref" not in found["abrin"].split("]")[0]
    model = lines.index(next(line for line in lines if line.startswith(".model rbridge")))
    assert "rise_delay=1.210000e-10" in lines[model]
    assert lines[model + 1] == "+ fall_delay=1.210000e-10"

    # every other line is the undelayed deck's
    changed = [(a, b) for a, b in zip(plain.splitlines(), lines) if a != b]
    assert len(plain.splitlines()) == len(lines)
    assert all("delay=" in a and "delay=" in b for a, b in changed) and len(changed) == 2
    assert "rise_delay=1.000000e-12" in plain


def test_a_step_run_with_a_cycle_without_window_reads_past_the_agree_limits():
    ctx = loop.Context(f_target=4.0e9, n_div=16, free_points=[(512, 4.0e9), (640, 4.05e9)],
                       path=None, step_series=([-3.5e-11, np.nan, -2.0e-11], [479, 479, 480]),
                       notes=[])
    figures = loop.compare_model(ctx, {})
    assert figures == {"step_agree_pct": 1e3, "fstep_agree_pct": 1e3}
    assert "cycles [1]" in ctx.notes[0]


def test_the_deck_keeps_only_the_vectors_that_the_bench_reads():
    deck = loop.deck_text("4.0", 33, 512, 1e-9, None)
    saves = [line for line in deck.splitlines() if line.startswith(".save")]
    assert saves == [".save " + loop.saved_vectors()]
    assert "vdd#branch" in saves[0] and "v(xcore.j)" in saves[0]
    for name in ("tmo", "ckn", "noedge"):
        assert f"v({name})" in saves[0].split()
    assert "+     ckp ckn ref q noedge tmo fdiv vdd 0 txc_core" in deck.splitlines()
