# ════════════════════════════════════════════════════════════════════════════
#  harness.py             plant loop, APB master and bring-up replay
# ════════════════════════════════════════════════════════════════════════════
"""Times in seconds on the model side and in picoseconds on the simulator's."""

import heapq
import json
import os
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from model import control, runs, shim, zmodel

ROOT = Path(__file__).resolve().parents[2]

FDIV_HIGH   = 0.5e-9       # fdiv pulse width, below the shortest fdiv period
LAUNCH      = 50e-12       # early, noedge and tmo follow J by this much
IDLE_STEP   = 4e-9         # plant advance while the reference is stopped
APB_WAITS   = 16           # bus cycles an access may wait for pready
STATUS_MASK = (control.BUSY | control.BAND_DONE | control.BAND_FAIL | control.NORM_DONE
               | control.NORM_FAIL | control.LOCK | control.LOL | control.REF_LOST)
CONTROLS    = ("en", "divhold", "inj_en", "hold", "divsel", "band", "fine")
OUTPUTS     = ("prdata", "pready", "pslverr", "en", "divhold", "inj_en", "hold", "pdrst",
               "divsel", "band", "fine", "lock", "lol")


class BenchError(AssertionError):
    pass


def now_ps():
    return get_sim_time("ps")


def to_ps(t):
    return int(round(t * 1e12))


async def wait_until(t_ps):
    await Timer(max(int(t_ps - now_ps()), 1), unit="ps")


# ── Corner tables ─────────────────────────────────────────────────────────

def corners():
    return sorted(p.stem.split("_", 1)[1]
                  for p in (ROOT / "tests" / "cases" / "model").glob("params_*.json"))


def params_for(corner):
    path = ROOT / "tests" / "cases" / "model" / f"params_{corner}.json"
    return zmodel.load_params(path)


def fine_span(params):
    """Smallest fine span over the bands timed at both ends, as a fraction."""
    ring = params.ring
    return min(ring.up[b] - ring.down[b] for b in ring.span_bands)


def absent_reference():
    reference = zmodel.Reference()
    reference.change(0.0, None)
    reference.next = None
    return reference


def reference_from_now(f_ref=zmodel.F_REF):
    return zmodel.Reference(f_ref, start=now_ps() * 1e-12 + 1e-9)


def plant_for(params, divsel, reference=None, fdiv_delay=0.0):
    injection = params.injection(zmodel.MODES[divsel] * zmodel.F_REF)
    return zmodel.Plant(params.ring, injection, reference or zmodel.Reference(),
                        start_phase=0.37, fdiv_delay=fdiv_delay)


# ── Recorded bring-up of the C code against the cycle model ───────────────

def record(params, divsel, name, f_ref=zmodel.F_REF, pclk_hz=100e6, reference=None,
           fdiv_delay=0.0):
    chip = runs.chip_for(params, divsel, f_ref=f_ref, pclk_hz=pclk_hz)
    if reference is not None:
        chip.plant.reference = reference
    chip.plant.fdiv_delay = fdiv_delay
    library = os.environ.get("LOGIC_SHIM") or shim.build(run_folder() / "sw")
    run = runs.bringup(chip, divsel, shim.driver(library))
    folder = run_folder() / "recordings"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(
        {"outcome": run["outcome"], "report": run["report"],
         "accesses": [list(a) for a in run["accesses"]]}, indent=1))
    return run


def run_folder():
    return Path(os.environ.get("LOGIC_RUNDIR", ROOT / "build" / "logic"))


# ── Plant loop ────────────────────────────────────────────────────────────

class Loop:
    """Reference, fdiv, early, noedge and tmo, closed around the plant.

    on_edge(loop, controls), if given, is called at every reference edge and
    may return (early, noedge) or (early, noedge, timeout) to drive LAUNCH
    later in place of the plant's; a window with noedge is a time-out unless
    timeout says otherwise.  clock_delay holds ref_clk back against the
    reference edges, as the logic's clock tree does, and needs on_edge
    without a plant.  script holds (noedge, timeout) for the windows of the
    next reference edges, in place of the plant's.
    """

    def __init__(self, dut, plant=None, reference=None, on_edge=None, clock_delay=0.0):
        if clock_delay and plant is not None:
            raise BenchError("a delayed logic clock runs with a scripted stream only")
        self.dut = dut
        self.plant = plant
        self.reference = plant.reference if plant else reference
        self.on_edge = on_edge
        self.clock_delay = clock_delay
        self.held_controls = None
        self.samples = deque()
        self.script = deque()
        self.tmo = False
        self.heap = []
        self.order = 0
        self.edges = 0
        self.fdiv_rises = 0
        self.lol_edges = 0
        self.lock_edges = 0
        self.lol_fine = None
        self.fine_trace = None
        self.last_advance = 0.0

    def push(self, t, signal, value):
        heapq.heappush(self.heap, (max(to_ps(t), now_ps() + 1), self.order, signal, value))
        self.order += 1

    def controls(self):
        return {name: int(getattr(self.dut, name).value) for name in CONTROLS}

    def advance(self, t_until, forced=None):
        events = self.plant.advance(t_until, self.controls())
        self.last_advance = t_until
        for rise in events.fdiv:
            start = max(to_ps(rise), now_ps() + 1)
            self.push(start * 1e-12, "fdiv", 1)
            self.push(max(rise + FDIV_HIGH, (start + 250) * 1e-12), "fdiv", 0)
        for window in events.windows:
            noedge, timeout = forced or (window.noedge, window.timeout)
            self.decide(window.t_j, window.early and not noedge, noedge, timeout)

    def decide(self, t_j, early, noedge, timeout):
        """early and noedge launched from J, as every window launches them
        again, and tmo changed by a time-out."""
        launch = t_j + LAUNCH
        self.push(launch, "early", int(early))
        self.push(launch, "noedge", int(noedge))
        if timeout:
            self.tmo = not self.tmo
            self.push(launch, "tmo", int(self.tmo))

    async def run(self):
        dut = self.dut
        upcoming = self.reference.next if self.reference else None
        self.last_advance = now_ps() * 1e-12
        while True:
            times = [self.heap[0][0]] if self.heap else []
            if upcoming is not None:
                times.append(to_ps(upcoming))
            elif self.plant is not None:
                times.append(to_ps(self.last_advance))
            if not times:
                return
            await wait_until(min(times))
            t = now_ps()
            sample = False
            while self.heap and self.heap[0][0] <= t:
                _, _, signal, value = heapq.heappop(self.heap)
                getattr(dut, signal).value = value
                self.fdiv_rises += signal == "fdiv" and value == 1
                sample |= signal == "ref_clk" and value == 1
            if sample:
                await ReadOnly()
                self.sample(self.samples.popleft())
                continue
            if upcoming is not None and to_ps(upcoming) <= t:
                await self.reference_edge(upcoming)
                upcoming = self.reference.following(upcoming)
            elif upcoming is None and self.plant is not None:
                self.advance(self.last_advance + IDLE_STEP)

    def sample(self, record=True):
        """Outputs just after the logic's own clock edge."""
        dut = self.dut
        self.edges += 1
        lol = int(dut.lol.value)
        if lol and self.lol_fine is None:
            self.lol_fine = int(dut.fine.value)
        self.lol_edges += lol
        self.lock_edges += int(dut.lock.value)
        if record and self.fine_trace is not None:
            self.fine_trace.append(int(dut.fine.value))
        if self.clock_delay and self.on_edge is not None:
            self.held_controls = self.controls()

    async def reference_edge(self, edge):
        period = self.reference.period_at(edge)
        if edge in self.reference.left_out:
            if self.plant is not None:
                self.advance(edge + period)
            return
        if self.clock_delay:
            # The decision of this edge is made before the logic's delayed
            # edge, from the controls that the last one left. A trace begun
            # by this decision starts at the next edge, as it does undelayed.
            self.push(edge + self.clock_delay, "ref_clk", 1)
            self.samples.append(self.fine_trace is not None)
            controls = self.held_controls
        else:
            self.dut.ref_clk.value = 1
            await ReadOnly()
            self.sample()
            controls = None
        if self.on_edge is not None:
            decision = self.on_edge(self, controls or self.controls())
            if decision is not None:
                early, noedge, *timeout = decision
                self.decide(edge, bool(early), bool(noedge),
                            bool(timeout[0] if timeout else noedge))
        if self.plant is not None:
            forced = self.script.popleft() if self.script else None
            self.advance(edge + period, forced)
        self.push(edge + period / 2 + self.clock_delay, "ref_clk", 0)


async def cycles(count, period=1 / zmodel.F_REF):
    await Timer(to_ps(count * period), unit="ps")


# ── APB3 master ───────────────────────────────────────────────────────────

class Apb:
    """Setup and access phase, two bus cycles an access when pready is 1."""

    def __init__(self, dut):
        self.dut = dut
        self.edge_at = None
        self.accesses = 0

    async def access(self, write, index, value=0):
        dut = self.dut
        if self.edge_at != now_ps():
            await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = index
        dut.pwdata.value = value & 0xFFFF if write else 0
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        for _ in range(APB_WAITS):
            await ReadOnly()
            if dut.pready.value.is_resolvable and int(dut.pready.value) == 1:
                break
            await RisingEdge(dut.pclk)
        else:
            raise BenchError(f"APB access to register {index} did not complete "
                             f"in {APB_WAITS} bus cycles")
        data = dut.prdata.value
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        self.edge_at = now_ps()
        self.accesses += 1
        if not write:
            if not data.is_resolvable:
                raise BenchError(f"read of register {index} gave {data}")
            return data.to_unsigned()
        return None

    async def read(self, index):
        return await self.access(False, index)

    async def write(self, index, value):
        await self.access(True, index, value)

    async def poll(self, mask, want, bound):
        """STATUS read until (status & mask) == want; the last status and reads."""
        for reads in range(1, bound + 1):
            status = await self.read(control.STATUS)
            if status & mask == want:
                return status, reads
        raise BenchError(f"STATUS & {mask:#x} never read {want:#x} in {bound} reads "
                         f"(last {status:#x})")


# ── Start and reset ───────────────────────────────────────────────────────

_running = []


async def start(dut, pclk_ns=10.0):
    # clocks and loops of an earlier case are stopped here, since a
    # case that failed can leave them running
    while _running:
        _running.pop().cancel()
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "ref_clk", "fdiv",
                 "early", "noedge", "tmo"):
        getattr(dut, name).value = 0
    dut.presetn.value = 0
    clock = Clock(dut.pclk, pclk_ns, unit="ns")
    _running.append(clock.start(start_high=False))
    await Timer(int(3 * pclk_ns * 1000), unit="ps")
    dut.presetn.value = 1
    await RisingEdge(dut.pclk)
    return Apb(dut)


def launch(coroutine):
    task = cocotb.start_soon(coroutine)
    _running.append(task)
    return task


# ── Replay of a recorded bring-up ─────────────────────────────────────────

def status_runs(accesses):
    """Accesses with each run of STATUS reads gathered into one item."""
    items = []
    for kind, index, value, *_ in accesses:
        if kind == "r" and index == control.STATUS:
            if items and items[-1][0] == "poll":
                items[-1][1].append(value)
                continue
            items.append(("poll", [value]))
        else:
            items.append((kind, index, value))
    return items


async def replay(apb, accesses, slack=2.0, extra=200, mask=STATUS_MASK):
    """The recorded writes in order, and each poll run until the RTL's STATUS
    shows the run's last value under mask, after busy if the run saw busy.
    Returns the RTL's reads of the other registers, its last status and the
    poll counts of the model and the RTL.
    """
    reads, status, polls = {}, 0, []
    for item in status_runs(accesses):
        if item[0] == "w":
            await apb.write(item[1], item[2])
        elif item[0] == "r":
            reads[item[1]] = await apb.read(item[1])
        else:
            values = item[1]
            want = values[-1] & mask
            need_busy = any(v & control.BUSY for v in values) and not want & control.BUSY
            bound = int(slack * len(values)) + extra
            seen_busy = False
            for count in range(1, bound + 1):
                status = await apb.read(control.STATUS)
                seen_busy |= bool(status & control.BUSY)
                if status & mask == want and (seen_busy or not need_busy):
                    break
            else:
                raise BenchError(f"poll {len(polls) + 1}: STATUS read {status:#x}, never "
                                 f"{want:#x} in {bound} reads (model took {len(values)})")
            polls.append((len(values), count))
    return reads, status, polls


def signed16(value):
    return value - 0x10000 if value & 0x8000 else value


def compare_reads(model_accesses, rtl_reads):
    """BAND within 1 and GAIN within 2 counts of the model's."""
    model = {}
    for kind, index, value, *_ in model_accesses:
        if kind == "r" and index != control.STATUS:
            model[index] = value
    problems = []
    for index, name, tolerance, convert in ((control.BAND, "BAND", 1, int),
                                            (control.GAIN, "GAIN", 2, signed16)):
        if index not in model:
            continue
        if index not in rtl_reads:
            problems.append(f"{name} was not read")
        elif abs(convert(rtl_reads[index]) - convert(model[index])) > tolerance:
            problems.append(f"{name} {convert(rtl_reads[index])} against the model's "
                            f"{convert(model[index])}")
    return problems
