# ════════════════════════════════════════════════════════════════════════════
#  test_filter_rtl.py     Icarus runs of the filter RTL
# ════════════════════════════════════════════════════════════════════════════

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_DIR = ROOT / "build" / "rtl"
FILTER = ROOT / "ip" / "rtl" / "txc_filter.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_filter.sv"
WRAPPER = ROOT / "benches" / "loop" / "track_top.sv"
IVERILOG_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]


def icarus():
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog and vvp) is not on PATH"
    return iverilog, vvp


def compile_image(iverilog, top, sources):
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    image = RUN_DIR / f"{top}.vvp"
    image.unlink(missing_ok=True)
    result = subprocess.run([iverilog, *IVERILOG_FLAGS, "-s", top, "-o", str(image),
                             *map(str, sources)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"iverilog failed:\n{result.stderr}"
    assert image.exists(), "iverilog wrote no image"
    return image


def test_filter_bench_passes():
    iverilog, vvp = icarus()
    image = compile_image(iverilog, "tb_filter", [BENCH, FILTER])

    result = subprocess.run([vvp, "-n", str(image)], cwd=RUN_DIR,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (RUN_DIR / "tb_filter.log").write_text(log)

    assert result.returncode == 0, log[-3000:]
    assert "PASS tb_filter" in result.stdout.splitlines(), log[-3000:]


def test_wrapper_compiles():
    iverilog, _ = icarus()
    compile_image(iverilog, "track_top", [WRAPPER, FILTER])
