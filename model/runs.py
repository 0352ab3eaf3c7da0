# ════════════════════════════════════════════════════════════════════════════
#  runs.py                model runs: bring-up, steps, findings
# ════════════════════════════════════════════════════════════════════════════
"""Model runs at one corner, from the blocks bench's parameter table.

Times in seconds unless a name says otherwise.  Each run builds its own
plant and logic, so runs share nothing.
"""

import copy

import numpy as np

from model import control, measure, zmodel

MODES       = (0, 1, 2)
STEP_CYCLES = 2500          # 10 us after a step
FINAL       = 1000          # cycles whose code range is the limit cycle
SETTLE_TOL  = 2.0           # LSB, the limit cycle row's bound


class RunError(RuntimeError):
    pass


class Recorder:
    """The chip's bus, every access kept with its time."""

    def __init__(self, chip):
        self.chip = chip
        self.accesses = []

    def read(self, index):
        value = self.chip.read(index)
        self.accesses.append(("r", index, value, self.chip.time))
        return value

    def write(self, index, value):
        self.chip.write(index, value)
        self.accesses.append(("w", index, value, self.chip.time))


def chip_for(params, divsel, drift_s=None, f_ref=zmodel.F_REF, start_phase=0.37,
             pclk_hz=100e6):
    n = zmodel.MODES[divsel]
    injection = params.injection(n * zmodel.F_REF, drift_s)
    plant = zmodel.Plant(params.ring, injection, zmodel.Reference(f_ref),
                         start_phase=start_phase)
    return control.Chip(plant, pclk_hz=pclk_hz)


def bringup(chip, divsel, driver):
    """The bring-up through driver(bus, divsel) -> (outcome, report).

    lock_s runs from the first access, the release of the soft reset, to the
    status read that saw lock.
    """
    bus = Recorder(chip)
    outcome, report = driver(bus, divsel)
    if not bus.accesses:
        raise RunError("the bring-up made no bus access")
    start = bus.accesses[0][3]
    locked = [a[3] for a in bus.accesses
              if a[0] == "r" and a[1] == control.STATUS and a[2] & control.LOCK]
    lock_s = locked[0] - start if outcome == "locked" and locked else None
    return {"outcome": outcome, "report": report, "lock_s": lock_s,
            "accesses": bus.accesses}


def track(chip, cycles):
    """Run the locked loop on for cycles reference periods."""
    first = len(chip.trace)
    chip.run_until(chip.time + cycles / zmodel.F_REF)
    rows = chip.trace[first:]
    if len(rows) < cycles - 2:
        raise RunError(f"{len(rows)} tracking cycles of {cycles}")
    return rows


def step_response(chip, step_pct, cycles=STEP_CYCLES):
    """Free-running frequency moved by step_pct in lock: settling, limit cycle,
    slips (cycles without exactly one fdiv edge) and missed injections."""
    t_step = chip.time
    chip.plant.scale *= 1 + step_pct / 100
    rows = track(chip, cycles)
    t = np.array([r[0] for r in rows])
    codes = np.array([r[1] for r in rows], dtype=float)
    centre, half = measure.limit_cycle(codes[-FINAL:])
    slips = int(sum(1 for r in rows if r[2] != 1))
    missed = int(sum(1 for r in rows if r[3]))
    lol = bool(chip.ref.status & control.LOL)
    # a loop that lost its reference has not settled, whatever its code does
    settled = None if slips or missed or lol else \
        measure.settle(t, codes, SETTLE_TOL, final=centre, start=t_step)
    return {"settle_s": settled, "limit_lsb": half, "slips": slips, "missed": missed,
            "lol": lol}


def corner_figures(params, driver, notes):
    """settle_us, limit_cycle_lsb and lock_us, worst over the modes, each mode
    at the delta of its own injection-path run.  A mode without path figures
    fails all three."""
    figures = {"settle_us": 0.0, "limit_cycle_lsb": None, "lock_us": 0.0,
               "model_step_slips": 0, "model_step_missed": 0, "model_bringup_failures": 0}
    for divsel in MODES:
        n = zmodel.MODES[divsel]
        tag = f"mode {zmodel.mode_key(n)} GHz"
        try:
            delta = params.delta_s(n * zmodel.F_REF)
            chip = chip_for(params, divsel)
        except zmodel.ModelError as exc:
            notes.append(f"model {tag}: {exc}, so it fails lock_us and settle_us")
            figures.update(lock_us=1e3, settle_us=1e3)
            figures["model_bringup_failures"] += 1
            continue
        figures[f"model_delta_ps_{zmodel.mode_key(n).replace('.', 'p')}"] = delta * 1e12
        run = bringup(chip, divsel, driver)
        if run["lock_s"] is None:
            # no lock, so no step to settle either
            notes.append(f"model {tag}: bring-up ended {run['outcome']}")
            figures.update(lock_us=1e3, settle_us=1e3)
            figures["model_bringup_failures"] += 1
            continue
        figures["lock_us"] = max(figures["lock_us"], run["lock_s"] * 1e6)
        for step in (+1.0, -1.0):
            result = step_response(chip, step)
            settle = result["settle_s"]
            if settle is None:
                figures["settle_us"] = 1e3
                notes.append(f"model {tag}: the {step:+.0f} % step never settled "
                             f"({result['slips']} slips, {result['missed']} missed)")
            else:
                # the limit cycle is the one held after settling
                figures["settle_us"] = max(figures["settle_us"], settle * 1e6)
                figures["limit_cycle_lsb"] = max(figures["limit_cycle_lsb"] or 0.0,
                                                 result["limit_lsb"])
            figures["model_step_slips"] += result["slips"]
            figures["model_step_missed"] += result["missed"]
            if result["lol"]:
                notes.append(f"model {tag}: lol set by the {step:+.0f} % step")
    if figures["limit_cycle_lsb"] is None:
        notes.append("model: no step settled, so no limit cycle was measured")
        figures["limit_cycle_lsb"] = 1e3
    return figures


# ── Linearized loop ───────────────────────────────────────────────────────

def phase_margin_deg(params, divsel, latency=2):
    """Phase margin of the loop linearized about its limit cycle.

    The detector is a relay, so its gain is taken by describing function at
    the limit cycle's edge amplitude, KI*Kd*(L+1), which leaves a loop gain of
    4/(pi*(L+1)) whatever KI and the fine gain are.  The injection's slope
    about theta is the plant's pole.
    """
    import control as ctl

    f_out = zmodel.MODES[divsel] * zmodel.F_REF
    injection = params.injection(f_out)
    slope = (injection.g(injection.theta + 0.01) - injection.g(injection.theta - 0.01)) / 0.02
    gain = 4 / (np.pi * (latency + 1))
    z = ctl.tf("z")
    loop = gain * z ** (-latency) / ((1 - z ** -1) * (1 - slope * z ** -1))
    loop = ctl.tf(loop.num, loop.den, 1 / zmodel.F_REF)
    _, margin, _, crossover = ctl.margin(loop)
    if not np.isfinite(margin):
        raise RunError("the linearized loop has no gain crossover")
    return float(margin)


# ── Findings' runs ────────────────────────────────────────────────────────

PHASES      = 8             # start phases over one ring period
OUT_OF_RANGE = (1e9,)      # 14 to 18 GHz, beyond every band at every corner


def findings(params, driver, notes, divsel=1):
    """The DAC's worst gap under the lock point, the start phase swept over a
    ring period, and references outside the band range."""
    figures = {}

    # worst measured DNL gap placed under the lock point
    chip = chip_for(params, divsel)
    run = bringup(chip, divsel, driver)
    figures["model_gap_lsb"] = params.dnl_worst
    figures["model_gap_limit_lsb"] = 1e3
    if run["lock_s"] is None:
        notes.append(f"model without a gap: bring-up ended {run['outcome']}, so no gap run")
    else:
        rows = track(chip, FINAL)
        centre, _ = measure.limit_cycle([r[1] for r in rows])
        gapped = copy.deepcopy(params)
        gapped.ring.place_gap(int(centre), params.dnl_worst)
        chip = chip_for(gapped, divsel)
        run = bringup(chip, divsel, driver)
        if run["lock_s"] is None:
            notes.append(f"model with the DNL gap at code {int(centre)}: bring-up ended "
                         f"{run['outcome']}")
        else:
            rows = track(chip, 2 * FINAL)
            figures["model_gap_limit_lsb"] = measure.limit_cycle([r[1] for r in rows[-FINAL:]])[1]

    # start phase over one ring period
    worst, failed = 0.0, 0
    for k in range(PHASES):
        chip = chip_for(params, divsel, start_phase=k / PHASES)
        run = bringup(chip, divsel, driver)
        if run["lock_s"] is None:
            failed += 1
            notes.append(f"model start phase {k}/{PHASES}: bring-up ended {run['outcome']}")
        else:
            worst = max(worst, run["lock_s"] * 1e6)
    figures["model_phase_lock_us"] = 1e3 if failed else worst
    figures["model_phase_failures"] = failed

    # references outside the band range must end in band_fail
    wrong = 0
    for f_ref in OUT_OF_RANGE:
        chip = chip_for(params, divsel, f_ref=f_ref)
        run = bringup(chip, divsel, driver)
        notes.append(f"model reference {f_ref / 1e6:g} MHz: bring-up ended {run['outcome']}")
        wrong += run["outcome"] != "band_fail"
    figures["model_out_of_range_misses"] = wrong
    return figures


# ── Gear sweep (DR-10) ────────────────────────────────────────────────────

FRACTIONS = np.round(np.arange(0.0, 1.0, 0.05), 2)
STARTS    = (-125, -12, -4, 4, 12, 125)
KIS       = (77, 128, 169)


def gear_sweep(params, divsel=1, cycles=1200, last=200):
    """Half-range of the code after 1000 cycles and gear engagements after
    the first reversal, worst over the lock point's fraction of an LSB, the
    start offset and KI."""
    ring = params.ring
    f_target = zmodel.MODES[divsel] * zmodel.F_REF
    band = zmodel.nearest_band(ring, f_target)
    lock = int(zmodel.lock_code(ring, band, f_target))

    def drift(code):
        return (1 - f_target / ring.frequency(band, code)) / zmodel.F_REF

    worst_range, worst_returns = 0.0, 0
    for fraction in FRACTIONS:
        delta = (1 - fraction) * drift(lock) + fraction * drift(lock + 1)
        injection = params.injection(f_target, delta)
        for ki in KIS:
            for start in STARTS:
                code0 = min(max(lock + start, 0), 1023)
                _, codes, gears = zmodel.track(ring, band, injection, divsel,
                                               injection.theta / f_target, code0, cycles, ki)
                worst_range = max(worst_range, measure.limit_cycle(codes[-last:])[1])
                moves = np.sign(np.diff(codes))
                moves = moves[moves != 0]
                turns = np.flatnonzero(moves[1:] != moves[:-1])
                if len(turns):
                    first = np.flatnonzero(np.diff(codes))[turns[0] + 1]
                    engaged = np.flatnonzero(np.diff(gears[first:].astype(int)) == 1)
                    worst_returns = max(worst_returns, len(engaged))
    return {"model_gear_limit_lsb": worst_range, "model_gear_returns": worst_returns}
