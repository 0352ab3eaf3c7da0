# ════════════════════════════════════════════════════════════════════════════
#  loop_cases.py          control logic cases with the loop closed
# ════════════════════════════════════════════════════════════════════════════

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from harness import (STATUS_MASK, BenchError, Loop, absent_reference, compare_reads,
                     corners, cycles, fine_span, launch, now_ps, params_for, plant_for,
                     record, reference_from_now, replay, start)
from model import control, zmodel

MODE_NAMES    = {0: "3.5G", 1: "4.0G", 2: "4.5G"}
STEP_CYCLES   = 1000       # reference cycles held after each 1 % step
RAIL_STEPS    = 12         # 1 % steps, beyond the fine span at every corner
RAIL_HOLD     = 400
LOST_READS    = 60         # 64 pclk of watchdog and 16 reference cycles, as reads
LOL_READS     = 400        # two lock windows at half the reference, as reads
STARTUP_READS = 200        # the C's own bound on the start-up wait
GEAR_QUIET    = 64
GAP_HOLD      = 600        # reference cycles after a gap, over two lock windows
HOLD_PCLK     = 64         # the watchdog's bound on hold after a stopped reference
TIMEOUT_US    = 400

# ── Shared steps ──────────────────────────────────────────────────────────

async def bring_up(dut, corner, divsel, name, f_ref=zmodel.F_REF, pclk_ns=10.0,
                   absent=False, fdiv_delay=0.0, mask=STATUS_MASK, with_polls=False,
                   started=None):
    """The C bring-up recorded on the model and replayed on the RTL; started,
    if given, is called with the RTL's loop once it runs."""
    params = params_for(corner)
    run = record(params, divsel, name, f_ref=f_ref, pclk_hz=1e9 / pclk_ns,
                 reference=absent_reference() if absent else None, fdiv_delay=fdiv_delay)
    apb = await start(dut, pclk_ns)
    reference = absent_reference() if absent else reference_from_now(f_ref)
    loop = Loop(dut, plant_for(params, divsel, reference, fdiv_delay))
    launch(loop.run())
    if started is not None:
        started(loop)
    reads, status, polls = await replay(apb, run["accesses"], mask=mask)
    dut._log.info("%s: model %s, RTL status %#x, polls (model, RTL) %s",
                  name, run["outcome"], status, polls)
    report = run["report"]
    dut._log.info("%s: BAND %s/%s COUNT %s/%s GAIN %s/%s KI %s/%s FINE %s/%s (model/RTL)", name,
                  *[value for index, key in ((control.BAND, "band"), (control.COUNT, "count"),
                                             (control.GAIN, "gain"), (control.KI, "ki"),
                                             (control.FINE, "fine"))
                    for value in (report[key], reads.get(index))])
    if with_polls:
        return run, apb, loop, reads, status, polls
    return run, apb, loop, reads, status


def check_locked(run, reads, status):
    problems = []
    if run["outcome"] != "locked":
        problems.append(f"the C bring-up on the model ended {run['outcome']}")
    if not status & control.LOCK:
        problems.append(f"RTL status {status:#x} without lock")
    problems += compare_reads(run["accesses"], reads)
    if problems:
        raise BenchError("; ".join(problems))


async def step(apb, loop, percent, label):
    """A free-running step held STEP_CYCLES; lol must stay clear."""
    loop.plant.scale *= 1 + percent / 100
    before = loop.lol_edges
    await cycles(STEP_CYCLES)
    status = await apb.read(control.STATUS)
    if loop.lol_edges != before or status & control.LOL or not status & control.LOCK:
        raise BenchError(f"{label}: {percent:+.0f} % step left status {status:#x}, "
                         f"lol high for {loop.lol_edges - before} cycles")


# ── Bring-up in every mode at every corner, and 1 % steps (DR-2) ──────────

@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(corner=corners(), divsel=[0, 1, 2])
async def bringup(dut, corner, divsel):
    run, apb, loop, reads, status = await bring_up(
        dut, corner, divsel, f"bringup_{corner}_{MODE_NAMES[divsel]}")
    check_locked(run, reads, status)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(corner=corners(), divsel=[0, 1, 2])
async def steps(dut, corner, divsel):
    name = f"steps_{corner}_{MODE_NAMES[divsel]}"
    run, apb, loop, reads, status = await bring_up(dut, corner, divsel, name)
    check_locked(run, reads, status)
    await step(apb, loop, +1.0, name)
    await step(apb, loop, -1.0, name)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def rail_step(dut):
    """Steps of +1 % until lol, which must come from the code at a rail."""
    run, apb, loop, reads, status = await bring_up(dut, "tt", 1, "rail_step")
    check_locked(run, reads, status)
    for count in range(1, RAIL_STEPS + 1):
        loop.plant.scale *= 1.01
        await cycles(RAIL_HOLD)
        if loop.lol_fine is not None:
            break
    status = await apb.read(control.STATUS)
    dut._log.info("rail_step: lol after %d steps of +1 %%, fine %s", count, loop.lol_fine)
    if not status & control.LOL or loop.lol_fine not in (0, 1023):
        raise BenchError(f"+{RAIL_STEPS} %: status {status:#x}, fine {loop.lol_fine} "
                         "when lol rose")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def band_out_of_range(dut):
    """A 1 GHz reference is beyond every band, so bring-up ends in band_fail."""
    run, apb, loop, reads, status = await bring_up(dut, "tt", 1, "band_out_of_range",
                                                   f_ref=1e9)
    if run["outcome"] != "band_fail" or not status & control.BAND_FAIL:
        raise BenchError(f"model {run['outcome']}, RTL status {status:#x}")


# ── Reference faults (DR-5) ───────────────────────────────────────────────

def check_lost(run, status):
    if run["outcome"] != "ref_lost":
        raise BenchError(f"the C bring-up on the model ended {run['outcome']}")
    if not status & control.REF_LOST or not status & control.LOL or status & control.BUSY:
        raise BenchError(f"RTL status {status:#x}")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(pclk_ns=[10.0, 8.0])
async def ref_absent(dut, pclk_ns):
    """The reference held low from reset; bring-up reports ref_lost."""
    # band_fail is left out of the comparison because the cycle model
    # reports it for a start-up cut short (see doc/notes/logic-failures.txt)
    run, apb, loop, reads, status, polls = await bring_up(
        dut, "tt", 1, f"ref_absent_{1e3 / pclk_ns:.0f}M", pclk_ns=pclk_ns, absent=True,
        mask=STATUS_MASK & ~control.BAND_FAIL, with_polls=True)
    check_lost(run, status)
    if polls[-1][1] > STARTUP_READS:
        raise BenchError(f"ref_lost after {polls[-1][1]} reads, past the C's {STARTUP_READS}")
    if status & (control.BAND_FAIL | control.NORM_FAIL):
        raise BenchError(f"a start-up cut short read a step failure: {status:#x}")


async def after_lock(dut, name, pclk_ns=10.0):
    run, apb, loop, reads, status = await bring_up(dut, "tt", 1, name, pclk_ns=pclk_ns)
    check_locked(run, reads, status)
    return apb, loop


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def ref_stopped(dut):
    """The reference stops in lock with pclk at half the reference."""
    apb, loop = await after_lock(dut, "ref_stopped", pclk_ns=8.0)
    reference = loop.reference
    reference.change(reference.next + 1e-12, None)
    status, reads = await apb.poll(control.REF_LOST | control.LOL | control.LOCK,
                                   control.REF_LOST | control.LOL, LOST_READS)
    dut._log.info("ref_stopped: ref_lost and lol on read %d after the stop", reads)
    await apb.write(control.CMD, control.CLEAR_LOL)
    status = await apb.read(control.STATUS)
    if not status & control.LOL or status & control.LOCK:
        raise BenchError(f"clear_lol with the reference still stopped left {status:#x}")


# ── Reference pulses left out (DR-27, DR-30, DR-33) ───────────────────────

@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(pulses=[1, 3])
async def pulses_left_out(dut, pulses):
    """Pulses left out in lock: each window without a reference times out,
    the time-outs are one missed injection, and lock holds with lol clear."""
    apb, loop = await after_lock(dut, f"pulses_left_out_{pulses}")
    reference = loop.reference
    gone = reference.leave_out(now_ps() * 1e-12, pulses)
    lol_edges = loop.lol_edges
    await cycles(GAP_HOLD)
    status = await apb.read(control.STATUS)
    dut._log.info("pulses_left_out_%d: edges at %s ns left out, status %#x after %d cycles",
                  pulses, ", ".join(f"{t * 1e9:.1f}" for t in gone), status, GAP_HOLD)
    if loop.lol_edges != lol_edges or status & control.LOL or not status & control.LOCK:
        raise BenchError(f"{pulses} pulses left out: status {status:#x}, lol on "
                         f"{loop.lol_edges - lol_edges} edges, where lock must hold")


# ── Time-outs in lock with the reference present (DR-42) ──────────────────

TIMEOUT_SETTLE = 10         # reference cycles before the miss count is read


async def forced_time_outs(dut, name, script):
    """script, (noedge, tmo change) for the windows of consecutive edges,
    over a locked plant; the misses counted, status and new lol edges."""
    apb, loop = await after_lock(dut, name)
    lol_edges = loop.lol_edges
    loop.script.extend(script)
    await cycles(len(script) + TIMEOUT_SETTLE)
    misses = int(dut.lockdet.misses.value)
    await cycles(GAP_HOLD)
    status = await apb.read(control.STATUS)
    dut._log.info("%s: %d misses counted, status %#x, lol on %d edges", name, misses, status,
                  loop.lol_edges - lol_edges)
    return misses, status, loop.lol_edges - lol_edges


def check_one_miss(name, misses, status, lol_edges):
    if misses != 1 or lol_edges or status & control.LOL or not status & control.LOCK:
        raise BenchError(f"{name}: {misses} misses counted, status {status:#x}, lol on "
                         f"{lol_edges} edges, where one miss must leave lock held")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def time_out_noedge_held(dut):
    """One time-out with the reference present and noedge high over three
    falling edges is one miss and leaves lol clear."""
    script = [(True, True), (True, False), (True, False)]
    check_one_miss("time_out_noedge_held",
                   *await forced_time_outs(dut, "time_out_noedge_held", script))


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(run=[3, 4])
async def time_outs_in_a_row(dut, run):
    """Time-outs in consecutive cycles: three are one miss, four set lol."""
    name = f"time_outs_in_a_row_{run}"
    misses, status, lol_edges = await forced_time_outs(dut, name, [(True, True)] * run)
    if run < 4:
        check_one_miss(name, misses, status, lol_edges)
    elif not status & control.LOL or status & control.LOCK:
        raise BenchError(f"{name}: status {status:#x}, where lol must be set")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def pulse_then_stop(dut):
    """A pulse left out in lock, one more pulse, then the reference stops:
    ref_lost and lol are reported."""
    apb, loop = await after_lock(dut, "pulse_then_stop", pclk_ns=8.0)
    reference = loop.reference
    gone = reference.leave_out(now_ps() * 1e-12, 1)
    reference.change(gone[0] + 1.5 / zmodel.F_REF, None)
    status, reads = await apb.poll(control.REF_LOST | control.LOL | control.LOCK,
                                   control.REF_LOST | control.LOL, LOST_READS)
    dut._log.info("pulse_then_stop: ref_lost and lol on read %d after the stop", reads)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def stop_in_hold(dut):
    """The reference stops while hold is high at the start of tracking; the
    window waits for a reference edge while hold is high, so ref_lost must
    lower hold within the watchdog's 64 pclk cycles."""
    pclk_ns = 10.0
    seen = {}

    def started(loop):
        async def watch():
            await RisingEdge(dut.hold)
            seen["rise"] = now_ps()
            loop.reference.change(now_ps() * 1e-12 + 1e-12, None)
            await FallingEdge(dut.hold)
            seen["fall"] = now_ps()
        launch(watch())

    try:
        await bring_up(dut, "tt", 1, "stop_in_hold", pclk_ns=pclk_ns, started=started)
    except BenchError as exc:
        # the bring-up cannot lock once the reference has stopped
        dut._log.info("stop_in_hold: bring-up ended with %s", exc)
    if "rise" not in seen:
        raise BenchError("hold never rose")
    if "fall" not in seen:
        await Timer(int(HOLD_PCLK * 4 * pclk_ns * 1000), unit="ps")
    if "fall" not in seen:
        raise BenchError(f"hold still high {4 * HOLD_PCLK} pclk cycles after the stop")
    held = (seen["fall"] - seen["rise"]) / (pclk_ns * 1000)
    dut._log.info("stop_in_hold: hold fell %.1f pclk cycles after it rose", held)
    if held > HOLD_PCLK:
        raise BenchError(f"hold fell {held:.1f} pclk cycles after the stop, past {HOLD_PCLK}")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(factor=[0.5, 2.0])
async def ref_moved(dut, factor):
    """The reference at half or twice its frequency in lock: lol, not ref_lost."""
    apb, loop = await after_lock(dut, f"ref_x{factor:g}")
    reference = loop.reference
    reference.change(reference.next + 1e-12, 1 / (factor * zmodel.F_REF))
    status, reads = await apb.poll(control.LOL | control.LOCK, control.LOL, LOL_READS)
    dut._log.info("ref_x%g: lol on read %d after the change", factor, reads)
    for _ in range(8):
        status = await apb.read(control.STATUS)
        if status & control.REF_LOST:
            raise BenchError(f"ref_lost with the reference at {factor:g} times: {status:#x}")


# ── Band boundaries (DR-6) ────────────────────────────────────────────────

def boundary_points(corner, divsel=1):
    """Reference frequencies 0.05 % and 0.15 % either side of the boundaries
    on both sides of the nominal band."""
    params = params_for(corner)
    n = zmodel.MODES[divsel]
    target = n * zmodel.F_REF
    ring = params.ring
    nominal = min(range(128), key=lambda b: abs(ring.mid(b) / target - 1))
    points = []
    for low, high in ((nominal - 1, nominal), (nominal, nominal + 1)):
        edge = (ring.mid(low) + ring.mid(high)) / 2 / n
        points += [edge * (1 + k / 1e4) for k in (-15, -5, 5, 15)]
    return points


def narrowest_corner():
    return min(corners(), key=lambda c: fine_span(params_for(c)))


SWEEP_CORNER = narrowest_corner()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(point=list(range(8)))
async def band_boundary(dut, point):
    f_ref = boundary_points(SWEEP_CORNER)[point]
    name = f"band_boundary_{SWEEP_CORNER}_{f_ref / 1e6:.3f}M"
    run, apb, loop, reads, status = await bring_up(dut, SWEEP_CORNER, 1, name, f_ref=f_ref)
    check_locked(run, reads, status)
    await step(apb, loop, +1.0, name)
    await step(apb, loop, -1.0, name)


# ── Scripted decision streams ─────────────────────────────────────────────

async def stream_codes(dut, stream, clock_delay):
    """Fine codes a cycle while the stream is driven in tracking."""
    state = {"index": None}

    # no window opens without inj_en or under hold, so tmo stays
    def decide(loop, controls):
        if not controls["inj_en"] or controls["hold"]:
            return (False, True, False)
        if state["index"] is None:
            state["index"] = 0
            loop.fine_trace = []
        index = state["index"]
        state["index"] += 1
        return stream[index] if index < len(stream) else (False, True, False)

    apb = await start(dut)
    loop = Loop(dut, reference=reference_from_now(), on_edge=decide, clock_delay=clock_delay)
    launch(loop.run())
    await apb.write(control.CTRL, control.EN)
    await apb.poll(control.BUSY, control.BUSY, 20)
    await apb.poll(control.BUSY, 0, 400)
    await apb.write(control.CTRL, control.EN | control.INJ_EN | control.TRACK_EN)
    await cycles(len(stream) + 40)
    trace = list(loop.fine_trace or [])
    if len(trace) < len(stream):
        raise BenchError(f"{len(trace)} tracking cycles of {len(stream)} with the clock "
                         f"{clock_delay * 1e12:.0f} ps late")
    return trace[:len(stream)]


# ── Gear after a reversal (DR-10) ─────────────────────────────────────────

# early (1) or late (0), run lengths alternating from early
GEAR_RUNS = (40, 30, 20, 100, 3, 90, 1, 120)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def gear(dut):
    """A scripted decision stream in tracking; 4*KI must not return within
    GEAR_QUIET cycles of a reversal, and must appear after long runs."""
    stream = []
    for k, length in enumerate(GEAR_RUNS):
        stream += [(k % 2 == 0, False)] * length
    trace = await stream_codes(dut, stream, 0.0)

    steps = [trace[k + 1] - trace[k] for k in range(len(trace) - 1)]
    reversals = [k for k in range(1, len(stream)) if stream[k][0] != stream[k - 1][0]]
    gear_steps = [k for k, s in enumerate(steps) if abs(s) >= 2]
    # a decision reaches fine three edges after it is driven
    early = [k for k in gear_steps for r in reversals if 3 < k - r <= GEAR_QUIET]
    dut._log.info("reversals at %s, 4*KI steps at %s", reversals, gear_steps)
    if early:
        raise BenchError(f"4*KI steps at stream cycles {early} within {GEAR_QUIET} "
                         f"of the reversals at {reversals}")
    if not gear_steps:
        raise BenchError("no 4*KI step at all, so the stream did not reach the gear")


# ── Delayed logic clock (DR-25) ───────────────────────────────────────────

# early (1) or late (0) runs alternating from early, after a lead-in of
# missed windows; single and double misses are then set into the runs
DELAY_LEAD   = 8
DELAY_RUNS   = (30, 2, 1, 25, 5, 1, 1, 40, 3, 60, 7, 1, 20)
DELAY_SINGLE = 13
DELAY_DOUBLE = 61


def delay_stream():
    stream = [(False, True)] * DELAY_LEAD
    for k, length in enumerate(DELAY_RUNS):
        stream += [(k % 2 == 0, False)] * length
    for index in range(DELAY_LEAD + 7, len(stream), DELAY_SINGLE):
        stream[index] = (False, True)
    for index in range(DELAY_LEAD + 50, len(stream) - 1, DELAY_DOUBLE):
        stream[index:index + 2] = [(False, True)] * 2
    return stream


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
@cocotb.parametrize(delay_ps=[60, 120])
async def clock_delay(dut, delay_ps):
    """The logic's clock delayed against early and noedge; the fine codes
    must equal those of the undelayed run cycle by cycle."""
    stream = delay_stream()
    undelayed = await stream_codes(dut, stream, 0.0)
    delayed = await stream_codes(dut, stream, delay_ps * 1e-12)

    # KI below half a code moves fine by 0 or 1 code a decision, 1 or 2 in gear
    steps = {abs(undelayed[k + 1] - undelayed[k]) for k in range(len(undelayed) - 1)}
    if not {0, 1, 2} <= steps:
        raise BenchError(f"steps of {sorted(steps)} codes only, so the stream did not "
                         "reach the gear")
    differ = [k for k in range(len(stream)) if delayed[k] != undelayed[k]]
    dut._log.info("clock_delay: %d ps, %d of %d cycles differ", delay_ps, len(differ),
                  len(stream))
    if differ:
        k = differ[0]
        raise BenchError(f"{len(differ)} cycles differ with the clock {delay_ps} ps late, "
                         f"first at cycle {k}: {delayed[k]} against {undelayed[k]}")


# ── fdiv phase across the reference edge in lock (R2-1) ───────────────────

# fdiv lags its armed edge by 3 to 5 ns, which is -1 to +1 ns about the
# following reference edge; the plant cannot place an edge before the call
# that makes it, so the sweep is taken one reference period late.
PHASE_DELAYS = [3e-9 + k * 0.25e-9 for k in range(9)]
PHASE_HOLD   = 300


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def fdiv_phase(dut):
    run, apb, loop, reads, status = await bring_up(dut, "tt", 1, "fdiv_phase",
                                                   fdiv_delay=PHASE_DELAYS[0])
    check_locked(run, reads, status)
    for delay in PHASE_DELAYS:
        loop.plant.fdiv_delay = delay
        before = loop.lol_edges
        await cycles(PHASE_HOLD)
        if loop.lol_edges != before:
            raise BenchError(f"lol with fdiv {delay * 1e9 - 4:+.2f} ns about the reference edge")
    status = await apb.read(control.STATUS)
    if status & control.LOL or not status & control.LOCK:
        raise BenchError(f"status {status:#x} after the sweep")
