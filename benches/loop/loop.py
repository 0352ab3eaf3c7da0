# ════════════════════════════════════════════════════════════════════════════
#  loop.py                closed-loop lock run on transistors
# ════════════════════════════════════════════════════════════════════════════
"""loop.py [--corner tt] [--modes 3.5,4.0,4.5] [--rundir DIR] [--maxstep 2.5p]
           [--plot PNG] [--step -1] [--step-cycles 30] [--no-lock] [--no-step]
           [--gap 3[,4,5][,6-]]... [--lock-gap 1] [--droop 12m]
           [--start-codes 3.5=600,4.5=420] [--processes 4] [--clock-delay 60p]"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spicerun                                   # noqa: E402
from injpath import injpath                       # noqa: E402
from model import compare, control, measure       # noqa: E402
from model.mismatch import joined                 # noqa: E402

# ── Settings ──────────────────────────────────────────────────────────────

F_REF      = 250e6
MODES      = {"3.5": (0, 14), "4.0": (1, 16), "4.5": (2, 18)}
LOCK_MODE  = "4.0"         # lock and step runs; every other mode gets a spur run
# first band timed: the bands the loop bench settled on at each corner, so
# that one free run and its secant step usually agree
BAND_START = {"tt": {"3.5": 43, "4.0": 33, "4.5": 25},
              "ss": {"3.5": 22, "4.0": 15, "4.5": 10},
              "ff": {"3.5": 84, "4.0": 67, "4.5": 54}}
BAND_C0    = 33.5          # fixed ring load in band steps, tt ring bench
KI         = 128           # 0.5 LSB per cycle, 8 fraction bits, free runs only
CODE_A     = 512
CODE_B     = 640
T_INJ      = 15e-9         # injection enabled, after the filter has loaded its preset; a locked run enables it at its placement
T_SETTLE   = 10e-9         # bias and ring settled to 0.02 % in frequency at ss (0.15 % at 6.5 ns)
T_FREE     = 14.5e-9       # free run: settle, then 16 to 20 ring periods
T_PLACE    = 14.5e-9       # a locked run pauses here, times its own free ring and places the reference
T_RST      = 1e-9          # filter reset released, three reference edges before the placement
T_PARK     = 1e-6          # the tracking start until the placement sets it
SETTLED    = 200e-6        # ring frequency drift allowed over the placement's timed span
# reference source to J's rising edge, the receiver and the window's close;
# each corner's from the first windows of its locked runs in the CI run of
# e583e53, where 45 ps at every corner put the first window 10 ps off at ss and ff
REF_TO_J   = {"tt": 42.7e-12, "ss": 54.3e-12, "ff": 34.3e-12}
ARM_LEAD   = 1.5           # ring periods from tc's rise to its window's A edge (about one), with margin
PHASE_UI   = 0.2           # reference edge after the ring's at the first window
HOLD        = 40
MAX_CYCLES  = 80
SPUR_CYCLES = 50
GAP_CYCLES  = 9             # a lock-mode gap run that ends in a stopped reference
# The lock mode's gap run goes on into a phase hit: every reference edge from
# HIT_AFTER pulses after the gap on comes HIT_UI output periods early. The
# gap is judged on the cycles before the hit and the hit on the HIT_CYCLES
# from it. A ring never back in phase after the hit reads HIT_CYCLES, so it
# must stay above the hit's bound of 4 periods. The hit waits five periods
# for the gap, since at ss bounded early injections take four to bring the
# ring back, and a hit on a ring still late adds to its lateness.
HIT_AFTER   = 5
HIT_UI      = -0.6
HIT_CYCLES  = 5
# supply droop of make refgap: vdd alone steps down, the serializer's loads
# stay on vdl
DROOP_AT     = 3            # the step's edge starts half a period before this pulse
DROOP_EDGE   = 1e-9
DROOP_CYCLES = 30
CHUNK       = 2
PROCESSES   = 4
IVERILOG    = "/usr/local/bin/iverilog"
REF_BRIDGE  = 1e-12       # adc_bridge delay of the logic's clock, before --clock-delay

# ff stopped on a time step too small beside d_cosim events at 2.5 ps
MAXSTEP = {"tt": "2.5p", "ss": "2.5p", "ff": "2p"}

BITS_F = [f"f{k}" for k in range(9, -1, -1)]
BITS_B = [f"b{k}" for k in range(6, -1, -1)]

DECK = """txclock closed loop
.include corner.spice
.include cells.spice
.include levels.spice
.param tref={t_ref} tdel={t_del} tinj={t_inj} ttrack={t_track} trst={t_rst}

* supplies: the IP on vdd, serializer loads on vdl
vdd    vdd    0  {{vdd}}
vdl    vdl    0  {{vdd}}

* reference, 200 ohm source with 20 ps edges
vref   refsrc 0  {ref_source}
rref   refsrc refin 200

* control pins through 1 kohm
ven    ens    0  {{vdd}}
vinj   injs   0  pwl(0 0 {{tinj}} 0 {{tinj+20p}} {inj_high})
vhold  holds  0  0
vdivh  divhs  0  pwl(0 {{vdd}} 1n {{vdd}} 1.02n 0)
vpdrst pdrs   0  pwl(0 {{vdd}} 2n {{vdd}} 2.02n 0)
vds1   ds1s   0  {ds1}
vds0   ds0s   0  {ds0}
ren    ens    en      1k
rinj   injs   inj_en  1k
rhold  holds  hold    1k
rdivh  divhs  divhold 1k
rpdrst pdrs   pdrst   1k
rds1   ds1s   divsel1 1k
rds0   ds0s   divsel0 1k

* core
Xcore refin en divhold inj_en hold pdrst {fbits} {bbits} divsel1 divsel0
+     ckp ckn ref q noedge tmo fdiv vdd 0 txc_core

* serializer clock inputs
Xlp    ckp vdl 0 ckpl INVx8_ASAP7_75t_R
Xln    ckn vdl 0 cknl INVx8_ASAP7_75t_R
Cckp   ckp 0 {{wire*10f}}
Cckn   ckn 0 {{wire*10f}}

* logic pins: reset and track from the bench
* the filter resets on a falling rst_n, so it falls after time zero
vrstn  rstn_a  0 pwl(0 {{vdd}} 50p {{vdd}} 70p 0 {{trst}} 0 {{trst+20p}} {{vdd}})
vtrack track_a 0 {track_pwl}

* filter RTL through d_cosim
* the logic's clock has its own bridge, so a clock delay moves ref alone
abrref [ref] [refd] rbridge
.model rbridge adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay={ref_delay}
+ fall_delay={ref_delay}
abrin  [rstn_a track_a q noedge] [rstd trackd earlyd noedged] abridge
.model abridge adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1p fall_delay=1p
adut   [refd rstd trackd earlyd noedged] [{fdig} {bdig}] track
.model track d_cosim simulation="ivlng" delay=10p
+ sim_args=["./track_top.vvp" "+preset={preset}" "+ki={ki}" "+band={band}"]
abrout [{fdig}] [{fana}] dbridge
.model dbridge dac_bridge out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} input_load=1f
+ t_rise=20p t_fall=20p

* fine bits through 1 kohm
{fine}

* band bits, static during a run
{bands}

.ic v(xcore.p0)=0 v(xcore.p1)={{vdd}} v(xcore.p2)=0 v(xcore.p3)={{vdd}}
.options method=trap
* only the vectors that the bench reads: with every node kept, an 80 ns
* lock run held 326 MB against 26 MB and took 20 % more CPU alone, at the
* same Newton iterations
.save {saved}
.end
"""


class LoopError(RuntimeError):
    pass


class Stopped(LoopError):
    pass


# ── Deck ──────────────────────────────────────────────────────────────────

class Gap:
    """Reference pulses left out of a run, counted from its first placed
    edge: the pulses in `missing`, and every pulse from `stop` on."""

    def __init__(self, missing=(), stop=None):
        self.missing = tuple(sorted(set(missing)))
        self.stop = stop
        if any(k < 1 for k in self.missing) or (stop is not None and stop < 1):
            raise LoopError(f"gap {self}: pulse 0 starts the run and is never left out")
        if stop is not None and any(k >= stop for k in self.missing):
            raise LoopError(f"gap {self}: a pulse left out after the stop")

    @classmethod
    def parse(cls, text):
        """'3' one pulse, '3,4,5' three in a row, '3,5-' pulse 3 and every
        pulse from 5 on."""
        missing, stop = [], None
        for word in text.split(","):
            word = word.strip()
            if re.fullmatch(r"\d+-", word) and stop is None:
                stop = int(word[:-1])
            elif re.fullmatch(r"\d+", word):
                missing.append(int(word))
            else:
                raise LoopError(f"gap {text!r}: not a list of pulses such as 3,4,5 or 3,5-")
        if not missing and stop is None:
            raise LoopError(f"gap {text!r}: no pulse left out")
        return cls(missing, stop)

    def keeps(self, k):
        return k not in self.missing and (self.stop is None or k < self.stop)

    def last(self):
        """The last pulse left out, the stop's first for a stopped reference."""
        return self.stop if self.stop is not None else self.missing[-1]

    def __str__(self):
        words = [str(k) for k in self.missing]
        if self.stop is not None:
            words.append(f"{self.stop}-")
        return ",".join(words)


def reference_source(t_del, gap=None, cycles=120):
    """Pulse source, or a PWL of the same edges with the pulses of `gap` left out."""
    if gap is None:
        return "pulse(0 {vdd} {tdel} 20p 20p {tref/2-20p} {tref})"
    rises = [t_del + k / F_REF for k in range(cycles) if gap.keeps(k)]
    return "pwl(" + " ".join(reference_points(rises, "{vdd}")) + ")"


def reference_points(rises, high):
    """PWL points of 20 ps reference pulses, half a period high, at `rises`."""
    t_ref, edge = 1 / F_REF, 20e-12
    points = ["0 0"]
    for rise in rises:
        fall = rise + t_ref / 2
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {high}",
                   f"{fall:.6e} {high}", f"{fall + edge:.6e} 0"]
    return points


def parked_rises():
    """Reference edges ahead of a locked run's placement, timed so that the
    placement stop falls in a low half, a quarter period after a fall."""
    t_ref = 1 / F_REF
    first = (T_PLACE - 0.75 * t_ref) % t_ref
    return [first + k * t_ref for k in range(int((T_PLACE - first) / t_ref) + 1)
            if first + k * t_ref < T_PLACE]


def placed_rises(t_first, cycles, gap=None, hit=None):
    """The parked edges, then edges every reference period from t_first,
    which lies after the placement stop, with the pulses of `gap` left
    out. With hit = (pulse, seconds), every edge from that pulse on is
    moved by seconds, negative for early."""
    if t_first <= T_PLACE + 0.1e-9:
        raise LoopError(f"first placed reference edge at {t_first:.4g} s, not after the "
                        f"placement stop at {T_PLACE:.4g} s")
    if hit is not None and (hit[0] < 1 or abs(hit[1]) >= 0.5 / F_REF):
        raise LoopError(f"phase hit {hit}: not from pulse 1 on by less than half a "
                        f"reference period")
    placed = [t_first + k / F_REF + (hit[1] if hit and k >= hit[0] else 0.0)
              for k in range(cycles) if gap is None or gap.keeps(k)]
    return parked_rises() + placed


def deck_text(mode, band, preset, t_del, t_track, inj=True, gap=None, clock_delay=0.0,
              ki=KI, placed=False):
    """The loop deck.  With placed, the reference runs the parked edges and
    tracking waits at T_PARK until the run's placement stop alters both."""
    divsel, _ = MODES[mode]
    fdig = " ".join(f"{b}d" for b in BITS_F)
    bdig = " ".join(f"{b}d" for b in BITS_B)
    fana = " ".join(f"{b}a" for b in BITS_F)
    fine = []
    for bit in BITS_F:
        fine.append(f"r{bit} {bit}a {bit} 1k")
        fine.append(f"Cw{bit} {bit} 0 {{wire*1f}}")
    bands = []
    for bit in BITS_B:
        high = (band >> int(bit[1:])) & 1
        bands.append(f"v{bit} {bit}s 0 {'{vdd}' if high else '0'}")
        bands.append(f"r{bit} {bit}s {bit} 1k")
    if placed:
        t_track, t_rst = T_PARK, T_RST
        ref_source = "pwl(" + " ".join(reference_points(parked_rises(), "{vdd}")) + ")"
    else:
        t_rst = t_del + 1e-9
        ref_source = reference_source(t_del, gap)
    if t_track is None:
        track_pwl = "0"
    else:
        track_pwl = f"pwl(0 0 {t_track:.6e} 0 {t_track + 20e-12:.6e} {{vdd}})"
    return DECK.format(
        ref_source=ref_source,
        t_ref=f"{1 / F_REF:.6e}", t_del=f"{t_del:.6e}", t_inj=f"{T_INJ:.6e}",
        t_track=f"{(t_track or 0):.6e}", t_rst=f"{t_rst:.6e}",
        inj_high="{vdd}" if inj else "0",
        ds1="{vdd}" if divsel & 2 else "0", ds0="{vdd}" if divsel & 1 else "0",
        fbits=" ".join(BITS_F), bbits=" ".join(BITS_B),
        fdig=fdig, bdig=bdig, fana=fana,
        preset=preset, ki=ki, band=band, track_pwl=track_pwl,
        ref_delay=f"{REF_BRIDGE + clock_delay:.6e}",
        fine="\n".join(fine), bands="\n".join(bands), saved=saved_vectors())


def compile_rtl(rundir):
    vvp = rundir / "track_top.vvp"
    cmd = [IVERILOG, "-g2012", "-Wall", "-Wno-timescale", "-s", "track_top",
           "-o", str(vvp), str(ROOT / "benches/loop/track_top.sv"),
           str(ROOT / "ip/rtl/txc_filter.sv")]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0 or not vvp.exists():
        raise LoopError(f"iverilog failed:\n{proc.stdout}{proc.stderr}")


def count_devices(rundir, deck):
    """Transistors of the flattened deck, an m-array counted once."""
    text = "\n".join((rundir / name).read_text() for name in ("cells.spice",))
    for line in (rundir / "levels.spice").read_text().splitlines():
        if line.lower().startswith(".include"):
            text += "\n" + Path(line.split(None, 1)[1].strip()).read_text()
    subckts, current = {}, None
    for raw in joined(text):
        line = raw.split("$")[0].strip()
        low = line.lower()
        if low.startswith(".subckt"):
            current = line.split()[1].lower()
            subckts[current] = []
        elif low.startswith(".ends"):
            current = None
        elif current and line and line[0] in "NnXx":
            subckts[current].append(line)

    def count(name, seen=()):
        if name in seen:
            raise LoopError(f"recursive subcircuit {name}")
        total = 0
        for line in subckts.get(name, []):
            if line[0] in "Nn":
                total += 1
            else:
                words = [w for w in line.split() if "=" not in w]
                total += count(words[-1].lower(), seen + (name,))
        return total

    total = 0
    for raw in joined(deck):
        line = raw.split("$")[0].strip()
        if line[:1] in ("N", "n"):
            total += 1
        elif line[:1] in ("X", "x"):
            words = [w for w in line.split() if "=" not in w]
            total += count(words[-1].lower())
    return total


# ── ngspice in pipe mode ──────────────────────────────────────────────────

FATAL = re.compile(r"(?im)^\s*error\b|timestep too small|simulation\(s\) aborted|"
                   r"fatal|can't find|cannot open|no such")


class Spice:
    """One ngspice process driven line by line, so that a run can pause."""

    def __init__(self, deck_path, rundir, log):
        self.core = spicerun.Core().acquire()
        self.log = open(log, "w")
        self.proc = subprocess.Popen(
            ["ngspice", "-p", deck_path.name], cwd=rundir, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.cmd("echo started")

    def cmd(self, line):
        self.proc.stdin.write(f"{line}\necho @@end@@\n")
        self.proc.stdin.flush()
        out = []
        while True:
            text = self.proc.stdout.readline()
            if not text:
                self.log.write("".join(out))
                raise LoopError(f"ngspice ended during '{line}'")
            if text.strip() == "@@end@@":
                break
            out.append(text)
        out = "".join(out)
        self.log.write(out)
        self.log.flush()
        if re.search(r"(?i)timestep too small", out):
            raise LoopError(f"ngspice stopped on a time step too small during '{line}'")
        bad = FATAL.search(out)
        if bad:
            raise LoopError(f"ngspice: '{bad.group(0).strip()}' during '{line}'")
        refused = spicerun.refused(out)
        if refused:
            raise LoopError(f"ngspice did not carry out '{line[:60]}': '{refused}'")
        return out

    def value(self, expr):
        out = self.cmd(f"print {expr}")
        match = re.search(r"=\s*([-+0-9.eE]+)", out)
        if not match:
            raise LoopError(f"no value for {expr}")
        return float(match.group(1))

    def cpu_seconds(self):
        """User and system time of this ngspice process so far."""
        fields = Path(f"/proc/{self.proc.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def count_iterations(self):
        """Charge this process's Newton iterations so far to the thread."""
        if spicerun.add_iterations(self.cmd("rusage totiter")) is None:
            raise LoopError("ngspice printed no iteration count")

    def kill(self):
        self.proc.kill()
        self.proc.wait()
        self.log.close()
        self.core.release()

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=60)
        finally:
            self.log.close()
            self.core.release()
        if self.proc.returncode not in (0, None):
            raise LoopError(f"ngspice exit {self.proc.returncode}")


SAVED = ["ref", "ckp", "ckn", "fdiv", "q", "noedge", "tmo", "xcore.p0", "xcore.p4",
         "xcore.j", "xcore.w", "xcore.tc"] + BITS_F


def saved_vectors():
    """The vectors that a loop run keeps and writes: SAVED and the supply's
    current."""
    return " ".join(f"v({v})" for v in SAVED) + " vdd#branch"


# ngspice processes of the whole bench, and a flag that ends the other runs
# once one has failed
_slots = threading.BoundedSemaphore(PROCESSES)
_failed = threading.Event()
_printing = threading.Lock()


def progress(text):
    with _printing:
        print(f"* {text}", flush=True)


class Refine(LoopError):
    """A placement stop found the code too far from the target to go on."""

    def __init__(self, code, note):
        super().__init__(note)
        self.code = code


def simulate(rundir, name, deck, t_stop, maxstep, until=None, place=None):
    """Run a deck to t_stop; with until = (stops, check), pause at each stop
    and end once check(waves) is true.  With place, pause at T_PLACE and
    call place(waves), which returns the ngspice alter lines, the true end
    and the until of the rest of the run; t_stop is then only a bound.
    A failed run is never repeated."""
    with _slots:
        if _failed.is_set():
            raise Stopped(f"{name}: not started, another run failed")
        try:
            return simulate_once(rundir, name, deck, t_stop, maxstep, until, place)
        except LoopError as exc:
            if "too small" in str(exc):
                raise LoopError(f"{rundir.name}/{name}: {exc}, with the largest step at "
                                f"{maxstep} (see {name}.log); give --maxstep a smaller "
                                f"step") from None
            raise


def simulate_once(rundir, name, deck, t_stop, maxstep, until, place=None):
    path = rundir / f"{name}.sp"
    path.write_text(deck)
    sim = Spice(path, rundir, rundir / f"{name}.log")
    vectors = saved_vectors()
    placed = None
    try:
        sim.cmd("set wr_singlescale")
        sim.cmd("set wr_vecnames")
        sim.cmd("option numdgt=9")
        wall = time.monotonic()
        stops = list(until[0]) if until else []
        waves = rundir / f"{name}.txt"
        if place:
            sim.cmd(f"stop when time > {T_PLACE:.6e}")
        elif stops:
            sim.cmd(f"stop when time > {stops[0]:.6e}")
        # uic: the TSPC divider has no DC operating point to find
        sim.cmd(f"tran 0.5p {t_stop:.6e} 0 {maxstep} uic")

        # placement: the run's own free ring sets the reference and tracking
        if place:
            sim.cmd(f"wrdata {waves.name} {vectors}")
            placed = place(waves)
            for line in placed.alters:
                sim.cmd(line)
            t_stop, until = placed.t_end, placed.until
            stops = (list(until[0]) if until else []) + [t_stop]
            sim.cmd("delete all")
            sim.cmd(f"stop when time > {stops[0]:.6e}")
            sim.cmd("resume")
        done = False
        for index in range(len(stops) + 1):
            end = sim.value("time[length(time)-1]")
            sim.cmd(f"wrdata {waves.name} {vectors}")
            if end >= t_stop * (1 - 1e-6):
                done = True
                break
            if until and until[1](waves):
                break
            if _failed.is_set():
                raise Stopped(f"{name}: ended, another run failed")
            sim.cmd("delete all")
            if index + 1 < len(stops):
                sim.cmd(f"stop when time > {stops[index + 1]:.6e}")
            sim.cmd("resume")
        points = sim.value("length(time)")
        end = sim.value("time[length(time)-1]")
        cpu = sim.cpu_seconds()
        sim.count_iterations()
        sim.close()
    except BaseException as exc:
        if isinstance(exc, Refine):
            exc.cpu = sim.cpu_seconds()
            sim.count_iterations()
        sim.kill()
        raise
    return waves, {"t_end": end, "points": points, "cpu": cpu,
                   "wall": time.monotonic() - wall, "complete": done, "placed": placed}


# ── Figures ───────────────────────────────────────────────────────────────

def load(waves):
    t, cols = measure.read_waveforms(waves, SAVED + ["vdd#branch"])
    return t, cols


def level(vdd):
    return 0.5 * vdd


def ring_frequency(waves, vdd, t_from, periods=20, least=8):
    """Mean frequency of A over up to `periods` whole periods after t_from."""
    t, cols = load(waves)
    edges = measure.crossings(t, cols["xcore.p4"], level(vdd), "rise")
    edges = edges[edges > t_from]
    periods = min(periods, len(edges) - 1)
    if periods < least:
        raise LoopError(f"{waves.name}: {len(edges)} ring edges after {t_from:.3g} s")
    return periods / (edges[periods] - edges[0])


def window_edges(waves, vdd):
    """Rising edges of A in the windows of a run, each the first A edge
    after p0 rises with tc high."""
    t, cols = load(waves)
    opens = measure.crossings(t, cols["xcore.p0"], level(vdd), "rise")
    rises = measure.crossings(t, cols["xcore.p4"], level(vdd), "rise")
    edges = []
    for t_open in opens:
        if np.interp(t_open, t, cols["xcore.tc"]) > level(vdd):
            later = rises[rises > t_open]
            if len(later) and (not edges or later[0] > edges[-1]):
                edges.append(later[0])
    return np.array(edges)


def next_window(edges, f_free, n_div, t_after):
    """The free ring's first window edge after t_after, carried forward from
    the last window edge seen by whole divider periods of n_div ring periods."""
    if not len(edges):
        raise LoopError("no window edge to carry forward")
    period = n_div / f_free
    last = edges[-1]
    return last + max(0, np.ceil((t_after - last) / period)) * period


def first_window_edge(waves, vdd, t_after):
    """Rising edge of A in the first window that opens after t_after."""
    t, cols = load(waves)
    opens = measure.crossings(t, cols["xcore.p0"], level(vdd), "rise")
    for t_open in opens[opens > t_after]:
        if np.interp(t_open, t, cols["xcore.tc"]) > level(vdd):
            rises = measure.crossings(t, cols["xcore.p4"], level(vdd), "rise")
            later = rises[rises > t_open]
            if len(later):
                return later[0]
    raise LoopError(f"{waves.name}: no window after {t_after:.3g} s")


def fine_codes(t, cols, times, vdd):
    codes = []
    for when in times:
        code = 0
        for bit in BITS_F:
            code = 2 * code + (np.interp(when, t, cols[bit]) > level(vdd))
        codes.append(code)
    return np.array(codes, dtype=float)


def lock_state(waves, vdd, n_div, t_start):
    t, cols = load(waves)
    j_rise = measure.crossings(t, cols["xcore.j"], level(vdd), "rise")
    j_rise = j_rise[j_rise > t_start - 0.5 / F_REF]
    a_rise = measure.crossings(t, cols["xcore.p4"], level(vdd), "rise")
    if len(j_rise) < 3:
        return None
    errors = measure.cycle_errors(a_rise, j_rise, n_div)
    # code in force during each cycle, read half a reference period in
    codes = fine_codes(t, cols, j_rise[:-1] + 0.5 / F_REF, vdd)
    lock = measure.lock_figures(errors.err, errors.counts, codes, n_div,
                                hold=min(HOLD, len(codes)), times=j_rise[:-1],
                                start=t_start)
    return t, cols, j_rise, errors, codes, lock


def enough(vdd, n_div, t_start):
    def check(waves):
        state = lock_state(waves, vdd, n_div, t_start)
        return state is not None and state[5].locked_cycles >= HOLD
    return check


# ── Run ───────────────────────────────────────────────────────────────────

class Context(dict):
    __getattr__ = dict.__getitem__


def tag(mode):
    """Mode as it stands in a figure name, 3p5 for 3.5."""
    return mode.replace(".", "p")


def workspace(ctx, name):
    folder = spicerun.prepare(ctx.rundir / name, ctx.corner)
    compile_rtl(folder)
    return folder


def calibrate(corner, mode, rundir, maxstep, clock_delay=0.0):
    """Band and fine preset from free runs of the deck itself."""
    divsel, n_div = MODES[mode]
    ctx = Context(corner=corner, mode=mode, n_div=n_div, f_target=n_div * F_REF,
                  maxstep=maxstep, rundir=Path(rundir), cpu=0.0, notes=[],
                  clock_delay=clock_delay)
    ctx["folder"] = folder = workspace(ctx, f"calibration_{tag(mode)}")
    ctx["vdd"] = vdd = float(os.environ.get("SIGNOFF_VDD")
                             or spicerun.corner_table()[corner]["vdd"])
    f_target = ctx.f_target
    runs = 0

    # the period is close to linear in the band code: the first step uses the
    # tt load model, later steps the secant through the bands already timed
    band = BAND_START.get(corner, BAND_START["tt"])[mode]
    timed = {}
    for attempt in range(4):
        waves, stats = simulate(folder, f"free_a{attempt}",
                                deck_text(mode, band, CODE_A, 1e-9, None, inj=False,
                                          clock_delay=clock_delay),
                                T_FREE, maxstep)
        ctx["cpu"] += stats["cpu"]
        runs += 1
        timed[band] = ring_frequency(waves, vdd, T_SETTLE)
        ctx.notes.append(f"{mode} GHz mode, band {band}: {timed[band] / 1e9:.4f} GHz "
                         f"at code {CODE_A}")
        if len(timed) == 1:
            slope = (1 / timed[band]) / (BAND_C0 + band)
        else:
            (b0, f0), (b1, f1) = list(timed.items())[-2:]
            if b1 != b0 and f1 != f0:
                slope = (1 / f1 - 1 / f0) / (b1 - b0)
        # a neighbour is timed too: at ss the first band left the preset 229
        # codes below mid, where the line through 512 and 640 put the ring
        # 0.3 % off the turn of the injection-path bench's ladder
        wanted = min(127, max(0, round(band + (1 / f_target - 1 / timed[band]) / slope)))
        if wanted in timed:
            break
        band = wanted

    # the bank's low bits are uneven, so the nearest band timed is taken
    band = min(timed, key=lambda b: abs(timed[b] - f_target))
    f_a = timed[band]
    waves, stats = simulate(folder, "free_b",
                            deck_text(mode, band, CODE_B, 1e-9, None, inj=False,
                                      clock_delay=clock_delay),
                            T_FREE, maxstep)
    ctx["cpu"] += stats["cpu"]
    runs += 1
    f_b = ring_frequency(waves, vdd, T_SETTLE)
    gain = (f_b - f_a) / (CODE_B - CODE_A)
    if gain <= 0:
        raise LoopError(f"{mode} GHz mode: fine gain {gain:.3g} Hz per code is not positive")
    preset = int(round(CODE_A + (f_target - f_a) / gain))
    if not 8 <= preset <= 1015:
        raise LoopError(f"{mode} GHz mode: preset {preset} outside the fine range at band "
                        f"{band}: {f_a / 1e9:.4f} GHz at code {CODE_A}, "
                        f"{gain / f_target * 1e6:.1f} ppm per code")

    counts, ki = normalized_ki(gain, f_target)
    ctx.notes.append(f"{mode} GHz mode: normalization would count {counts}, KI {ki} "
                     f"({ki / 256:.2f} LSB per cycle)")
    ctx.update(band=band, gain=gain, preset=preset, ki=ki,
               free_points=[(CODE_A, f_a), (CODE_B, f_b)])
    progress(f"run calibration_{tag(mode)}: {runs} free runs, {ctx.cpu / 60:.1f} CPU min")
    return ctx


def normalized_ki(gain, f_target):
    """fdiv's count difference over 1024 reference cycles between fine codes
    64 and 960, taken from the line through the free runs, and the KI that
    the logic's gain normalization sets from it."""
    counts = int(round(control.NORM_COUNT * (control.NORM_CODES[1] - control.NORM_CODES[0])
                       * gain / f_target))
    if counts < 1:
        raise LoopError(f"fine gain {gain:.3g} Hz per code gives no count")
    return counts, control.ki_for(counts)


def free_settle(waves, vdd):
    """Relative change of the free ring's frequency between the two halves
    of the span that the placement times, from T_SETTLE to T_PLACE."""
    middle = 0.5 * (T_SETTLE + T_PLACE)
    first = ring_frequency(waves, vdd, T_SETTLE, periods=6, least=4)
    second = ring_frequency(waves, vdd, middle, periods=6, least=4)
    return second / first - 1


def placement(ctx, code, phase_ui, cycles, refine=False, gap=None, until=None, hit=None,
              droop=None):
    """The placement stop of a locked run: the free ring's frequency and its
    first window edge whose tc rises after the stop, from the run itself, the
    enable of injection just before that tc, then the reference
    edge that puts J phase_ui after A there, or with phase_ui None one
    cycle's drift of the free ring away from it, as after a step from lock.
    cycles reference periods run from that edge, with the pulses of `gap`
    left out and every edge from pulse hit[0] on moved by hit[1] seconds;
    until(t_start) gives the pauses of the rest of the run.  With droop
    (volts), vdd steps down by that much over DROOP_EDGE from half a period
    before pulse DROOP_AT.  With refine, a code more than one step off the
    target ends the run (Refine)."""
    result = Context()

    def place(waves):
        f_free = ring_frequency(waves, ctx.vdd, T_SETTLE)
        exact = code + (ctx.f_target - f_free) / ctx.gain
        better = int(round(exact))
        ctx.free_points.append((code, f_free))
        if refine and abs(better - code) > 1:
            raise Refine(better, f"{ctx.mode} GHz mode, preset {code} refined to {better}: "
                                 f"{f_free / 1e9:.5f} GHz")
        settle = free_settle(waves, ctx.vdd)
        if abs(settle) > SETTLED:
            raise LoopError(f"{waves.name}: the free ring still moves by {settle * 1e6:.0f} ppm "
                            f"between {T_SETTLE:.3g} and {T_PLACE:.3g} s")
        offset = phase_ui
        if offset is None:
            offset = -ctx.n_div * (1 - f_free / ctx.f_target)
        # a window arms as tc rises with inj_en high, about a ring period
        # before its A edge, and a window armed by the enable itself opens
        # late and times out; so injection is enabled while tc is low, just
        # before the tc of the first placed window rises
        lead = ARM_LEAD / f_free
        t_a = next_window(window_edges(waves, ctx.vdd), f_free, ctx.n_div,
                          T_PLACE + 0.2e-9 + lead)
        t_enable = t_a - lead - 0.1e-9
        t_start = t_a + offset / ctx.f_target
        t_first = t_start - REF_TO_J[ctx.corner]
        rises = placed_rises(t_first, cycles + 2, gap, hit)
        track = t_start + 1e-9
        high = f"{ctx.vdd:.6g}"
        alters = ["alter @vref[pwl] = [ " + " ".join(reference_points(rises, high)) + " ]",
                  f"alter @vtrack[pwl] = [ 0 0 {track:.6e} 0 {track + 20e-12:.6e} {high} ]",
                  f"alter @vinj[pwl] = [ 0 0 {t_enable:.6e} 0 {t_enable + 20e-12:.6e} {high} ]"]
        t_droop = None
        if droop:
            t_droop = t_start + (DROOP_AT - 0.5) / F_REF
            alters.append(supply_step(ctx.vdd, droop, t_droop))
        t_end = t_start + cycles / F_REF + 0.6e-9
        result.update(f_free=f_free, t_start=t_start, t_first=t_first, code=code,
                      exact=exact, phase_ui=offset, settle=settle, t_droop=t_droop)
        return Context(alters=alters, t_end=t_end,
                       until=until(t_start) if until else None)

    return place, result


def supply_step(vdd, droop, t_from):
    """The alter that steps vdd down by droop over DROOP_EDGE from t_from;
    vdd's DC source takes the PWL as it stands."""
    return (f"alter @vdd[pwl] = [ 0 {vdd:.6g} {t_from:.6e} {vdd:.6g} "
            f"{t_from + DROOP_EDGE:.6e} {vdd - droop:.6g} ]")


def placed_run(ctx, folder, name, code, phase_ui, cycles, refine=False, gap=None, until=None,
               hit=None, droop=None):
    """A locked run from time zero, placed at its own stop; a refined code
    starts the run again at that code, once."""
    cpu = 0.0
    for attempt in range(2 if refine else 1):
        place, start = placement(ctx, code, phase_ui, cycles, refine and attempt == 0, gap,
                                 until, hit, droop)
        deck = deck_text(ctx.mode, ctx.band, code, 0.0, None, inj=True,
                         clock_delay=ctx.clock_delay, ki=ctx.ki, placed=True)
        bound = T_PLACE + (cycles + 2) / F_REF + 1e-9
        try:
            waves, stats = simulate(folder, name, deck, bound, ctx.maxstep, place=place)
        except Refine as exc:
            ctx.notes.append(str(exc))
            cpu += exc.cpu
            code = exc.code
            continue
        stats["cpu"] += cpu
        return waves, stats, start
    raise LoopError(f"{name}: no placement")


def until_held(ctx, cycles):
    """Pauses every CHUNK cycles from HOLD on, and the check that ends the
    run once HOLD locked cycles are held, for a run tracking from t_start."""
    def until(t_start):
        t_ref = 1 / F_REF
        stops = [t_start + k * t_ref + 0.6e-9 for k in range(HOLD, cycles, CHUNK)]
        return stops, enough(ctx.vdd, ctx.n_div, t_start)
    return until


def judge(ctx, waves, t_start, table):
    """Lock flags of a run, its spur from ckp and its delta from the free
    output periods over the last HOLD cycles, and its per-cycle table."""
    state = lock_state(waves, ctx.vdd, ctx.n_div, t_start)
    if state is None:
        raise LoopError(f"{waves.name}: no injected windows")
    t, cols, j_rise, errors, codes, lock = state
    held_from = j_rise[-HOLD - 1] if len(j_rise) > HOLD else j_rise[0]
    held_to = j_rise[-1]
    ck_rise = measure.crossings(t, cols["ckp"], level(ctx.vdd), "rise")
    ck_held = ck_rise[(ck_rise >= held_from) & (ck_rise < held_to)]
    ck_held = ck_held[:ctx.n_div * (len(ck_held) // ctx.n_div)]
    spur = measure.spur_dbc(ck_held, F_REF, ctx.f_target)
    try:
        delta = measure.free_periods(ck_held, j_rise, ctx.n_div, 1 / F_REF)
    except measure.MeasureError as exc:
        raise LoopError(f"{waves.name}: no delta over the held cycles, {exc}") from None

    with open(table, "w") as handle:
        handle.write("cycle,time_ns,error_ps,count,fine,locked\n")
        for k in range(len(codes)):
            handle.write(f"{k},{(j_rise[k] - t_start) * 1e9:.4f},"
                         f"{errors.err[k] * 1e12:.3f},{errors.counts[k]},"
                         f"{int(codes[k])},{int(lock.locked[k])}\n")
    return Context(t=t, cols=cols, j_rise=j_rise, errors=errors, codes=codes, lock=lock,
                   held_from=held_from, held_to=held_to, spur=spur, delta=delta)


def held_figures(ctx, held):
    mode = tag(ctx.mode)
    return {
        f"spur_dbc_{mode}":      held.spur.worst,
        f"delta_ps_{mode}":      held.delta * 1e12,
        f"delta_dbc_{mode}":     measure.sawtooth_dbc(held.delta, ctx.f_target),
        f"band_{mode}":          ctx.band,
        f"locked_cycles_{mode}": held.lock.locked_cycles,
        f"cycles_run_{mode}":    len(held.codes),
        f"ki_{mode}":            ctx.ki,
    }


def lock_run(ctx, plot=None):
    """Preset from the free runs, reference PHASE_UI off, until HOLD locked
    cycles are seen or MAX_CYCLES have run."""
    folder = workspace(ctx, "lock")
    waves, stats, start = placed_run(ctx, folder, "lock", ctx.preset, PHASE_UI, MAX_CYCLES,
                                     refine=True, until=until_held(ctx, MAX_CYCLES))
    t_start, preset = start.t_start, start.code
    table = folder / "cycles.csv"
    held = judge(ctx, waves, t_start, table)
    t, cols, j_rise, codes, lock = held.t, held.cols, held.j_rise, held.codes, held.lock
    cycles = len(codes)
    fdiv_rise = measure.crossings(t, cols["fdiv"], level(ctx.vdd), "rise")
    fdiv_counts = np.histogram(fdiv_rise, bins=j_rise)[0]
    final_mean = float(np.mean(codes[-HOLD:]))
    cpu = stats["cpu"] / 60
    progress(f"run lock: {cycles} cycles, {cpu:.1f} CPU min")

    # a run that never locks reports a lock time beyond any limit
    sim_time = stats["t_end"]
    figures = {"lock_ns": (lock.time * 1e9) if lock.time is not None else 1e6}
    figures.update(held_figures(ctx, held))
    figures.update({
        "power_mw":            power_mw(t, cols, ctx.vdd, held.held_from, held.held_to),
        "preset_error_lsb":    preset - final_mean,
        "preset_code":         preset,
        "free_code":           start.exact,
        "mean_step_ps":        sim_time / stats["points"] * 1e12,
        "cpu_s_per_100ns":     stats["cpu"] / (sim_time * 1e7),
        "free_run_ghz":        start.f_free / 1e9,
        "free_settle_ppm":     start.settle * 1e6,
        "fine_gain_ppm":       ctx.gain / ctx.f_target * 1e6,
        "worst_held_error_ps": (lock.worst_error or 0.0) * 1e12,
        "fdiv_missing":        int(np.sum(fdiv_counts[-HOLD:] != 1)),
        "lock_cpu_minutes":    cpu,
    })
    ctx["lock_series"] = (held.errors.err[:cycles].copy(), codes.copy())
    if plot:
        plot_lock(table, plot, ctx.corner, ctx.mode)
    return figures


def spur_run(ctx, code):
    """Started in lock at the code, J placed the injection-path bench's theta
    from the free ring's A, which is where the loop holds, until HOLD locked
    cycles are held or SPUR_CYCLES have run."""
    name = f"spur_{tag(ctx.mode)}"
    folder = workspace(ctx, name)
    waves, stats, start = placed_run(ctx, folder, name, code, ctx.path.theta * ctx.f_target,
                                     SPUR_CYCLES, until=until_held(ctx, SPUR_CYCLES))
    t_start = start.t_start
    held = judge(ctx, waves, t_start, folder / f"{name}.csv")
    cpu = stats["cpu"] / 60
    progress(f"run {name}: {len(held.codes)} cycles, {cpu:.1f} CPU min")

    mode = tag(ctx.mode)
    figures = held_figures(ctx, held)
    figures.update({
        f"start_code_{mode}":       code,
        f"start_error_lsb_{mode}":  code - float(np.mean(held.codes[-HOLD:])),
        f"spur_cpu_minutes_{mode}": cpu,
    })
    return figures


def step_run(ctx, step_pct=-1.0, cycles=30, gap=None, prefix="step", hit=None, droop=None):
    """Started in lock with the fine code moved by step_pct of frequency, so
    that the first window meets the ring one cycle's drift off the reference;
    with gap (a Gap), its reference pulses after the start are left out; with
    hit = (pulse, output periods), every reference edge from that pulse on
    is moved; with droop (volts), vdd steps down DROOP_AT cycles in."""
    folder = workspace(ctx, prefix)
    moved = int(round(ctx.preset + step_pct / 100 * ctx.f_target / ctx.gain))
    shift = None if hit is None else (hit[0], hit[1] / ctx.f_target)
    waves, stats, start = placed_run(ctx, folder, prefix, moved, None, cycles, gap=gap,
                                     hit=shift, droop=droop)
    t_start, vdd, n_div = start.t_start, ctx.vdd, ctx.n_div
    t, cols = load(waves)
    rows = step_cycles(t, cols, vdd, n_div, t_start, cycles,
                       stop=None if gap is None else gap.stop, hit=shift)
    table = folder / f"{prefix}.csv"
    with open(table, "w") as handle:
        handle.write("cycle,count,window,noedge,late,error_ps,fine\n")
        for k, row in enumerate(rows):
            handle.write(f"{k},{row['count']},{int(row['window'])},{int(row['noedge'])},"
                         f"{int(row['late'])},{row['error'] * 1e12:.3f},{row['fine']}\n")
    cpu = stats["cpu"] / 60
    progress(f"run {prefix}: {len(rows)} cycles, {cpu:.1f} CPU min")

    if prefix == "step":
        ctx["step_series"] = ([row["error"] if row["window"] else np.nan for row in rows],
                              [row["fine"] for row in rows])
        ctx["step_code"] = moved - ctx.preset
    counts = np.array([row["count"] for row in rows])
    missed = [not row["window"] or row["noedge"] for row in rows]
    windowed = [row["error"] for row in rows if row["window"]]
    codes = [row["fine"] for row in rows]
    slips = np.flatnonzero(counts != n_div)

    # the gap is judged on the cycles before the hit, the hit on its own
    figures = {}
    if gap is not None:
        before = rows if hit is None else rows[:hit[0]]
        figures |= gap_figures(ctx, prefix, gap, before, t, cols, t_start,
                               None if hit is None else rows[hit[0]]["ref"])
    if hit is not None:
        figures |= hit_figures(ctx, folder, hit, rows, t, cols)
    if droop:
        shortest, longest = half_periods(t, cols, ("ckp",), level(vdd),
                                         t_start - 0.5 / F_REF)
        ctx.notes.append(f"{prefix}: vdd {droop * 1e3:g} mV down over "
                         f"{DROOP_EDGE * 1e9:g} ns from {(start.t_droop - t_start) * 1e9:.2f} ns "
                         f"after tracking starts, the serializer's loads on vdl held")
        figures |= {f"{prefix}_mv":           droop * 1e3,
                    f"{prefix}_max_half_pct": longest * ctx.f_target * 100,
                    f"{prefix}_min_half_pct": shortest * ctx.f_target * 100}
    return figures | {
        f"{prefix}_cycles":        len(rows),
        f"{prefix}_code_moved":    moved - ctx.preset,
        f"{prefix}_slips":         len(slips),
        f"{prefix}_first_slip":    int(slips[0]) if len(slips) else -1,
        f"{prefix}_missed":        int(np.sum(missed)),
        f"{prefix}_late_decisions": int(sum(row["late"] for row in rows if row["window"])),
        f"{prefix}_peak_error_ps": (float(np.max(np.abs(windowed))) * 1e12
                                    if windowed else 1e6),
        f"{prefix}_code_first":    int(codes[0]),
        f"{prefix}_start_ui":      start.phase_ui,
        f"{prefix}_code_last":     int(codes[-1]),
        f"{prefix}_cpu_minutes":   cpu,
    }


def gap_figures(ctx, prefix, gap, rows, t, cols, t_start, t_end=None):
    """The windows that timed out, the periods after the gap until the ring
    is in phase for good, and the shortest and longest ckp and ckn
    half-periods against the nominal period, up to t_end."""
    timed_out, back = measure.gap_recovery(
        [row["error"] for row in rows], [row["count"] for row in rows],
        [row["window"] for row in rows], [row["noedge"] for row in rows],
        ctx.n_div, min(gap.last(), len(rows) - 1))
    shortest, longest = half_periods(t, cols, ("ckp", "ckn"), level(ctx.vdd),
                                     t_start - 0.5 / F_REF, t_end)
    no_window = [k for k, row in enumerate(rows) if not row["window"]]
    ctx.notes.append(f"{prefix}: pulses {gap} left out; windows timed out in cycles "
                     f"{timed_out or 'none'}, no window in {no_window or 'none'}, "
                     + ("never back in phase" if back is None
                        else f"in phase {back} periods after the gap")
                     + f" (cycles 0 to {len(rows) - 1})")
    figures = {}
    if gap.stop is not None:
        # the receiver is AC-coupled and self-biased, so its output may still
        # move once its input has drifted to the bias point
        stopped_at = t_start + (gap.stop - 0.5) / F_REF
        stray = measure.crossings(t, cols["ref"], level(ctx.vdd), "rise")
        stray = stray[stray > stopped_at]
        figures[f"{prefix}_stray_ref_edges"] = len(stray)
        if len(stray):
            ctx.notes.append(f"{prefix}: ref rose {len(stray)} times after the reference "
                             f"stopped, first {(stray[0] - stopped_at) * 1e9:.2f} ns after "
                             f"its last pulse was due")
    return figures | {
        f"{prefix}_timeouts":      len(timed_out),
        f"{prefix}_no_window":     len(no_window),
        # a ring never back in phase reads as the whole run, past any bound
        f"{prefix}_back_periods":  len(rows) if back is None else back,
        f"{prefix}_min_half_pct":  shortest * ctx.f_target * 100,
        f"{prefix}_max_half_pct":  longest * ctx.f_target * 100,
    }


def hit_figures(ctx, folder, hit, rows, t, cols):
    """A phase hit with the reference present: lol from the lock detector's
    RTL fed with the run's own noedge and tmo from the cycle before the hit,
    the periods from the hit until every later cycle is in phase, and the
    shortest and longest ckp and ckn half-periods from the hit's edge on."""
    pulse, shift_ui = hit
    after = rows[pulse:]
    timed_out, back = measure.gap_recovery(
        [row["error"] for row in after], [row["count"] for row in after],
        [row["window"] for row in after], [row["noedge"] for row in after], ctx.n_div, 0)
    shortest, longest = half_periods(t, cols, ("ckp", "ckn"), level(ctx.vdd),
                                     rows[pulse]["ref"])

    read = falling_levels(t, cols, level(ctx.vdd), ("noedge", "tmo"), rows[pulse - 1]["ref"],
                          rows[-1]["ref"] + 1 / F_REF)
    lol, misses, events = replay_lol(read["noedge"], read["tmo"], folder / "lolreplay")
    ctx.notes.append(f"phase hit: every reference from pulse {pulse} on {shift_ui:+g} UI; "
                     f"windows timed out in cycles "
                     f"{[pulse + k for k in timed_out] or 'none'}, "
                     + ("never back in phase" if back is None
                        else f"in phase {back} periods after the hit")
                     + f"; the lock detector fed noedge {bits(read['noedge'])} and tmo "
                       f"{bits(read['tmo'])} from cycle {pulse - 1}: lol {lol}, "
                       f"misses {misses}, events {events}")
    return {
        "hit_ui":            shift_ui,
        "hit_lol":           lol,
        "hit_misses":        misses,
        "hit_timeouts":      len(timed_out),
        # never back in phase reads as the cycles run from the hit, past its bound
        "hit_back_periods":  len(after) if back is None else back,
        "hit_min_half_pct":  shortest * ctx.f_target * 100,
        "hit_max_half_pct":  longest * ctx.f_target * 100,
    }


def bits(flags):
    return "".join("1" if flag else "0" for flag in flags)


def replay_lol(noedge, tmo, rundir):
    """(lol, misses, events) of the lock detector's RTL, brought to lock and
    then fed noedge and tmo, one value a reference cycle."""
    try:
        from lolreplay import replay
    except ImportError as exc:
        raise LoopError(f"no lock detector replay: {exc}") from None
    Path(rundir).mkdir(parents=True, exist_ok=True)
    try:
        result = replay(list(noedge), list(tmo), rundir)
    except Exception as exc:
        raise LoopError(f"lock detector replay: {exc}") from exc
    if not isinstance(result, dict) or not {"lol", "misses"} <= set(result):
        raise LoopError(f"lock detector replay gave {result!r}, not lol and misses")
    lol, misses = result["lol"], result["misses"]
    if not isinstance(lol, (bool, np.bool_, int)) or lol not in (0, 1):
        raise LoopError(f"lock detector replay gave lol {lol!r}")
    if not isinstance(misses, (int, np.integer)) or isinstance(misses, bool) or misses < 0:
        raise LoopError(f"lock detector replay gave misses {misses!r}")
    return int(lol), int(misses), result.get("events")


def half_periods(t, cols, names, level, start=None, end=None):
    """The shortest and longest time between adjacent crossings of any of
    the waves in names, from start to end. The spans from start to a wave's
    first crossing and from its last to end count toward the longest, so
    that a clock standing still at either end is not missed; they are never
    longer than the half-period that holds them."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise LoopError("half-periods: time is not a rising sequence")
    start = t[0] if start is None else start
    end = t[-1] if end is None else end
    if not t[0] <= start < end <= t[-1]:
        raise LoopError(f"half-periods: span {start:.4g} to {end:.4g} s outside the "
                        f"waveform's {t[0]:.4g} to {t[-1]:.4g} s")
    if not names:
        raise LoopError("half-periods: no wave named")
    shortest, longest = math.inf, 0.0
    for name in names:
        if name not in cols:
            raise LoopError(f"half-periods: no wave {name}")
        wave = np.asarray(cols[name], dtype=float)
        if wave.shape != t.shape or not np.all(np.isfinite(wave)):
            raise LoopError(f"half-periods: {name} is not a finite wave of the time's length")
        edges = np.sort(np.concatenate([measure.crossings(t, wave, level, "rise"),
                                        measure.crossings(t, wave, level, "fall")]))
        edges = edges[(edges >= start) & (edges <= end)]
        if len(edges) < 3:
            raise LoopError(f"half-periods: {name} crosses {level:.3g} V {len(edges)} times "
                            f"from {start:.4g} to {end:.4g} s, too few")
        halves = np.diff(edges)
        shortest = min(shortest, float(halves.min()))
        longest = max(longest, float(halves.max()), edges[0] - start, end - edges[-1])
    return shortest, float(longest)


def falling_levels(t, cols, level, names, start, end=None):
    """Each wave of names, high or low, at every falling edge of ref from
    start to end."""
    falls = measure.crossings(t, cols["ref"], level, "fall")
    falls = falls[(falls >= start) & (falls <= (t[-1] if end is None else end))]
    if not len(falls):
        raise LoopError(f"no falling reference edge after {start:.4g} s")
    return {name: [bool(np.interp(fall, t, cols[name]) > level) for fall in falls]
            for name in names}


def step_cycles(t, cols, vdd, n_div, t_start, cycles, stop=None, hit=None):
    """Per reference cycle: ring edges counted, whether a window closed with J
    rising inside it, noedge and the decision after it, J less A, fine code,
    and the reference edge that starts it.

    Cycles are bounded by the reference's own rising edges, so a cycle in
    which J never rose still counts as a cycle with no window. Edges left
    out (the gap runs) are put back on the grid, so that each cycle is judged
    on its own. With stop, the index of the first pulse of a stopped
    reference, the grid runs on from there at the reference period, and any
    edge that the receiver makes after the stop is left out of it. With hit
    = (pulse, seconds), the reference edges from that pulse on came that much
    off the grid, and the ring's edges are counted up to where that pulse was
    due, so that the move itself is not read as a slip."""
    ref_rise = measure.crossings(t, cols["ref"], level(vdd), "rise")
    ref_rise = ref_rise[ref_rise > t_start - 0.5 / F_REF]
    if not len(ref_rise):
        raise LoopError(f"no reference edge for {cycles} cycles")
    grid = [ref_rise[0]]
    for edge in ref_rise[1:]:
        while edge - grid[-1] > 1.5 / F_REF:
            grid.append(grid[-1] + 1 / F_REF)
        grid.append(edge)
    if stop is not None:
        grid = grid[:stop]
        while len(grid) < cycles + 1:
            grid.append(grid[-1] + 1 / F_REF)
    ref_rise = np.array(grid[:cycles + 1])
    if len(ref_rise) < cycles + 1:
        raise LoopError(f"{len(ref_rise)} reference edges for {cycles} cycles")
    due = ref_rise.copy()
    if hit is not None and hit[0] <= cycles:
        due[hit[0]] -= hit[1]
    a_rise = measure.crossings(t, cols["xcore.p4"], level(vdd), "rise")
    j_rise = measure.crossings(t, cols["xcore.j"], level(vdd), "rise")
    counts = measure.cycle_errors(a_rise, due, n_div).counts
    codes = fine_codes(t, cols, ref_rise[:-1] + 0.5 / F_REF, vdd)
    rows = []
    for k in range(cycles):
        inside = j_rise[(j_rise >= ref_rise[k]) & (j_rise < ref_rise[k + 1])]
        row = {"count": int(counts[k]), "window": len(inside) > 0, "noedge": False,
               "late": False, "error": 0.0, "fine": int(codes[k]), "ref": float(ref_rise[k])}
        if len(inside):
            t_j = inside[0]
            after = t_j + 1e-9
            row["noedge"] = bool(np.interp(after, t, cols["noedge"]) > level(vdd))
            row["late"] = bool(np.interp(after, t, cols["q"]) < level(vdd))
            row["error"] = float(t_j - a_rise[np.argmin(np.abs(a_rise - t_j))])
        rows.append(row)
    return rows


def path_run(ctx):
    """The injection-path bench at the mode's band and preset: theta, delta,
    the transfer and the time-out for the model, and the code at which the
    loop will hold, N * T_free = T_ref + delta."""
    name = f"path_{tag(ctx.mode)}"
    with _slots:
        if _failed.is_set():
            raise Stopped(f"{name}: not started, another run failed")
        try:
            figures, points, ladder, cpu_s, first = injpath.measure_ladders(
                ctx.rundir / name, ctx.corner, ctx.mode, ctx.band, ctx.preset,
                maxstep=float(ctx.maxstep.rstrip("p")) * 1e-12, vdd=ctx.vdd,
                far=ctx.mode == LOCK_MODE)
        except (injpath.InjPathError, spicerun.SpiceError, measure.MeasureError) as exc:
            raise LoopError(f"{name}: {exc}") from None
    if first is not None:
        ctx.notes.append(f"{name}: {first}; again with the wide ladder")
    figures["cpu_minutes"] = cpu_s / 60
    delta = figures["delta_ps"] * 1e-12
    f_lock = ctx.n_div / (1 / F_REF + delta)
    code = int(round(ctx.preset + (f_lock - figures["f_free_ghz"] * 1e9) / ctx.gain))
    ctx["path"] = compare.PathFigures(figures["theta_ps"] * 1e-12, delta, tuple(points),
                                      figures.get("timeout_ui", 0.5))
    ctx["lock_code"] = code
    cycles = len(injpath.schedule(injpath.LADDERS[ladder], ctx.mode, ctx.mode == LOCK_MODE))
    progress(f"run {name}: {cycles} "
             f"cycles, {figures['cpu_minutes']:.1f} CPU min")
    mode = tag(ctx.mode)
    keep = ("delta_ps", "theta_ps", "theta_res_ps", "injected_ps", "a_shift_ps", "rest_ps",
            "out_less_rep_ps", "timeout_ui", "cpu_minutes")
    result = {f"path_{name}_{mode}": figures[name] for name in keep if name in figures}
    result[f"path_code_{mode}"] = code
    return result


_counts = {}
_counts_lock = threading.Lock()


def iteration_figures(counts):
    """Newton iterations in millions by run and for the bench; a run with an
    uncounted ngspice process fails the bench's total."""
    figures = {}
    for (kind, mode), (count, missed) in sorted(counts.items()):
        if missed:
            raise LoopError(f"{kind} run of the {mode} GHz mode: {missed} ngspice runs "
                            f"printed no iteration count")
        name = kind if kind in ("lock", "step", "gap", "droop") else f"{kind}_{tag(mode)}"
        figures[f"{name}_iterations_m"] = count / 1e6
    figures["iterations_m"] = sum(figures.values())
    return figures


def guarded(key, task, *args):
    """Run a task; a failure ends the other runs at their next pause.

    The free runs and the injection-path bench go first in the pool of
    cores, since every long run of their mode waits on them. The task's
    Newton iterations are kept under its key."""
    spicerun.set_rank(0 if task in (calibrate, path_run) else 2)
    counted, uncounted = spicerun.thread_iterations()
    try:
        return task(*args)
    except BaseException:
        _failed.set()
        raise
    finally:
        after, missed = spicerun.thread_iterations()
        with _counts_lock:
            _counts[key] = (after - counted, missed - uncounted)


def run(corner, rundir, maxstep, modes=tuple(MODES), plot=None, step_pct=-1.0,
        step_cycles=30, lock=True, gaps=(), lock_gap=None, start_codes=None,
        processes=PROCESSES,
        clock_delay=0.0, droop=None):
    """Free runs of every mode side by side; then the lock and step runs in
    the 4.0 GHz mode and a spur run in every other mode, each as soon as its
    mode is calibrated, with at most `processes` ngspice processes at once.
    start_codes ({mode: code}) sets a spur run's start code in place of its
    mode's preset. clock_delay holds back the filter's reference clock alone.
    droop (volts) adds a run in the 4.0 GHz mode from lock with vdd stepped
    down."""
    global _slots
    _slots = threading.BoundedSemaphore(processes)
    _failed.clear()
    wall = time.monotonic()
    spur_modes = [mode for mode in MODES if mode in modes and mode != LOCK_MODE]
    start_codes = dict(start_codes or {})
    for mode, code in start_codes.items():
        if mode not in spur_modes:
            raise LoopError(f"start code for the {mode} GHz mode, which has no spur run")
        if not 0 <= code <= 1023:
            raise LoopError(f"start code {code} for the {mode} GHz mode is not a fine code")

    def follow(ctx):
        runs = []
        if droop and ctx.mode == LOCK_MODE:
            runs.append((("droop", ctx.mode), step_run, ctx, 0.0, DROOP_CYCLES, None, "droop",
                         None, droop))
        if gaps:
            return runs + [((f"gap{case}", ctx.mode), step_run, ctx,
                             0.0 if step_pct is None else step_pct, step_cycles, gap,
                             f"gap{case}_{tag(ctx.mode)}")
                           for case, gap in enumerate(gaps, 1)]
        if ctx.mode != LOCK_MODE:
            return [(("spur", ctx.mode), spur_run, ctx,
                     start_codes.get(ctx.mode, ctx.lock_code))]
        if lock:
            runs.append((("lock", ctx.mode), lock_run, ctx, plot))
        if step_pct is not None:
            runs.append((("step", ctx.mode), step_run, ctx, step_pct, step_cycles))
        if lock_gap is not None:
            cycles, hit = lock_gap_plan(lock_gap)
            runs.append((("gap", ctx.mode), step_run, ctx, 0.0, cycles, lock_gap, "gap", hit))
        return runs

    contexts, results, errors = {}, {}, []
    _counts.clear()
    with ThreadPoolExecutor(len(modes) + 3) as pool:
        pending = {pool.submit(guarded, ("calibration", mode), calibrate, corner, mode, rundir,
                               maxstep, clock_delay):
                   ("calibration", mode) for mode in MODES if mode in modes}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                key = pending.pop(future)
                try:
                    result = future.result()
                except Exception as exc:
                    errors.append(exc)
                    continue
                if key[0] == "calibration":
                    # the 4.0 GHz lock and step runs need no prediction, so
                    # they start beside the injection-path bench
                    contexts[key[1]] = result
                    pending[pool.submit(guarded, ("path", key[1]), path_run,
                                        result)] = ("path", key[1])
                    if key[1] == LOCK_MODE:
                        for name, task, *args in follow(result):
                            pending[pool.submit(guarded, name, task, *args)] = name
                    continue
                results[key] = result
                if key[0] == "path" and key[1] != LOCK_MODE:
                    for name, task, *args in follow(contexts[key[1]]):
                        pending[pool.submit(guarded, name, task, *args)] = name
    if errors:
        raise next((exc for exc in errors if not isinstance(exc, Stopped)), errors[0])

    # worst over the modes first, then each run's own figures
    merged = {}
    order = [("lock", LOCK_MODE)] + [("spur", mode) for mode in spur_modes]
    order += [("step", LOCK_MODE), ("gap", LOCK_MODE), ("droop", LOCK_MODE)]
    order += [(f"gap{case}", mode) for mode in MODES for case in range(1, len(gaps) + 1)]
    order += [("path", mode) for mode in MODES]
    for key in order:
        merged.update(results.get(key, {}))
    figures = {}
    if "lock_ns" in merged:
        figures["lock_ns"] = merged.pop("lock_ns")
    held = [value for name, value in merged.items() if name.startswith("locked_cycles_")]
    spurs = [value for name, value in merged.items() if name.startswith("spur_dbc_")]
    if spurs:
        figures["locked_cycles"] = min(held)
        figures["spur_dbc"] = max(spurs)
    figures.update(merged)

    # the bench's delta against the locked run's, each mode
    for mode in MODES:
        bench, held = f"path_delta_ps_{tag(mode)}", f"delta_ps_{tag(mode)}"
        if bench in figures and held in figures:
            figures[f"path_delta_error_ps_{tag(mode)}"] = figures[bench] - figures[held]

    lock_ctx = contexts.get(LOCK_MODE)
    if lock_ctx and "lock_series" in lock_ctx and "step_series" in lock_ctx:
        figures.update(compare_model(lock_ctx, figures))
    first = contexts[next(mode for mode in MODES if mode in contexts)]
    figures["devices"] = count_devices(
        first.folder, deck_text(first.mode, first.band, first.preset, 1e-9, None))
    for mode in MODES:
        if mode in contexts:
            figures[f"calibration_cpu_minutes_{tag(mode)}"] = contexts[mode].cpu / 60
    figures["cpu_minutes"] = sum(value for name, value in figures.items()
                                 if "cpu_minutes" in name)
    figures.update(iteration_figures(_counts))

    notes = [f"largest time step {maxstep}, at most {processes} ngspice processes"]
    if spicerun.OPTIONS:
        notes.append(f"simulator options {spicerun.OPTIONS}")
    if clock_delay:
        notes.append(f"the filter's reference clock {clock_delay * 1e12:g} ps late")
    notes += [note for mode in MODES if mode in contexts for note in contexts[mode].notes]
    notes.append(f"bench wall time {(time.monotonic() - wall) / 60:.1f} min")
    return figures, notes


def lock_gap_plan(gap):
    """Cycles of the lock mode's gap run and its phase hit as (pulse, output
    periods), or no hit after a stopped reference."""
    if gap.stop is not None:
        return GAP_CYCLES, None
    pulse = gap.last() + HIT_AFTER
    return pulse + HIT_CYCLES, (pulse, HIT_UI)


def compare_model(ctx, figures):
    """step_agree_pct and fstep_agree_pct from the model built from the free
    runs and the injection-path bench, run beside both runs."""
    missed = [k for k, error in enumerate(ctx.step_series[0]) if not np.isfinite(error)]
    if missed:
        # the model has no cycle without a window to compare, so the rows
        # read past any limit and the step rows give the reason
        ctx.notes.append(f"no model comparison: the step run had no window in cycles {missed}, "
                         f"so step_agree_pct and fstep_agree_pct read 1000")
        return {"step_agree_pct": 1e3, "fstep_agree_pct": 1e3}
    loop = compare.LoopFigures(ctx.f_target, ctx.n_div, tuple(ctx.free_points), ctx.path)
    try:
        result = compare.compare(loop, ctx.lock_series, ctx.step_series, ctx.step_code,
                                 ki=ctx.ki)
    except compare.CompareError as exc:
        raise LoopError(f"model comparison: {exc}") from None
    ctx.notes.append("step_agree_pct and fstep_agree_pct compare the model with the "
                     "schematic; the model's ring from the free runs, theta, delta, g and the "
                     "time-out from the injection-path bench, nothing from the compared runs "
                     "but their first code and edge error")
    record = {"f_target": ctx.f_target, "n_div": ctx.n_div, "free_points": ctx.free_points,
              "theta_s": ctx.path.theta, "delta_s": ctx.path.delta,
              "transfer": ctx.path.transfer, "timeout_ui": ctx.path.timeout,
              "step_code": ctx.step_code,
              "lock": [list(map(float, v)) for v in ctx.lock_series],
              "step": [[float(x) for x in v] for v in ctx.step_series]}
    (ctx.rundir / "comparison.json").write_text(json.dumps(record, indent=1))
    return {"step_agree_pct": result["step_agree_pct"],
            "fstep_agree_pct": result["fstep_agree_pct"],
            "model_theta_ps": result["model_theta_ps"]}


def power_mw(t, cols, vdd, t_from, t_to):
    """Mean power drawn from the IP's supply over the held window."""
    inside = (t >= t_from) & (t <= t_to)
    if inside.sum() < 10:
        raise LoopError("too few points in the held window for power")
    current = -np.trapezoid(cols["vdd#branch"][inside], t[inside]) / (t_to - t_from)
    return current * vdd * 1e3


def plot_lock(table, png, corner, mode):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = np.genfromtxt(table, delimiter=",", names=True)
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(data["cycle"], data["error_ps"], ".-")
    top.axhline(5, color="grey", lw=0.5)
    top.axhline(-5, color="grey", lw=0.5)
    top.set_ylabel("J minus A edge (ps)")
    top.set_title(f"lock transient, {corner}, {mode} GHz mode (schematic, benches/loop/loop.py)",
                  fontsize=9)
    bottom.step(data["cycle"], data["fine"], where="post")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("reference cycle after tracking starts")
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def codes_argument(text):
    """3.5=600,4.5=420 as {"3.5": 600, "4.5": 420}."""
    codes = {}
    for item in filter(None, text.split(",")):
        mode, _, code = item.partition("=")
        if mode not in MODES or not code.strip().isdigit():
            raise argparse.ArgumentTypeError(f"{item!r} is not MODE=CODE")
        codes[mode] = int(code)
    return codes


def gap_argument(text):
    try:
        return Gap.parse(text)
    except LoopError as exc:
        raise argparse.ArgumentTypeError(str(exc)) from None


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def delay_argument(text):
    """A delay in seconds, or as a SPICE value (60p)."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([fpnum]?)s?\s*", text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a delay")
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    if value >= 1 / (2 * F_REF):
        raise argparse.ArgumentTypeError(f"{text!r} is not below half a reference period")
    return value


def droop_argument(text):
    """A supply droop in volts, or as a SPICE value (12m)."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([mu]?)[vV]?\s*", text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a voltage")
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    if not 0 < value <= 0.1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a droop above 0 and up to 100 mV")
    return value


OPTION_NAMES = ("reltol", "vntol", "abstol", "chgtol", "trtol")


def options_argument(text):
    """Tolerances as 'vntol=1e-5 abstol=1e-10', checked name by name."""
    items = text.split()
    for item in items:
        name, _, value = item.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if name not in OPTION_NAMES or not number > 0:
            raise argparse.ArgumentTypeError(f"{item!r} is not one of "
                                             f"{', '.join(OPTION_NAMES)} with a positive value")
    return " ".join(items)


def modes_argument(text):
    modes = tuple(filter(None, text.split(",")))
    unknown = [mode for mode in modes if mode not in MODES]
    if unknown or not modes:
        raise argparse.ArgumentTypeError(f"modes are {', '.join(MODES)}, not {text!r}")
    return modes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--modes", type=modes_argument, default=tuple(MODES),
                        help=f"the {LOCK_MODE} GHz mode has the lock and step runs, "
                             "every other mode a spur run")
    parser.add_argument("--rundir")
    parser.add_argument("--maxstep",
                        help="largest time step (default by corner: "
                             + ", ".join(f"{c} {s}" for c, s in MAXSTEP.items())
                             + "); make stepcompare compares 5p with 2.5p")
    parser.add_argument("--options", type=options_argument, default="",
                        help="simulator tolerances added to every deck, as "
                             "'vntol=1e-5 abstol=1e-10'")
    parser.add_argument("--plot")
    parser.add_argument("--step", type=float, default=-1.0,
                        help="fine step of the run beside the lock run, in %% of frequency")
    # long enough for the gear's 4*KI to show against the model's
    parser.add_argument("--step-cycles", type=int, default=30)
    parser.add_argument("--no-lock", action="store_true", help="no lock run")
    parser.add_argument("--no-step", action="store_true", help="no step run")
    parser.add_argument("--gap", type=gap_argument, action="append", default=[],
                        help="in place of the lock, step and spur runs, a run in every mode "
                             "from lock with these reference pulses left out, counted from its "
                             "first placed edge: 3 (one), 3,4,5 (three in a row), 3,5- "
                             "(pulse 3, then the reference stops from pulse 5); given again, "
                             "one more run a mode")
    parser.add_argument("--lock-gap", type=gap_argument,
                        help=f"beside the lock and step runs, a run in the {LOCK_MODE} GHz mode "
                             f"from lock with these pulses left out, as 2, then every reference "
                             f"from {HIT_AFTER} pulses later on {-HIT_UI:g} UI early for "
                             f"{HIT_CYCLES} cycles ({GAP_CYCLES} cycles and no hit with a "
                             f"stopped reference)")
    parser.add_argument("--droop", type=droop_argument,
                        help=f"a run of {DROOP_CYCLES} cycles in the {LOCK_MODE} GHz mode from "
                             f"lock with vdd stepped down by this much over "
                             f"{DROOP_EDGE * 1e9:g} ns, in volts or as 12m")
    parser.add_argument("--start-codes", type=codes_argument, default={},
                        help="fine code at which each spur run starts, as 3.5=600,4.5=420 "
                             "(default the mode's preset from its free runs)")
    parser.add_argument("--processes", type=int, default=PROCESSES,
                        help="ngspice processes at once")
    parser.add_argument("--clock-delay", type=delay_argument, default=0.0,
                        help="delay of the filter's reference clock against ref, in seconds "
                             "or as a SPICE value (60p); every analog node is left as it is")
    args = parser.parse_args()
    rundir = Path(args.rundir or os.environ.get("SIGNOFF_DIR")
                  or ROOT / "build" / "loop" / args.corner)
    maxstep = args.maxstep or MAXSTEP.get(args.corner, MAXSTEP["ff"])
    spicerun.OPTIONS = args.options
    spicerun.print_revision()
    try:
        figures, notes = run(args.corner, rundir, maxstep, args.modes, args.plot,
                             None if args.no_step else args.step, args.step_cycles,
                             lock=not args.no_lock, gaps=args.gap, lock_gap=args.lock_gap,
                             start_codes=args.start_codes, processes=args.processes,
                             clock_delay=args.clock_delay, droop=args.droop)
    except (LoopError, spicerun.SpiceError, measure.MeasureError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        return 1
    spicerun.print_figures(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
