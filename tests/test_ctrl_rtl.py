# ════════════════════════════════════════════════════════════════════════════
#  test_ctrl_rtl.py       Icarus run of the control logic RTL
# ════════════════════════════════════════════════════════════════════════════

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUN_DIR = ROOT / "build" / "rtl"
SOURCES = sorted((ROOT / "ip" / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl" / "tb_ctrl.sv"
IVERILOG_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]


def icarus():
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog and vvp) is not on PATH"
    return iverilog, vvp


def compile_image(iverilog, top, sources, name=None, options=()):
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    image = RUN_DIR / f"{name or top}.vvp"
    image.unlink(missing_ok=True)
    result = subprocess.run([iverilog, *IVERILOG_FLAGS, *options, "-s", top, "-o", str(image),
                             *map(str, sources)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"iverilog failed:\n{result.stderr}"
    assert result.stderr.strip() == "", f"iverilog warned:\n{result.stderr}"
    assert image.exists(), "iverilog wrote no image"
    return image


def test_ctrl_sources_present():
    names = {path.name for path in SOURCES}
    for name in ("txc_ctrl.sv", "txc_filter.sv", "txc_regs.sv", "txc_cal.sv",
                 "txc_lockdet.sv", "txc_fcount.sv", "txc_sync.sv"):
        assert name in names, f"{name} missing from ip/rtl"


def test_ctrl_top_compiles():
    iverilog, _ = icarus()
    compile_image(iverilog, "txc_ctrl", SOURCES)


# pclk at 100 MHz, at f_ref/2 and at the slowest allowed, f_ref/8
@pytest.mark.parametrize("pclk_period_ps", [10000, 8000, 32000])
def test_ctrl_bench_passes(pclk_period_ps):
    iverilog, vvp = icarus()
    name = f"tb_ctrl_{pclk_period_ps}"
    image = compile_image(iverilog, "tb_ctrl", [BENCH, *SOURCES], name=name,
                          options=[f"-Ptb_ctrl.PCLK_PERIOD={pclk_period_ps}"])

    result = subprocess.run([vvp, "-n", str(image)], cwd=RUN_DIR,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (RUN_DIR / f"{name}.log").write_text(log)

    lines = log.splitlines()
    errors = [line for line in lines
              if line.startswith("FAIL") or "ERROR" in line.upper() or "WARNING" in line.upper()]
    assert result.returncode == 0, log[-3000:]
    assert not errors, "\n".join(errors[:30])
    assert "PASS tb_ctrl" in lines, log[-3000:]
