# ════════════════════════════════════════════════════════════════════════════
#  control.py             control logic cycle model around the plant
# ════════════════════════════════════════════════════════════════════════════
"""The register block, sequencer, calibrations, filter and lock detector of
ip/rtl/txc_ctrl.sv, one reference cycle at a time, closed around the plant
of zmodel.  Chip.read and Chip.write are bus accesses at the model's time,
so the C bring-up runs against it through sw/shim.c.
"""

from model import zmodel

# ── Registers ─────────────────────────────────────────────────────────────

CTRL, CMD, STATUS, BAND, FINE, KI, COUNT, GAIN = range(8)

EN, INJ_EN, TRACK_EN, SOFT_RST = 0x1, 0x2, 0x4, 0x20
BAND_SEARCH, GAIN_NORM, CLEAR_LOL = 0x1, 0x2, 0x4
BUSY, BAND_DONE, BAND_FAIL, NORM_DONE, NORM_FAIL = 0x1, 0x2, 0x4, 0x8, 0x10
LOCK, LOL, SLEWING, REF_LOST = 0x20, 0x40, 0x80, 0x100
STARTING = 0x100            # bus side's mark of a start-up under way, beside the commands

# ── Settings ──────────────────────────────────────────────────────────────

STARTUP     = 250          # reference cycles, 1 us
SETTLE      = 8
SEARCH_COUNT, REFINE_COUNT, NORM_COUNT = 64, 256, 1024
BAND_LIMIT  = 7            # counts of 256, 2.73 %
NORM_CODES  = (64, 960)
GAIN_NOMINAL = 92          # counts per 896 codes over 1024 cycles at 0.01 % a code
GAIN_RANGE  = (23, 368)
KI_PRODUCT  = 96 * GAIN_NOMINAL       # 0.375 LSB a cycle at the nominal gain
KI_RANGE    = (77, 169)    # 0.30 to 0.66 LSB a cycle
LOCK_WINDOW = 256
LOCK_FINE   = 4
TIMEOUT_RUN = 4            # time-outs in consecutive cycles that set lol
SYNC        = 2            # two-flop synchronisers
WATCHDOG    = 64           # bus cycles without the reference count moving


def ki_for(gain):
    return min(max(KI_PRODUCT // gain, KI_RANGE[0]), KI_RANGE[1])


def preset_for(count_low, gain):
    """Fine code at which the two counts place 1024, rounded half up."""
    num = (NORM_COUNT - count_low) * (NORM_CODES[1] - NORM_CODES[0])
    q = (2 * abs(num) + gain) // (2 * gain)
    code = NORM_CODES[0] + (q if num >= 0 else -q)
    return min(max(code, 0), 1023)


# ── Reference domain ──────────────────────────────────────────────────────

class RefDomain:
    """Sequencer, calibration steps, filter and lock detector."""

    def __init__(self, latency=2):
        self.filter = zmodel.Filter(latency)
        self.ctrl = 0
        self.band = 64
        self.preset = 512
        self.ki = 128
        self.count = 0
        self.gain = 0
        self.status = 0
        self.reset()

    def reset(self):
        self.filter.reset()
        self.state = "off"
        self.timer = 0
        self.steps = iter(())
        self.fine_out = 512
        self.hold = self.pdrst = False
        self.track = self.load = False
        self.lock_timer = None
        self.lock_fine = self.lock_from = 0
        self.lock_missed = 0
        self.timeout_run = 0
        self.tmo_sample = None
        self.status &= 0

    def controls(self):
        on = self.state != "off"
        return {"en": on, "divhold": self.state in ("off", "start"),
                "inj_en": self.state in ("restart", "track"), "hold": self.hold,
                "divsel": (self.ctrl >> 3) & 3, "band": self.band,
                "fine": self.filter.fine if self.track else self.fine_out}

    # calibration steps, one yield a reference cycle
    def count_at(self, band, fine, cycles):
        self.band, self.fine_out = band, fine
        for _ in range(SETTLE):
            yield
        start = self.fdiv_total
        for _ in range(cycles):
            yield
        self.last_count = (self.fdiv_total - start) % 4096

    def search(self):
        self.status &= ~(BAND_DONE | BAND_FAIL)
        result = 0
        for bit in range(6, -1, -1):
            trial = result | (1 << bit)
            yield from self.count_at(trial, 512, SEARCH_COUNT)
            if self.last_count > SEARCH_COUNT:
                result = trial
        best = None
        for band in (result, result - 1, result + 1):
            if not 0 <= band <= 127:
                continue
            yield from self.count_at(band, 512, REFINE_COUNT)
            error = abs(self.last_count - REFINE_COUNT)
            if best is None or error < best[0]:
                best = (error, band, self.last_count)
        self.band, self.count = best[1], best[2]
        self.fine_out = self.preset
        self.status |= BAND_DONE | (BAND_FAIL if best[0] > BAND_LIMIT else 0)

    def normalize(self):
        self.status &= ~(NORM_DONE | NORM_FAIL)
        yield from self.count_at(self.band, NORM_CODES[0], NORM_COUNT)
        low = self.last_count
        yield from self.count_at(self.band, NORM_CODES[1], NORM_COUNT)
        high = self.last_count
        self.gain, self.count = (high - low) & 0xFFFF, high
        gain = high - low
        if GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
            self.ki = ki_for(gain)
            self.preset = preset_for(low, gain)
            self.status |= NORM_DONE
        else:
            self.status |= NORM_DONE | NORM_FAIL
        self.fine_out = self.preset

    # one reference edge, with early, noedge and tmo as the falling edge before it took them
    def clock(self, fdiv_total, fdiv_at_fall, early, noedge, tmo, commands):
        self.fdiv_total = fdiv_total
        enabled = bool(self.ctrl & EN)
        tracking = bool(self.ctrl & TRACK_EN) and bool(self.ctrl & INJ_EN)
        timeout = self.tmo_sample is not None and tmo != self.tmo_sample
        self.tmo_sample = tmo
        fine, rail = self.filter.fine, self.filter.rail
        if CLEAR_LOL in commands:
            self.status &= ~(LOL | LOCK)
            self.lock_timer = None

        if not enabled:
            if self.state != "off":
                self.state, self.track, self.load = "off", False, False
                self.status &= ~(LOCK | BUSY)
                self.fine_out = 512
        elif self.state == "off":
            self.state, self.timer = "start", STARTUP
            self.status |= BUSY
        elif self.state == "start":
            self.timer -= 1
            if self.timer == 0:
                self.state = "idle"
                self.status &= ~BUSY
        elif self.state == "idle":
            self.fine_out = self.preset
            if BAND_SEARCH in commands:
                self.state, self.steps = "busy", self.search()
                self.status |= BUSY
            elif GAIN_NORM in commands:
                self.state, self.steps = "busy", self.normalize()
                self.status |= BUSY
            elif tracking:
                self.state, self.timer = "restart", 0
        elif self.state == "busy":
            try:
                next(self.steps)
            except StopIteration:
                self.state = "idle"
                self.status &= ~BUSY
        elif self.state == "restart":
            if not tracking:
                self.state = "idle"
            else:
                self.hold = self.timer == 0
                self.pdrst = self.timer < 2
                self.load = self.timer < 3
                self.timer += 1
                if self.timer == 4:
                    self.state, self.load, self.track = "track", False, True
                    self.lock_timer = None
        elif self.state == "track":
            if not tracking:
                self.state, self.track = "idle", False
                self.preset = self.filter.fine
                self.status &= ~LOCK

        self.filter.clock(self.track, self.load, self.preset, self.ki, early, noedge)
        if self.state == "track":
            self.detect(fdiv_at_fall, fine, rail, noedge, timeout)
        self.timeout_run = min(self.timeout_run + 1, TIMEOUT_RUN - 1) if timeout else 0
        self.status = (self.status & ~SLEWING) | (SLEWING if self.filter.slewing else 0)

    def detect(self, fdiv_at_fall, fine, rail, noedge, timeout):
        """txc_lockdet, one call a tracking cycle, from its inputs before the edge."""
        locked, lost = bool(self.status & LOCK), bool(self.status & LOL)
        if self.lock_timer is None:
            self.new_window(fdiv_at_fall, fine, 0)
            return

        # a run of cycles with a time-out is one miss, and noedge alone none
        missed = timeout and self.timeout_run == 0
        stuck = timeout and self.timeout_run == TIMEOUT_RUN - 1
        window_end = self.lock_timer == LOCK_WINDOW - 1
        right = (fdiv_at_fall - self.lock_from) % 4096 == LOCK_WINDOW
        drifted = abs(fine - self.lock_fine) > LOCK_FINE

        # lock and loss of lock
        if rail:
            self.status = (self.status | LOL) & ~LOCK
        elif lost:
            pass
        elif not locked:
            if not noedge and not timeout and not drifted and window_end and right:
                self.status |= LOCK
        elif (missed and self.lock_missed) or stuck or (window_end and not timeout and not right):
            self.status = (self.status | LOL) & ~LOCK

        # count window
        if lost:
            return
        if window_end or (not locked and (noedge or timeout or drifted)):
            self.new_window(fdiv_at_fall, fine, int(locked and missed))
        elif timeout:
            # reference edges may be left out around a time-out, so the
            # count starts again and the miss is kept
            self.lock_timer, self.lock_from = 0, fdiv_at_fall
            self.lock_missed += int(missed)
        else:
            self.lock_timer += 1

    def new_window(self, fdiv_at_fall, fine, missed):
        self.lock_timer, self.lock_from, self.lock_fine = 0, fdiv_at_fall, fine
        self.lock_missed = missed


# ── Chip: bus, reference domain and plant ─────────────────────────────────

class Chip:
    """Bus accesses at model time; every access takes two bus cycles."""

    def __init__(self, plant, pclk_hz=100e6, latency=2):
        self.plant = plant
        self.ref = RefDomain(latency)
        self.bus_cycle = 1.0 / pclk_hz
        self.time = 0.0
        self.writes = []              # (time due, index, value)
        self.commands = []            # (time due, bits)
        self.pending = 0              # bus side busy from a command or enable write
        self.acked = False
        self.fdiv_total = 0
        self.fdiv_times = []
        self.window = zmodel.Window(0.0, None, False, False)
        self.window_queue = []
        self.tmo = False
        self.last_edge = None
        self.last_move = 0.0
        self.lol_bus = False
        self.ref_edges = 0
        self.trace = []               # (time, fine, fdiv rises, noedge) while tracking
        self.history = []             # (time, band, fine, state) at every edge

    # reference domain up to time t
    def run_until(self, t):
        reference = self.plant.reference
        for edge in [e for e in reference.edges_until(t) if self.last_edge is None or e > self.last_edge]:
            self.ref_edge(edge)
        self.time = t

    def ref_edge(self, edge):
        due = [w for w in self.writes if w[0] <= edge]
        self.writes = [w for w in self.writes if w[0] > edge]
        for _, index, value in due:
            self.apply(index, value)
        commands = set()
        for when, bits in [c for c in self.commands if c[0] <= edge]:
            for bit in (BAND_SEARCH, GAIN_NORM, CLEAR_LOL):
                if bits & bit:
                    commands.add(bit)
        self.commands = [c for c in self.commands if c[0] > edge]

        # fdiv rises before this edge, and before the falling edge half a
        # period earlier for the lock count
        period = self.plant.reference.period_at(edge) or 1.0 / zmodel.F_REF
        total = sum(1 for f in self.fdiv_times if f <= edge)
        half = edge - 0.5 * period
        at_fall = self.fdiv_total + sum(1 for f in self.fdiv_times if f <= half)
        self.fdiv_total += total
        self.fdiv_times = [f for f in self.fdiv_times if f > edge]
        # the logic takes the detector's outputs and tmo on the falling edge
        # after the last reference edge that came, so a pulse left out takes
        # none, and two time-outs before one falling edge cancel in tmo
        previous = edge - period if self.last_edge is None else self.last_edge
        while self.window_queue and self.window_queue[0].t_j <= previous + 0.5 * period:
            self.window = self.window_queue.pop(0)
            self.tmo ^= self.window.timeout

        ref = self.ref
        applied = bool(commands - {CLEAR_LOL}) or any(i == CTRL for _, i, _ in due)
        ref.clock(self.fdiv_total, at_fall, self.window.early, self.window.noedge, self.tmo,
                  commands)
        if self.pending:
            if ref.state in ("busy", "start"):
                self.acked = True
            elif self.acked or applied:
                self.pending, self.acked = 0, False
        if ref.track:
            self.trace.append((edge, ref.filter.fine, total, self.window.noedge))
        controls = ref.controls()
        self.history.append((edge, controls["band"], controls["fine"], ref.state))

        if self.ref_edges % 16 == 15:
            self.last_move = edge
        self.ref_edges += 1
        self.last_edge = edge
        events = self.plant.advance(edge + period, ref.controls())
        self.fdiv_times += events.fdiv
        self.window_queue += events.windows

    def apply(self, index, value):
        ref = self.ref
        if index == CTRL:
            if value & SOFT_RST:
                keep = value
                ref.__init__(ref.filter.latency)
                ref.ctrl = keep
                self.lol_bus = False
            else:
                ref.ctrl = value
        elif index == BAND:
            ref.band = value & 0x7F
        elif index == FINE:
            ref.preset = value & 0x3FF
            ref.fine_out = ref.preset if ref.state != "busy" else ref.fine_out
        elif index == KI:
            ref.ki = value & 0x3FF

    # bus
    def ref_lost(self):
        return self.time - self.last_move > WATCHDOG * self.bus_cycle + 16 / zmodel.F_REF

    def access(self):
        self.run_until(self.time + 2 * self.bus_cycle)

    def write(self, index, value):
        self.access()
        due = self.time + SYNC / zmodel.F_REF
        if index == CMD:
            self.commands.append((due, value))
            if value & CLEAR_LOL:
                self.lol_bus = False
            if value & (BAND_SEARCH | GAIN_NORM):
                self.pending = value & (BAND_SEARCH | GAIN_NORM)
        elif index in (CTRL, BAND, FINE, KI):
            if index == CTRL and value & EN and not self.ref.ctrl & EN:
                self.pending = STARTING
            self.writes.append((due, index, value & 0xFFFF))

    def read(self, index):
        self.access()
        ref = self.ref
        if index == CTRL:
            return ref.ctrl
        if index == STATUS:
            status = ref.status
            if self.pending:
                status |= BUSY
            if self.ref_lost():
                self.lol_bus = True
                failed = BAND_FAIL if self.pending & BAND_SEARCH else \
                    NORM_FAIL if self.pending & GAIN_NORM else 0
                status = (status & ~BUSY) | REF_LOST | failed
            if self.lol_bus:
                status |= LOL
            return status
        return {BAND: ref.band, FINE: ref.controls()["fine"], KI: ref.ki,
                COUNT: ref.count & 0xFFFF, GAIN: ref.gain, CMD: 0}.get(index, 0)
