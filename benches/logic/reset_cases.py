# ════════════════════════════════════════════════════════════════════════════
#  reset_cases.py         unknown outputs of the control logic in reset
# ════════════════════════════════════════════════════════════════════════════

import json

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

from harness import OUTPUTS, BenchError, run_folder


def unknown_bits(dut):
    count = 0
    for name in OUTPUTS:
        value = str(getattr(dut, name).value).upper()
        count += sum(1 for bit in value if bit not in "01")
    return count


@cocotb.test()
async def reset(dut):
    """presetn low with every clock idle, then with pclk running."""
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "ref_clk", "fdiv",
                 "early", "noedge", "tmo", "pclk"):
        getattr(dut, name).value = 0
    dut.presetn.value = 0
    await Timer(5, unit="ns")
    idle = unknown_bits(dut)

    clock = Clock(dut.pclk, 10, unit="ns")
    clock.start(start_high=False)
    await Timer(100, unit="ns")
    running = unknown_bits(dut)
    clock.stop()

    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reset.json").write_text(json.dumps({"idle": idle, "pclk": running}))
    dut._log.info("unknown output bits in reset: %d with clocks idle, %d with pclk", idle,
                  running)
    if idle or running:
        raise BenchError(f"{idle} unknown output bits with clocks idle, {running} with pclk")
