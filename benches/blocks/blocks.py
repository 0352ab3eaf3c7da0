# ════════════════════════════════════════════════════════════════════════════
#  blocks.py              block figures at one corner, and the model table
# ════════════════════════════════════════════════════════════════════════════
"""blocks.py [--corner tt] [--rundir DIR] [--parts ring,duty,dnl,delta,div,window]

Mismatch is a 10 mV threshold sigma per transistor (delvtrand), drawn per
instance from seeds 1 to 16, 10 mV/sqrt(m) for an instance with m.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spicerun                                   # noqa: E402
from model import blocks, measure, mismatch       # noqa: E402

# ── Settings ──────────────────────────────────────────────────────────────

PARTS      = ("ring", "duty", "dnl", "delta", "div", "window")
F_REF      = 250e6
F_MODE     = 4.0e9
F_LOW      = 3.5e9
F_HIGH     = 4.5e9
SEEDS      = range(1, 17)
JOBS       = 2
MAXSTEP    = 2.5e-12       # 4 ps aborted at tt with a time step too small
T_START    = 5e-9          # bias start-up and first period settled to 0.1 %
COARSE     = (0, 16, 32, 48, 64, 96, 127)
FIXED      = (32, 512)
CARRY_CODES = (0, 127, 128, 255, 256, 511, 512, 767, 768, 1023)
DUTY_BLOCKS = {"txc_stage", "txc_injstage", "txc_capbank", "txc_outbuf"}
DNL_BLOCKS  = {"txc_bias", "txc_finedac"}
PD_BLOCKS   = {"txc_bbpd", "txc_injstage"}
G_TABLE    = "g_table.csv"

DIV_NAMES    = ("fmax_ghz", "min_phase_ui", "margin_ui")
WINDOW_NAMES = ("capture_lo_ui", "capture_hi_ui", "timeout_ui", "windows_per_ref",
                "min_pulse_ps", "g_slope")

BITS_F = [f"f{k}" for k in range(9, -1, -1)]
BITS_B = [f"b{k}" for k in range(6, -1, -1)]


class BenchError(RuntimeError):
    pass


# ── Core deck ─────────────────────────────────────────────────────────────

CORE = """blocks: txc_core with static control and stepped band and fine bits
.include corner.spice
.include cells.spice
.include levels.spice
{library}
vdd    vdd    0  {{vdd}}

* reference idle, 200 ohm source and its route
vref   refsrc 0  0
rref   refsrc refin 200
Crefin refin  0  {{wire*1f}}

* control pins through 1 kohm, injection off
ven    ens    0  {{vdd}}
vinj   injs   0  0
vhold  holds  0  0
vdivh  divhs  0  pwl(0 {{vdd}} 1n {{vdd}} 1.02n 0)
vpdrst pdrs   0  pwl(0 {{vdd}} 2n {{vdd}} 2.02n 0)
vds1   ds1s   0  0
vds0   ds0s   0  {{vdd}}
ren    ens    en      1k
rinj   injs   inj_en  1k
rhold  holds  hold    1k
rdivh  divhs  divhold 1k
rpdrst pdrs   pdrst   1k
rds1   ds1s   divsel1 1k
rds0   ds0s   divsel0 1k

* band and fine bits, 1 kohm PWL sources stepped during the run
{bits}

* core and the serializer clock inputs
{core}
{loads}
Cckp   ckp 0 {{wire*10f}}
Cckn   ckn 0 {{wire*10f}}

.ic v(xcore.p0)=0 v(xcore.p1)={{vdd}} v(xcore.p2)=0 v(xcore.p3)={{vdd}}
.options method=trap
.save {saved}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* uic: the TSPC divider has no DC operating point to find
tran 0.5p {t_stop:.6e} 0 {maxstep:.4g} uic
wrdata waves.txt {saved}
.endc
.end
"""

CORE_LINE = ("Xcore refin en divhold inj_en hold pdrst " + " ".join(BITS_F) + " "
             + " ".join(BITS_B) + " divsel1 divsel0 ckp ckn ref q noedge fdiv vdd 0 txc_core")
LOAD_LINES = ["Xlp ckp vdd 0 ckpl INVx8_ASAP7_75t_R",
              "Xln ckn vdd 0 cknl INVx8_ASAP7_75t_R"]


def bit_sources(steps):
    """PWL sources for the band and fine bits; steps are (band, code, length)."""
    lines = []
    for name, width, index in [(b, 7, 0) for b in BITS_B] + [(f, 10, 1) for f in BITS_F]:
        weight = int(name[1:])
        points, t, previous = [], 0.0, None
        for step in steps:
            value = "{vdd}" if (step[index] >> weight) & 1 else "0"
            if previous is None:
                points.append(f"0 {value}")
            elif value != previous:
                points.append(f"{t:.6e} {previous} {t + 20e-12:.6e} {value}")
            previous = value
            t += step[2]
        lines.append(f"v{name} {name}s 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}s {name} 1k")
    return "\n".join(lines)


def core_deck(steps, saved, library="", core=CORE_LINE, loads=LOAD_LINES,
              maxstep=MAXSTEP):
    t_stop = sum(step[2] for step in steps)
    return CORE.format(library=library, bits=bit_sources(steps), core=core,
                       loads="\n".join(loads), saved=" ".join(f"v({s})" for s in saved),
                       t_stop=t_stop, maxstep=maxstep)


def step_times(steps):
    edges = np.cumsum([0.0] + [s[2] for s in steps])
    return list(zip(edges[:-1], edges[1:]))


# ── Runs ──────────────────────────────────────────────────────────────────

class Runner:
    """ngspice runs in their own folders, at most JOBS at once."""

    def __init__(self, rundir, corner):
        self.rundir = Path(rundir)
        self.corner = corner
        self.pool = ThreadPoolExecutor(JOBS)
        self.lock = threading.Lock()
        self.runs = 0

    def folder(self, name):
        return spicerun.prepare(self.rundir / name, self.corner)

    def spice(self, folder, deck_name, deck, retries=3):
        """Run deck in folder; a time step too small retries with 10 % smaller steps."""
        path = folder / deck_name
        text = deck
        for attempt in range(retries + 1):
            path.write_text(text)
            try:
                return spicerun.run(path, folder)
            except spicerun.SpiceError as exc:
                if "too small" not in str(exc).lower() and "TRAN" not in str(exc):
                    raise
                log = (folder / (path.stem + ".log")).read_text()
                if "too small" not in log or attempt == retries:
                    raise
                found = re.search(r"0 ([0-9.e+-]+) uic", text)
                if not found:
                    raise
                step = float(found.group(1))
                text = text.replace(f"0 {step:.4g} uic", f"0 {0.9 * step:.4g} uic")
            finally:
                with self.lock:
                    self.runs += 1

    def submit(self, function, *args):
        return self.pool.submit(function, *args)


def vdd_of(corner):
    return float(os.environ.get("SIGNOFF_VDD") or spicerun.corner_table()[corner]["vdd"])


def library_text(folder):
    """Cells of the run folder and the levels it includes."""
    text = (folder / "cells.spice").read_text()
    for line in (folder / "levels.spice").read_text().splitlines():
        if line.lower().startswith(".include"):
            text += "\n" + Path(line.split(None, 1)[1].strip()).read_text()
    return text


# ── Ring ──────────────────────────────────────────────────────────────────

def run_steps(runner, name, steps, periods):
    """Frequency at each (band, code, length) step of one core transient."""
    folder = runner.folder(name)
    vdd = vdd_of(runner.corner)
    runner.spice(folder, "steps.sp", core_deck(steps, ["xcore.p4"]))
    t, cols = measure.read_waveforms(folder / "waves.txt", ["xcore.p4"])
    edges = measure.crossings(t, cols["xcore.p4"], 0.5 * vdd, "rise")
    found = {}
    for (band, code, _), (start, stop), count in zip(steps, step_times(steps), periods):
        found[(band, code)] = blocks.step_frequency(edges, start, stop, count)
    return found


def step_length(f_guess, periods, margin=1.2):
    # two edges dropped, the timed periods, and half a period of slack
    return margin * (periods + 2.5) / f_guess


class TuningGuess:
    """Period linear in the band code, scaled by the fine code's share."""

    def __init__(self, coarse):
        bands = np.array([b for (b, c) in coarse if c == 512], dtype=float)
        periods = np.array([1 / coarse[(b, 512)] for b in bands.astype(int)])
        self.slope, self.offset = np.polyfit(bands, periods, 1)
        self.down = coarse[(127, 0)] / self.mid(127)
        self.up = coarse[(0, 1023)] / self.mid(0)

    def mid(self, band):
        return 1 / (self.offset + self.slope * band)

    def at(self, band, code):
        scale = 1 + (self.up - 1) * (code - 512) / 511 if code >= 512 else \
            1 - (1 - self.down) * (512 - code) / 512
        return self.mid(band) * scale


def ring_coarse(runner):
    points = [(127, 0), (0, 1023), FIXED] + [(b, 512) for b in COARSE if (b, 512) != FIXED]
    guess = lambda b: 5.2e9 * 0.6 * 68 / (68 + b)      # slower than any corner
    steps = [(0, 512, T_START)] + [(b, c, step_length(guess(b), 2)) for b, c in points]
    return run_steps(runner, "ring_coarse", steps, [2] * len(steps))


def scan_bands(guess):
    """Bands that may be in use, with one band of margin at each end."""
    wide = [b for b in range(128)
            if guess.at(b, 1023) * 1.04 >= F_LOW and guess.at(b, 0) * 0.96 <= F_HIGH]
    if not wide:
        raise BenchError("no band reaches the range in use by the coarse pass")
    return list(range(max(0, wide[0] - 1), min(127, wide[-1] + 1) + 1))


def ring_scan(runner, guess, bands, name):
    steps = [(bands[0], 512, T_START)]
    for band in bands:
        for code in (0, 512, 1023):
            steps.append((band, code, step_length(guess.at(band, code), 2)))
    return run_steps(runner, name, steps, [2] * len(steps))


def ring_carries(runner, guess, band):
    steps = [(band, 0, T_START)]
    steps += [(band, code, step_length(guess.at(band, code), 8)) for code in CARRY_CODES]
    return run_steps(runner, "ring_carries", steps, [2] + [8] * len(CARRY_CODES))


def ring_figures(points, scanned):
    ranges = {b: (points[(b, 0)], points[(b, 1023)]) for b in scanned}
    used = blocks.bands_in_use(ranges, F_LOW, F_HIGH)
    for end in (used[0] - 1, used[-1] + 1):
        if 0 <= end <= 127 and end not in scanned:
            raise BenchError(f"bands in use reach the scan's end (band {end} not timed)")
    overlap = blocks.band_overlap_pct(ranges, F_LOW, F_HIGH)
    span = blocks.fine_span_pct({b: (points[(b, 0)], points[(b, 512)], points[(b, 1023)])
                                 for b in used})
    return used, overlap, span


# ── Duty ──────────────────────────────────────────────────────────────────

def duty_seed(runner, seed, duty_bands, guess):
    folder = runner.folder(f"duty_s{seed:02d}")
    vdd = vdd_of(runner.corner)
    core, library = mismatch.uniquify(library_text(folder), [CORE_LINE] + LOAD_LINES)
    library = mismatch.apply(library, seed, subckts=DUTY_BLOCKS)
    (folder / "mismatch.spice").write_text(library)
    steps = [(duty_bands[0], 512, T_START)]
    steps += [(b, 512, step_length(guess.at(b, 512), 4)) for b in duty_bands]
    deck = core_deck(steps, ["ckp"], library=".include mismatch.spice",
                     core=core[0], loads=core[1:])
    runner.spice(folder, "duty.sp", deck)
    t, cols = measure.read_waveforms(folder / "waves.txt", ["ckp"])
    duties = []
    for start, stop in step_times(steps)[1:]:
        rises = measure.crossings(t, cols["ckp"], 0.5 * vdd, "rise")
        rises = rises[(rises > start) & (rises <= stop)][2:]
        if len(rises) < 5:
            raise BenchError(f"seed {seed}: {len(rises)} ckp edges in a duty step")
        inside = (t >= rises[-5]) & (t <= rises[-1])
        duties.append(measure.duty_pct(t[inside], cols["ckp"][inside], 0.5 * vdd).mean)
    return duties


# ── DAC ───────────────────────────────────────────────────────────────────

DAC = """blocks: fine DAC current at the carries, one bias and DAC per seed
.include corner.spice
.include cells.spice
.include dnl.spice
.param code = 0
.func bit(x,k) {{floor(x/pwr(2,k)) - 2*floor(x/pwr(2,k+1))}}
vdd   vdd  0  {{vdd}}
ven   ens  0  {{vdd}}
ren   ens  en 1k
{bits}
{copies}
.options method=trap
.control
foreach value {codes}
  alterparam code = $value
  reset
  op
  print {probes}
end
.endc
.end
"""


def dnl_run(runner):
    folder = runner.folder("dnl")
    library = library_text(folder)
    copies, texts, probes = [], [], []
    for seed in SEEDS:
        lines = [f"Xbias{seed} en vbn{seed} vbp{seed} vdd 0 txc_bias",
                 "Xdac{0} {1} io{0} vdd 0 txc_finedac".format(seed, " ".join(BITS_F))]
        renamed, text = mismatch.uniquify(library, lines)
        texts.append(mismatch.apply(text, seed, subckts=DNL_BLOCKS))
        # a zero-volt source is the current probe between DAC and bias
        copies += renamed + [f"vm{seed} io{seed} vbp{seed} 0",
                             f"Cvbp{seed} vbp{seed} 0 {{wire*1f}}",
                             f"Cvbn{seed} vbn{seed} 0 {{wire*1f}}"]
        probes.append(f"i(vm{seed})")
    (folder / "dnl.spice").write_text("\n".join(texts))
    bits = "\n".join(f"v{b} {b}s 0 {{vdd*bit(code,{b[1:]})}}\nr{b} {b}s {b} 1k"
                     for b in BITS_F)
    deck = DAC.format(bits=bits, copies="\n".join(copies),
                      codes=" ".join(str(c) for c in CARRY_CODES), probes=" ".join(probes))
    log = runner.spice(folder, "dnl.sp", deck)
    values = re.findall(r"(?m)^i\(vm(\d+)\)\s*=\s*([-+0-9.eE]+)", log)
    if len(values) != len(SEEDS) * len(CARRY_CODES):
        raise BenchError(f"dnl: {len(values)} currents printed, "
                         f"{len(SEEDS) * len(CARRY_CODES)} expected")
    currents = {seed: {} for seed in SEEDS}
    for index, (seed, value) in enumerate(values):
        # the probe reads the current drawn from vbp into the DAC as negative
        currents[int(seed)][CARRY_CODES[index // len(SEEDS)]] = -float(value)
    return {seed: blocks.dnl_lsb(currents[seed]) for seed in SEEDS}


# ── Detector ──────────────────────────────────────────────────────────────

DETECTOR = """blocks: detector threshold and injection stage delays, one seed
.include corner.spice
.include cells.spice
.include mismatch.spice
.options method=trap
.param ibias = 20u
.param cnode = 2.6f
.param tda = 0.6n
.param tdj = 0.6n

* supplies and a stand-in bias
vdd   vdd  0  {{vdd}}
ibn   vdd  vbn {{ibias}}
nbn   vbn  vbn  0    0    nmos_rvt l=40n nfin=2 m=2
nmp   vbp  vbn  0    0    nmos_rvt l=40n nfin=2 m=2
nbp   vbp  vbp  vdd  vdd  pmos_rvt l=40n nfin=2 m=2
vhi   hi   0  {{vdd}}
vlo   lo   0  0

* A from a ring stage, j from a kit buffer
vas   as   0 pulse({{vdd}} 0 {{tda}} 15p 15p 2n 4n)
xba   as   vdd 0 ad BUFx2_ASAP7_75t_R
xsa   ad   a  vbn vbp vdd 0 txc_stage
ca    a    0  {{cscale*cnode+wire*1f}}
vjs   js   0 pulse(0 {{vdd}} {{tdj}} 15p 15p 2n 4n)
xbj   js   vdd 0 j BUFx2_ASAP7_75t_R
cj    j    0  {{wire*1f}}

* detector, and one injection stage copy for each input path
vrst  rsts 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.32n 0)
rrst  rsts rst 1k
{pd}
cq    q       0  {{wire*1f}}
cne   noedge  0  {{wire*1f}}
xlq   q      vdd 0 lq  BUFx2_ASAP7_75t_R
xln   noedge vdd 0 lne BUFx2_ASAP7_75t_R
{ia}
xla   outa nla vbn vbp vdd 0 txc_stage
cla   outa 0  {{cscale*cnode+wire*1f}}
{ij}
xlj   outj nlj vbn vbp vdd 0 txc_stage
clj   outj 0  {{cscale*cnode+wire*1f}}

.tran 0.5p 1.2n 0 1p

.control
* bisection on the A drive delay over +-20 ps, 10 halvings to 0.04 ps
let lo_td = 0.6n - 20p
let hi_td = 0.6n + 20p
set lo_td = "$&lo_td"
set hi_td = "$&hi_td"
foreach end $lo_td $hi_td
  alterparam tda = $end
  reset
  run
  meas tran qend find v(q) at=1.15n
  let side = qend > {half}
  echo end_side = $&side
end
set skew_early = 0
set skew_late = 0
repeat 10
  let mid = ($lo_td + $hi_td)/2
  set mid = "$&mid"
  alterparam tda = $mid
  reset
  run
  meas tran tam when v(a)={half} rise=1
  meas tran tjm when v(j)={half} rise=1
  meas tran qend find v(q) at=1.15n
  let skew = tjm - tam
  if qend > {half}
    set skew_early = "$&skew"
    set lo_td = $mid
  else
    set skew_late = "$&skew"
    set hi_td = $mid
  end
end
let mid = ($lo_td + $hi_td)/2
set mid = "$&mid"
alterparam tda = $mid
reset
run
meas tran ta when v(a)={half} rise=1
meas tran tj when v(j)={half} rise=1
meas tran tfa when v(outa)={half} fall=1 from=$&ta
meas tran tfj when v(outj)={half} fall=1 from=$&tj
let da_ps = (tfa - ta)*1e12
let dj_ps = (tfj - tj)*1e12
let theta_ps = ($skew_early + $skew_late)/2*1e12
print da_ps dj_ps theta_ps
.endc
.end
"""


def delta_seed(runner, seed):
    folder = runner.folder(f"delta_s{seed:02d}")
    vdd = vdd_of(runner.corner)
    lines = ["xpd a j hi rst q noedge vdd 0 txc_bbpd",
             "xia a lo hi outa vbn vbp vdd 0 txc_injstage"]
    copies, library = mismatch.uniquify(library_text(folder), lines)
    # both paths are the same injection stage, so they share one draw
    shared = copies[1].split()[-1]
    ij = f"xij a hi j outj vbn vbp vdd 0 {shared}"
    (folder / "mismatch.spice").write_text(mismatch.apply(library, seed, subckts=PD_BLOCKS))
    deck = DETECTOR.format(pd=copies[0], ia=copies[1], ij=ij, half=f"{0.5 * vdd:.4g}")
    log = runner.spice(folder, "delta.sp", deck)
    sides = [float(v) for v in re.findall(r"(?m)^end_side = ([-+0-9.eE]+)", log)]
    if sides != [1.0, 0.0]:
        raise BenchError(f"seed {seed}: the threshold is not inside +-20 ps (ends {sides})")
    values = spicerun.measures(log)
    for name in ("da_ps", "dj_ps", "theta_ps"):
        if name not in values:
            raise BenchError(f"seed {seed}: no {name} in {folder / 'delta.log'}")
    return values["theta_ps"] * 1e-12, values["dj_ps"] * 1e-12, values["da_ps"] * 1e-12


# ── Divider and window decks ──────────────────────────────────────────────

def named_deck(runner, part, names):
    folder = runner.folder(part)
    deck = ROOT / "benches" / part / f"{part}.sp"
    if not deck.exists():
        raise BenchError(f"{part}: no deck {deck}")
    values = spicerun.measures(runner.spice(folder, f"{part}.sp", deck.read_text()))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{part}: {deck.relative_to(ROOT)} printed no {', '.join(missing)}")
    return folder, {name: values[name] for name in names}


def g_table(folder):
    path = folder / G_TABLE
    if not path.exists():
        raise BenchError(f"window: no {G_TABLE} in {folder}")
    try:
        rows = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as exc:
        raise BenchError(f"window: {path} is garbled ({exc})") from None
    if rows.shape[1] != 2 or len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise BenchError(f"window: {path} is not rows of offset_ui,g")
    return rows.tolist()


# ── Bench ─────────────────────────────────────────────────────────────────

def run(corner, rundir, parts):
    runner = Runner(rundir, corner)
    figures, notes = {}, []
    table = {"format": blocks.FORMAT, "corner": corner, "f_ref_hz": F_REF,
             "ring": None, "bands": [], "carry_band": -1, "detector": None,
             "injection": None, "dac_dnl_lsb": None}
    jobs = {}

    # independent of the ring: detector, DAC, divider, window
    if "ring" in parts or "duty" in parts:
        jobs["coarse"] = runner.submit(ring_coarse, runner)
    if "dnl" in parts:
        jobs["dnl"] = runner.submit(dnl_run, runner)
    if "delta" in parts:
        jobs["delta"] = [runner.submit(delta_seed, runner, s) for s in SEEDS]
    if "div" in parts:
        jobs["div"] = runner.submit(named_deck, runner, "div", DIV_NAMES)
    if "window" in parts:
        jobs["window"] = runner.submit(named_deck, runner, "window", WINDOW_NAMES)

    # ring: coarse pass, then the bands that may be in use, then the carries
    if "coarse" in jobs:
        coarse = jobs["coarse"].result()
        guess = TuningGuess(coarse)
        points = dict(coarse)
        figures["ring_fmin_ghz"] = coarse[(127, 0)] / 1e9
        figures["ring_fmax_ghz"] = coarse[(0, 1023)] / 1e9
        figures["ring_b32_c512_ghz"] = coarse[FIXED] / 1e9
        mode_band = min(range(128), key=lambda b: abs(guess.mid(b) - F_MODE))
        low_band = min(range(128), key=lambda b: abs(guess.mid(b) - F_LOW))
        high_band = min(range(128), key=lambda b: abs(guess.mid(b) - F_HIGH))
        duty_bands = [high_band, mode_band, low_band]
        if "ring" in parts:
            scanned = scan_bands(guess)
            half = (len(scanned) + 1) // 2
            jobs["scan"] = [runner.submit(ring_scan, runner, guess, scanned[:half], "ring_scan_a"),
                            runner.submit(ring_scan, runner, guess, scanned[half:], "ring_scan_b")]
        if "duty" in parts:
            jobs["duty"] = [runner.submit(duty_seed, runner, s, duty_bands, guess) for s in SEEDS]
        if "ring" in parts:
            for job in jobs["scan"]:
                points.update(job.result())
            used, overlap, span = ring_figures(points, scanned)
            carry_band = min(used, key=lambda b: abs(points[(b, 512)] - F_MODE))
            points.update(ring_carries(runner, guess, carry_band))
            figures["band_overlap_pct"] = overlap.value
            figures["band_overlap_band"] = overlap.key
            figures["fine_span_pct"] = span.value
            figures["fine_span_band"] = span.key
            figures["bands_in_use_low"] = used[0]
            figures["bands_in_use_high"] = used[-1]
            figures["carry_band"] = carry_band
            carry = blocks.dnl_lsb({c: points[(carry_band, c)] for c in CARRY_CODES})
            for code, value in carry.items():
                figures[f"ring_dnl_lsb_{code}"] = value
            table.update(ring=[{"band": b, "code": c, "f_hz": f}
                               for (b, c), f in sorted(points.items())],
                         bands=scanned, carry_band=carry_band)
            notes.append(f"bands {scanned[0]} to {scanned[-1]} timed, "
                         f"{used[0]} to {used[-1]} in use")
        if "duty" in parts:
            duties = [d for job in jobs["duty"] for d in job.result()]
            stats = blocks.duty_stats(duties)
            figures["duty_min_pct"] = stats.minimum
            figures["duty_max_pct"] = stats.maximum
            figures["duty_sigma_pct"] = stats.sigma
            notes.append(f"duty at bands {duty_bands}, seeds {SEEDS[0]} to {SEEDS[-1]}")

    if "dnl" in parts:
        dnl = jobs["dnl"].result()
        entry = {}
        for code in blocks.CARRIES:
            worst = blocks.worst_magnitude({s: dnl[s][code] for s in SEEDS})
            figures[f"dac_dnl_lsb_{code}"] = worst.value
            entry[str(code)] = worst.value
        worst = blocks.worst_magnitude({c: entry[str(c)] for c in blocks.CARRIES})
        figures["dac_dnl_lsb"] = worst.value
        entry["worst"] = worst.value
        table["dac_dnl_lsb"] = entry

    if "delta" in parts:
        results = [job.result() for job in jobs["delta"]]
        deltas = [blocks.delta_s(*r) for r in results]
        stats = blocks.seed_stats(deltas)
        figures["delta_min_ps"] = stats.minimum * 1e12
        figures["delta_max_ps"] = stats.maximum * 1e12
        figures["delta_sigma_ps"] = stats.sigma * 1e12
        theta = float(np.mean([r[0] for r in results]))
        figures["theta_mean_ps"] = theta * 1e12
        table["detector"] = {"theta_s": theta, "delta_s": stats.mean,
                             "delta_sigma_s": stats.sigma, "delta_each_s": deltas}

    if "div" in parts:
        _, values = jobs["div"].result()
        figures.update({f"div_{k}": v for k, v in values.items()})

    if "window" in parts:
        folder, values = jobs["window"].result()
        figures.update({f"window_{k}": v for k, v in values.items()})
        table["injection"] = {"g_table": g_table(folder), "g_slope": values["g_slope"],
                              "capture_lo_ui": values["capture_lo_ui"],
                              "capture_hi_ui": values["capture_hi_ui"]}

    runner.pool.shutdown()
    blocks.write_params(Path(rundir) / "params.json", table)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["spice_runs"] = runner.runs
    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60
    return figures, notes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--rundir")
    parser.add_argument("--parts", default=",".join(PARTS))
    args = parser.parse_args()
    parts = [p for p in args.parts.split(",") if p]
    unknown = sorted(set(parts) - set(PARTS))
    if unknown:
        parser.error(f"unknown parts {unknown}, choose from {','.join(PARTS)}")
    rundir = Path(args.rundir or os.environ.get("SIGNOFF_DIR")
                  or ROOT / "build" / "blocks" / args.corner)
    try:
        figures, notes = run(args.corner, rundir, parts)
    except (BenchError, spicerun.SpiceError, measure.MeasureError, blocks.BlocksError,
            blocks.ParamsError, mismatch.MismatchError, KeyError) as exc:
        print(f"blocks: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"* {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
