# ════════════════════════════════════════════════════════════════════════════
#  test_clockdelay.py     fine codes compared across logic clock delays
# ════════════════════════════════════════════════════════════════════════════

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "clockdelay"
SCRIPT = ROOT / "benches" / "loop" / "clockdelay.py"
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import clockdelay                                 # noqa: E402


def run_script(*folders):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)],
                          capture_output=True, text=True, timeout=60)


# ── Comparison ────────────────────────────────────────────────────────────

def test_equal_codes_pass():
    result = run_script(CASES / "undelayed", CASES / "late_60p", CASES / "late_120p")
    assert result.returncode == 0, result.stderr
    assert "codes_equal = 1" in result.stdout.splitlines()


def test_moved_code_fails_at_its_cycle():
    result = run_script(CASES / "undelayed", CASES / "late_60p", CASES / "one_code_moved")
    assert result.returncode == 1
    assert "codes_equal = 0" in result.stdout.splitlines()
    assert "first at cycle 7: 599 against 598" in result.stdout


def test_shorter_run_fails():
    lines, equal = clockdelay.compare([CASES / "undelayed", CASES / "cycles_short"])
    assert not equal
    assert "first at cycle 10: none against 598" in lines[-1]


def test_missing_table_fails(tmp_path):
    shutil.copytree(CASES / "undelayed", tmp_path / "undelayed")
    (tmp_path / "late_60p").mkdir()
    result = run_script(tmp_path / "undelayed", tmp_path / "late_60p")
    assert result.returncode == 1
    assert "is missing" in result.stderr
    assert "codes_equal" not in result.stdout


def test_missing_run_folder_fails(tmp_path):
    result = run_script(CASES / "undelayed", tmp_path / "never_run")
    assert result.returncode == 1
    assert "is missing" in result.stderr


def test_single_run_fails():
    assert run_script(CASES / "undelayed").returncode == 1


@pytest.mark.parametrize("text", [
    "cycle,time_ns,error_ps,count,fine,locked\n0,0.0,1.0,1,598,0\n1,4.0,1.0,1,x,0\n",
    "cycle,time_ns,error_ps,count,fine,locked\n0,0.0,1.0,1,598,0\n2,8.0,1.0,1,598,0\n",
    "cycle,time_ns,error_ps,count,fine,locked\n0,0.0,1.0,1,598\n",
    "cycle,fine\n0,598\n",
    "cycle,time_ns,error_ps,count,fine,locked\n",
    "",
])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "lock").mkdir()
    (tmp_path / "lock" / "cycles.csv").write_text(text)
    with pytest.raises(clockdelay.CompareError):
        clockdelay.read_codes(tmp_path)
