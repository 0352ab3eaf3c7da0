# ════════════════════════════════════════════════════════════════════════════
#  test_bringup.py        C bring-up against scripted register buses
# ════════════════════════════════════════════════════════════════════════════

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import shim                             # noqa: E402

CTRL, CMD, STATUS, BAND, FINE, KI, COUNT, GAIN = range(8)

EN, INJ_EN, TRACK_EN, SOFT_RST = 0x01, 0x02, 0x04, 0x20
BAND_SEARCH, GAIN_NORM, CLEAR_LOL = 0x1, 0x2, 0x4

BUSY      = 0x001
BAND_DONE = 0x002
BAND_FAIL = 0x004
NORM_DONE = 0x008
NORM_FAIL = 0x010
LOCK      = 0x020
LOL       = 0x040
REF_LOST  = 0x100

DONE = BAND_DONE | NORM_DONE

# STATUS reads allowed per step, 4 times the step at 20 ns a read
BOUNDS = {"startup": 200, "band": 1040, "norm": 1660, "clear": 16, "track": 800}


# ── Scripted bus ──────────────────────────────────────────────────────────

GOOD = {
    "startup": [0, BUSY, BUSY, 0],
    "band":    [BUSY, BUSY, BAND_DONE],
    "norm":    [BUSY | BAND_DONE, BUSY | BAND_DONE, DONE],
    "clear":   [DONE],
    "track":   [DONE, DONE, DONE, DONE | LOCK],
}


class ScriptedBus:
    """STATUS answers from the script of the step last commanded.

    Each script is read in order and its last value is repeated.  Other
    registers hold fixed values, FINE giving the live code once tracking.
    """

    def __init__(self, **scripts):
        self.scripts = {step: list(values) for step, values in {**GOOD, **scripts}.items()}
        self.step = "reset"
        self.status_reads = dict.fromkeys(self.scripts, 0)
        self.registers = {BAND: 37, COUNT: 259, GAIN: 88, KI: 133, FINE: 540}
        self.tracking_fine = 531

    def write(self, index, value):
        if index == CTRL:
            if value & TRACK_EN:
                self.step = "track"
                self.registers[FINE] = self.tracking_fine
            elif value & EN:
                self.step = "startup"
        elif index == CMD:
            self.step = {BAND_SEARCH: "band", GAIN_NORM: "norm", CLEAR_LOL: "clear"}[value]

    def read(self, index):
        if index != STATUS:
            return self.registers.get(index, 0)
        self.status_reads[self.step] += 1
        script = self.scripts[self.step]
        return script.pop(0) if len(script) > 1 else script[0]


@pytest.fixture(scope="module", autouse=True)
def library():
    assert shutil.which("make") and shutil.which("gcc"), "make and gcc are needed to build the shim"
    result = subprocess.run(["make", "-s", "sw"], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, f"make sw failed:\n{result.stdout}{result.stderr}"
    assert shim.LIBRARY.is_file()
    assert (ROOT / "build" / "sw" / "bringup.o").is_file()


def writes(accesses):
    return [(index, value) for op, index, value in accesses if op == "w"]


# ── Normal run ────────────────────────────────────────────────────────────

def test_locked_run_reports_registers():
    bus = ScriptedBus()
    run = shim.run(bus, divsel=1)

    assert run.outcome == "locked"
    assert run.report["step"] == "track"
    assert run.report["band"] == 37
    assert run.report["count"] == 259
    assert run.report["gain"] == 88
    assert run.report["ki"] == 133
    assert run.report["fine"] == 531
    assert run.report["status"] == DONE | LOCK
    assert run.report["reads"] == sum(op == "r" for op, _, _ in run.accesses)
    assert writes(run.accesses) == [(CTRL, SOFT_RST), (CTRL, 0), (CTRL, EN | 1 << 3),
                                    (CMD, BAND_SEARCH), (CMD, GAIN_NORM), (CMD, CLEAR_LOL),
                                    (CTRL, EN | INJ_EN | TRACK_EN | 1 << 3)]
    assert run.accesses[-1] == ("r", FINE, 531)


@pytest.mark.parametrize("divsel", [0, 1, 2])
def test_divsel_in_ctrl(divsel):
    run = shim.run(ScriptedBus(), divsel=divsel)

    assert run.outcome == "locked"
    ctrl = [value for index, value in writes(run.accesses) if index == CTRL]
    assert ctrl == [SOFT_RST, 0, EN | divsel << 3, EN | INJ_EN | TRACK_EN | divsel << 3]


def test_divsel_out_of_range_touches_no_register():
    run = shim.run(ScriptedBus(), divsel=3)

    assert run.outcome == "bad_argument"
    assert run.accesses == []


def test_start_up_waits_for_busy_to_rise():
    bus = ScriptedBus(startup=[0, 0, 0, BUSY, BUSY, 0])
    run = shim.run(bus)

    assert run.outcome == "locked"
    assert bus.status_reads["startup"] == 6


def test_stale_lol_is_cleared_before_tracking():
    bus = ScriptedBus(clear=[DONE | LOL, DONE | LOL, DONE])
    run = shim.run(bus)

    assert run.outcome == "locked"
    assert bus.status_reads["clear"] == 3


# ── Failed steps ──────────────────────────────────────────────────────────

def test_band_fail_stops_before_normalization():
    bus = ScriptedBus(band=[BUSY, BUSY, BAND_DONE | BAND_FAIL])
    bus.registers[BAND] = 127
    run = shim.run(bus)

    assert run.outcome == "band_fail"
    assert run.report["step"] == "band"
    assert run.report["band"] == 127
    assert (CMD, GAIN_NORM) not in writes(run.accesses)


def test_norm_fail_keeps_tracking_off():
    bus = ScriptedBus(norm=[BUSY, DONE | NORM_FAIL])
    bus.registers[GAIN] = 0xFFF0
    run = shim.run(bus)

    assert run.outcome == "norm_fail"
    assert run.report["step"] == "norm"
    assert run.report["gain"] == -16
    assert all(not value & TRACK_EN for index, value in writes(run.accesses) if index == CTRL)


def test_ref_lost_mid_search_stops_at_once():
    bus = ScriptedBus(band=[BUSY] * 5 + [REF_LOST | BAND_FAIL | LOL])
    run = shim.run(bus)

    assert run.outcome == "ref_lost"
    assert run.report["step"] == "band"
    assert bus.status_reads["band"] == 6
    assert run.accesses[-1] == ("r", STATUS, REF_LOST | BAND_FAIL | LOL)


def test_ref_absent_from_reset():
    bus = ScriptedBus(startup=[0] * 32 + [REF_LOST | LOL])
    run = shim.run(bus)

    assert run.outcome == "ref_lost"
    assert run.report["step"] == "startup"
    assert bus.status_reads["startup"] == 33


def test_ref_lost_in_tracking_is_not_lol():
    run = shim.run(ScriptedBus(track=[DONE, DONE, DONE | LOL | REF_LOST]))

    assert run.outcome == "ref_lost"
    assert run.report["step"] == "track"


@pytest.mark.parametrize("status", [DONE | LOL, DONE | LOL | LOCK])
def test_lol_in_tracking(status):
    run = shim.run(ScriptedBus(track=[DONE, DONE, status]))

    assert run.outcome == "lol"
    assert run.report["step"] == "track"


# ── Bounded polls ─────────────────────────────────────────────────────────

@pytest.mark.parametrize("step, stuck, outcome", [
    ("startup", [BUSY],                 "startup_timeout"),
    ("startup", [0],                    "startup_timeout"),
    ("band",    [BUSY],                 "band_timeout"),
    ("band",    [BUSY, 0],              "band_timeout"),
    ("norm",    [BUSY | BAND_DONE],     "norm_timeout"),
    ("norm",    [BUSY, BAND_DONE],      "norm_timeout"),
    ("clear",   [DONE | LOL],           "lol"),
    ("track",   [DONE],                 "lock_timeout"),
    ("track",   [DONE | 0x80],          "lock_timeout"),
])
def test_stuck_step_stops_at_its_bound(step, stuck, outcome):
    bus = ScriptedBus(**{step: stuck})
    run = shim.run(bus)

    assert run.outcome == outcome
    assert bus.status_reads[step] == BOUNDS[step]
    assert run.report["reads"] <= sum(BOUNDS.values()) + 8


# ── Bus errors ────────────────────────────────────────────────────────────

class FailingBus(ScriptedBus):
    def __init__(self, fail_on, **scripts):
        super().__init__(**scripts)
        self.fail_on = fail_on
        self.accesses_after = 0
        self.failed = False

    def read(self, index):
        if self.failed:
            self.accesses_after += 1
        if self.fail_on == ("r", self.step, self.status_reads[self.step]):
            self.failed = True
            raise RuntimeError("model read failed")
        return super().read(index)

    def write(self, index, value):
        if self.failed:
            self.accesses_after += 1
        if self.fail_on == ("w", index, value):
            self.failed = True
            raise RuntimeError("model write failed")
        super().write(index, value)


def test_read_exception_is_raised_again():
    bus = FailingBus(("r", "band", 1))

    with pytest.raises(RuntimeError, match="model read failed") as error:
        shim.run(bus)
    assert bus.accesses_after == 0
    assert error.value.__notes__ == [
        "bring-up returned ref_lost with 0 bus accesses after the failure"]


def test_write_exception_is_raised_again():
    bus = FailingBus(("w", CMD, GAIN_NORM))

    with pytest.raises(RuntimeError, match="model write failed") as error:
        shim.run(bus)
    assert bus.accesses_after == 0
    assert error.value.__notes__ == [
        "bring-up returned ref_lost with 1 bus access after the failure"]


@pytest.mark.parametrize("value", [0x10000, -1, None, 2.0, True])
def test_garbled_read_fails(value):
    bus = ScriptedBus()
    bus.registers[KI] = value

    with pytest.raises(shim.ShimError, match="16-bit"):
        shim.run(bus)


def test_missing_library(tmp_path):
    with pytest.raises(shim.ShimError, match="make sw"):
        shim.run(ScriptedBus(), library=tmp_path / "libtxcshim.so")


def test_outcome_names():
    names = [shim.outcome_name(outcome) for outcome in range(10)]

    assert names == ["locked", "ref_lost", "band_fail", "norm_fail", "startup_timeout",
                     "band_timeout", "norm_timeout", "lock_timeout", "lol", "bad_argument"]
    assert shim.outcome_name(10) == "unknown"
    assert shim.outcome_name(-1) == "unknown"
