# ════════════════════════════════════════════════════════════════════════════
#  noise.py               integrated jitter estimate at one corner
# ════════════════════════════════════════════════════════════════════════════
"""noise.py [--corner tt] [--blocks DIR] [--rundir DIR] [--plot PNG]

Run alone, it reads the params.json and the injection-path runs of a blocks
bench's run folder at the same corner (make blocks CORNER=...); inside the
blocks bench it is the part "noise".
"""

import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spicerun                                   # noqa: E402
from model import blocks as tables                # noqa: E402
from model import measure                         # noqa: E402
from model import phasenoise as pn                # noqa: E402

# ── Settings ──────────────────────────────────────────────────────────────

MODES         = ("4.0", "3.5", "4.5")      # order in the kick transient
N_DIV         = {"3.5": 14, "4.0": 16, "4.5": 18}
F_REF         = 250e6
KICKS         = 20                         # a mode, alternately on p0 and p2
KICK_NODES    = ("p0", "p2")
KICK_CHARGE   = 100e-18                    # about 1 % of a node's swing charge
SPACING       = 1.5 + 1 / KICKS            # periods from kick to kick
DOUBLED_STEP  = 2 + 6 / KICKS              # on p2's phases, 0.3 of a cycle apart
KICK_FLAT     = 1.0e-12
KICK_RAMP     = 0.25e-12
DOUBLED       = 4                          # kicks of twice the charge, first mode only
# A kick's charge partly waits on the starving nodes of the kicked node's
# driver until that stage switches again, up to a period later, so the
# crossings of the next period are left out of the read-out (the ISF moved
# by about 5 % of its peak from 0.8 to 1.3 periods left out).
SETTLE        = 1.0
MODE_SETTLE   = 0.8e-9                     # after a band and code change
LINEAR_PCT    = 25                         # doubled kicks against twice the single ones
LEAD          = 3.5                        # unkicked periods ahead of the kicks
TAIL          = 1.5
POINTS        = 16                         # cycle points of the .noise runs
SWEEP         = "dec 4 1k 100g"
F_LO, F_HI    = 10e3, 100e6
REF_FLOOR_DBC = -150.0                     # at 250 MHz
NODES         = ("p0", "p1", "p2", "p3", "p4")
# each held point is read at its bias and with every held node this far to
# either side, and the median kept: the kit's BSIM-CMG noise has isolated
# singular biases (4.06e-9 A per root Hz at p0 = -17.437 mV at tt in the
# 4.5 GHz mode, 6.29e-12 at -17.45 and -17.40 mV)
NUDGE_V       = 50e-6
NUDGES        = (0.0, +NUDGE_V, -NUDGE_V)
SOURCES       = ("ring", "bias", "dac", "receiver", "injpath", "reference")
SAVED         = [f"xcore.{n}" for n in NODES] + ["xcore.vbn", "xcore.vbp", "xcore.w",
                                                 "xcore.j"]
NOTE          = ("jitter_ps is an estimate from simulated sensitivities and device noise "
                 "(ISF from charge kicks, .noise at bias points, the measured injection "
                 "share); ngspice transients are noiseless, and no jitter of a transient "
                 "is given as random jitter")


class NoiseBenchError(RuntimeError):
    pass


def mode_tag(mode):
    return mode.replace(".", "p")


# ── Kick transient ────────────────────────────────────────────────────────

def kick_plan(points, t_start):
    """Steps of the transient and its kicks (time, node, charge, doubled).

    points is {mode: (band, code, f_free)}.  Each kick lands SPACING
    periods after the last, so the kicks on each node step through the
    cycle by 2/KICKS.  The doubled kicks, on p2 after its last kick, land
    on phases that its own kicks had."""
    steps, kicks, segments = [], [], {}
    first = points[MODES[0]]
    steps.append((first[0], first[1], t_start))
    t = steps[0][2]
    for number, mode in enumerate(MODES):
        band, code, f_free = points[mode]
        period = 1 / f_free
        start = t
        t_kick = start + (0 if number == 0 else MODE_SETTLE) + LEAD * period
        own = []
        for k in range(KICKS):
            own.append((t_kick, KICK_NODES[k % 2], KICK_CHARGE, False))
            t_kick += SPACING * period
        if number == 0:
            t_kick += (DOUBLED_STEP - SPACING) * period
            for k in range(DOUBLED):
                own.append((t_kick, KICK_NODES[1], 2 * KICK_CHARGE, True))
                t_kick += DOUBLED_STEP * period
        stop = t_kick + TAIL * period
        steps.append((band, code, stop - start))
        segments[mode] = (start, stop, period)
        kicks += [(kt, node, q, doubled, mode) for kt, node, q, doubled in own]
        t = stop
    return steps, kicks, segments


def kick_sources(kicks):
    lines = []
    for node in KICK_NODES:
        points = ["0 0"]
        for t, kicked, charge, *_ in kicks:
            if kicked != node:
                continue
            level = charge / (KICK_FLAT + KICK_RAMP)
            start = t - 0.5 * KICK_FLAT - KICK_RAMP
            points += [f"{start:.6e} 0", f"{start + KICK_RAMP:.6e} {level:.6e}",
                       f"{start + KICK_RAMP + KICK_FLAT:.6e} {level:.6e}",
                       f"{start + 2 * KICK_RAMP + KICK_FLAT:.6e} 0"]
        # current into the node, a measuring instrument and no part of the IP
        lines.append(f"ik{node} 0 xcore.{node} pwl({' '.join(points)})")
    return lines


def crossing_classes(t, cols, vdd, start, stop):
    classes = {}
    for node in NODES:
        for edge in ("rise", "fall"):
            edges = measure.crossings(t, cols[f"xcore.{node}"], 0.5 * vdd, edge)
            classes[(node, edge)] = edges[(edges > start) & (edges < stop)]
    return classes


def read_isf(t, cols, vdd, segment, kicks):
    """ISF samples of each kicked node and the linearity check of one mode."""
    start, stop, period = segment
    first_kick = kicks[0][0]
    classes = crossing_classes(t, cols, vdd, first_kick - (LEAD - 0.5) * period, stop)
    if any(len(c) < KICKS for c in classes.values()):
        raise NoiseBenchError(f"the ring did not run through the kicks at "
                              f"{first_kick * 1e9:.3f} ns")
    times = np.array([k[0] for k in kicks])
    shifts = pn.kick_shifts(list(classes.values()), times, SETTLE * period)
    rises = classes[("p0", "rise")]
    phases = pn.cycle_phase(times, rises)
    isf = {}
    for node in KICK_NODES:
        pick = [i for i, k in enumerate(kicks) if k[1] == node and not k[3]]
        isf[node] = (phases[pick], shifts[pick] / np.array([kicks[i][2] for i in pick]))
    linearity = []
    for i, kick in enumerate(kicks):
        if not kick[3]:
            continue
        same = [j for j, k in enumerate(kicks) if k[1] == kick[1] and not k[3]]
        gaps = np.abs((phases[same] - phases[i] + 0.5) % 1.0 - 0.5)
        j = same[int(np.argmin(gaps))]
        if gaps.min() > 0.5 / KICKS:
            raise NoiseBenchError(f"the doubled kick at {kick[0] * 1e9:.3f} ns landed "
                                  f"{gaps.min():.3f} of a cycle from every single kick")
        if abs(shifts[j]) > 0.3 * np.max(np.abs(shifts[same])):
            linearity.append(shifts[i] / (2 * shifts[j]) - 1)
    return isf, linearity, shifts


def lead_state(t, cols, vdd, segment, first_kick):
    """Period, each node's rising phase and the node voltages at POINTS
    phases of one unkicked cycle."""
    start, _, period = segment
    rises = {n: measure.crossings(t, cols[f"xcore.{n}"], 0.5 * vdd, "rise") for n in NODES}
    p0 = rises["p0"][(rises["p0"] > first_kick - LEAD * period) & (rises["p0"] < first_kick)]
    if len(p0) < 3:
        raise NoiseBenchError(f"{len(p0)} unkicked p0 periods ahead of the kicks")
    t_period = float(np.median(np.diff(p0)))
    if abs(t_period / period - 1) > 0.05:
        raise NoiseBenchError(f"the ring ran at {1e-9 / t_period:.4f} GHz, not near "
                              f"{1e-9 / period:.4f} GHz")
    origin = p0[-3]
    offsets = {}
    for node in NODES:
        after = rises[node][rises[node] >= origin]
        if not len(after):
            raise NoiseBenchError(f"no rising edge of {node} after the origin")
        offsets[node] = float((after[0] - origin) / t_period % 1.0)
    at = origin + np.arange(POINTS) / POINTS * t_period
    state = {name: np.interp(at, t, cols[name]) for name in SAVED}
    return t_period, offsets, state


def node_isf(isf, offsets, phases):
    """h of every node at phases: p0 from its own kicks, the other nodes
    from p2's, moved by their own rising phase."""
    h = {}
    for node in NODES:
        source = "p0" if node == "p0" else "p2"
        xs, hs = isf[source]
        shift = offsets[node] - offsets[source]
        h[node] = pn.periodic_interp(np.asarray(phases) - shift, xs, hs)
    return h


# ── Cycle-point .noise of the ring ────────────────────────────────────────

CYCLE = """noise: the ring held at {points} points of its cycle, {mode} GHz mode
.include corner.spice
.include cells.spice
.include levels.spice
vdd  vdd 0 {{vdd}}
vbn  vbn 0 {vbn:.6f}
vbp  vbp 0 {vbp:.6f}
vw   w   0 {w:.6f}
vj   j   0 {j:.6f}
{bits}
xring p0 p1 p2 p3 p4 w j b6 b5 b4 b3 b2 b1 b0 vbn vbp vdd 0 txc_ring

* node holds and their current probes
{holds}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
{runs}
.endc
.end
"""

STAGE_OF = {"p0": "xinj", "p1": "xs1", "p2": "xs2", "p3": "xs3", "p4": "xs4"}
BANK_OF  = {n: f"xb{k}" for k, n in enumerate(NODES)}


def device_names(library, subckt):
    """Device instance names of a subcircuit in a netlist text, lower case."""
    match = re.search(rf"(?ims)^\.subckt {subckt}\b.*?^\.ends", library)
    if not match:
        raise NoiseBenchError(f"no subcircuit {subckt} in the cells")
    return [line.split()[0].lower() for line in match.group(0).splitlines()[1:]
            if re.match(r"(?i)^[mn]\w*\s", line)]


def node_devices(library):
    stage = device_names(library, "txc_stage")
    inj = device_names(library, "txc_injstage")
    bank = device_names(library, "txc_capbank")
    devices = {}
    for node in NODES:
        own = inj if node == "p0" else stage
        devices[node] = ([f"xring.{STAGE_OF[node]}.{d}" for d in own]
                         + [f"xring.{BANK_OF[node]}.{d}" for d in bank])
    return devices


def band_sources(band):
    return "\n".join(f"vb{k} b{k} 0 {'{vdd}' if (band >> k) & 1 else '0'}"
                     for k in range(6, -1, -1))


def cycle_deck(mode, band, state, devices):
    holds = "\n".join(f"vh{n} {n} 0 {state[f'xcore.{n}'][0]:.6f} ac 1\nhp{n} hp{n} 0 vh{n} 1"
                      for n in NODES)
    runs = []
    for m in range(POINTS):
        for r, nudge in enumerate(NUDGES):
            for n in NODES:
                runs.append(f"alter vh{n} dc = {state[f'xcore.{n}'][m] + nudge:.6f}")
            # w and j at the same point as the ring, since a J device held part
            # on against a held node gave 300 times the noise at one point at ff
            for k in ("w", "j"):
                runs.append(f"alter v{k} dc = {state[f'xcore.{k}'][m]:.6f}")
            for n in NODES:
                vectors = " ".join(["onoise_spectrum"] + [f"onoise_n.{d}" for d in devices[n]])
                runs += [f"noise v(hp{n}) vh{n} {SWEEP} 1", "setplot noise1",
                         f"wrdata cyc_{m:02d}_{n}_r{r}.txt {vectors}", "destroy all"]
    mean = {k: float(np.mean(state[f"xcore.{k}"])) for k in ("vbn", "vbp", "w", "j")}
    return CYCLE.format(points=POINTS, mode=mode, bits=band_sources(band),
                        holds=holds, runs="\n".join(runs), **mean)


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise NoiseBenchError(f"no {path}") from None
    if len(lines) < 3:
        raise NoiseBenchError(f"{path}: {len(lines)} lines")
    names = [n.lower() for n in lines[0].split()]
    try:
        data = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise NoiseBenchError(f"{path}: a line is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise NoiseBenchError(f"{path}: garbled table")
    return {name: data[:, k] for k, name in enumerate(names)}


def median_table(paths):
    """Column by column median of the reads of one held point, which leaves
    out a read at a singular bias of the noise model."""
    tables = [read_table(path) for path in paths]
    if len(tables) != len(NUDGES):
        raise NoiseBenchError(f"{len(tables)} reads of a held point, against {len(NUDGES)}")
    names = list(tables[0])
    for path, table in zip(paths, tables):
        if list(table) != names or len(table[names[0]]) != len(tables[0][names[0]]):
            raise NoiseBenchError(f"{path}: columns differ from {paths[0]}")
    if any(not np.allclose(tables[0]["frequency"], t["frequency"]) for t in tables[1:]):
        raise NoiseBenchError(f"{paths[0]}: the reads have other frequencies")
    return {name: np.median(np.stack([t[name] for t in tables]), axis=0) for name in names}


def ring_sources(folder, devices, f_out, f_wide):
    """White PSD of each node at each cycle point, and each device's PSD
    above its own white level on f_wide, per node."""
    white = {n: np.zeros(POINTS) for n in NODES}
    slow = []
    per_device = {}
    for m in range(POINTS):
        for n in NODES:
            table = median_table([folder / f"cyc_{m:02d}_{n}_r{r}.txt"
                                  for r in range(len(NUDGES))])
            f = table["frequency"]
            total = table["onoise_spectrum"] ** 2
            white[n][m] = float(pn.loglog_interp([f_out], f, total)[0])
            for d in devices[n]:
                name = f"onoise_n.{d}"
                if name not in table:
                    raise NoiseBenchError(f"no {name} in cyc_{m:02d}_{n}.txt")
                psd = table[name] ** 2
                level = float(pn.loglog_interp([f_out], f, psd)[0])
                excess = np.maximum(pn.loglog_interp(f_wide, f, psd) - level, 0.0)
                per_device.setdefault((n, d), np.zeros((POINTS, len(f_wide))))[m] = excess
    for (n, _), spectrum in per_device.items():
        if np.any(spectrum > 0):
            slow.append((n, spectrum))
    return white, slow


# ── Bias and DAC ──────────────────────────────────────────────────────────

BIAS = """noise: bias and fine DAC at the modes' codes and at 0, 512, 1023
.include corner.spice
.include cells.spice
vdd  vdd 0 {{vdd}}
ven  en  0 {{vdd}}
{copies}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
{prints}
{runs}
.endc
.end
"""


def bias_deck(codes):
    copies, prints, runs = [], [], []
    for name, code in codes.items():
        bits = []
        for k in range(9, -1, -1):
            level = "{vdd}" if (code >> k) & 1 else "0"
            copies.append(f"vf{k}_{name} f{k}_{name} 0 {level}")
            bits.append(f"f{k}_{name}")
        copies += [f"xbias_{name} en vbn_{name} vbp_{name} vdd 0 txc_bias",
                   f"xdac_{name} {' '.join(bits)} io_{name} vdd 0 txc_finedac",
                   f"vm_{name} io_{name} vbp_{name} 0",
                   f"hd_{name} hd_{name} 0 vm_{name} 1",
                   f"ip_{name} 0 vbp_{name} dc 0 ac 1",
                   f"in_{name} 0 vbn_{name} dc 0 ac 1",
                   f"cvbp_{name} vbp_{name} 0 {{wire*1f}}",
                   f"cvbn_{name} vbn_{name} 0 {{wire*1f}}"]
        prints.append(f"print i(vm_{name}) v(vbn_{name}) v(vbp_{name})")
        if name.startswith("m"):
            runs += [f"noise v(vbp_{name}) ip_{name} {SWEEP}", "setplot noise1",
                     f"wrdata bias_vbp_{name}.txt inoise_spectrum", "destroy all",
                     f"noise v(hd_{name}) ip_{name} {SWEEP}", "setplot noise1",
                     f"wrdata bias_dac_{name}.txt onoise_spectrum", "destroy all",
                     f"noise v(vbn_{name}) in_{name} {SWEEP}", "setplot noise1",
                     f"wrdata bias_vbn_{name}.txt inoise_spectrum", "destroy all"]
    return BIAS.format(copies="\n".join(copies), prints="\n".join(prints),
                       runs="\n".join(runs))


def printed(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
    if len(found) != 1:
        raise NoiseBenchError(f"{len(found)} values of {name} in the log")
    return float(found[0])


def fm_sensitivity(ring, band, code, dac_current):
    """Fractional frequency per ampere of DAC current at code, from the
    ring table's codes 0, 512, 1023 of band and the DAC's current there."""
    f = {}
    for point in ring:
        if point["band"] == band and point["code"] in (0, 512, 1023):
            f[point["code"]] = point["f_hz"]
    if len(f) != 3:
        raise NoiseBenchError(f"the ring table has no codes 0, 512, 1023 at band {band}")
    low, high = (0, 512) if code < 512 else (512, 1023)
    di = dac_current[high] - dac_current[low]
    if not di > 0:
        raise NoiseBenchError(f"the DAC current does not rise from code {low} to {high}")
    return math.log(f[high] / f[low]) / di


# ── Receiver and injection path ───────────────────────────────────────────

RECEIVER = """noise: receiver at its self-biased point, and its first stage's edge
.include corner.spice
.include cells.spice
vdd   vdd 0 {{vdd}}

* a 20 ps edge through 200 ohm, as the benches drive the reference
vref  refsrc 0 pwl(0 0 0.3n 0 0.32n {{vdd}}) ac 1
rref  refsrc refin 200
crin  refin  0 {{wire*1f}}
xrx   refin ref vdd 0 txc_refrx
cref  ref    0 {{wire*1f}}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
noise v(xrx.y) vref {sweep}
setplot noise1
wrdata rx_noise.txt onoise_spectrum
destroy all
tran 0.2p 0.8n 0 0.5p
wrdata rx_tran.txt v(xrx.y)
.endc
.end
"""

INJECTED = """noise: injection stage at the midpoint of the injected edge, a high and j held
.include corner.spice
.include cells.spice
vdd   vdd 0 {{vdd}}
vhi   hi  0 {{vdd}}
vlo   lo  0 0
vbn   vbn 0 {vbn:.6f}
vbp   vbp 0 {vbp:.6f}
vjx   jx  0 0 ac 1
xie   hi lo jx oe vbn vbp vdd 0 txc_injstage
{loads}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vjx 0 {vdd:.4f} 1m
meas dc j_mid when v(oe)={half:.4f}
alter vjx dc = $&j_mid
noise v(oe) vjx {sweep}
setplot noise1
wrdata inj_noise.txt onoise_spectrum
destroy all
.endc
.end
"""


def edge_slope(t, v, level, edge, after=None):
    """|dv/dt| at each crossing of level, from the samples either side."""
    above = v >= level
    index = np.flatnonzero((~above[:-1] & above[1:]) if edge == "rise"
                           else (above[:-1] & ~above[1:]))
    slopes = np.abs((v[index + 1] - v[index]) / (t[index + 1] - t[index]))
    times = t[index]
    if after is not None:
        slopes, times = slopes[times > after], times[times > after]
    return times, slopes


def injected_slope(folder, vdd):
    """Median slope of p0 falling just after J rises, the injected edge, in
    the injection-path run of one mode."""
    for sub in ("wide", "."):
        waves = folder / sub / "waves.txt"
        if waves.exists():
            break
    else:
        raise NoiseBenchError(f"no injection-path waves in {folder}")
    clean = waves.with_name("waves_noise.txt")
    clean.write_text(tables.drop_repeated_times(waves.read_text()))
    t, cols = measure.read_waveforms(clean, ["xcore.j", "xcore.p0"])
    half = 0.5 * vdd
    j_times, _ = edge_slope(t, cols["xcore.j"], half, "rise")
    p_times, p_slopes = edge_slope(t, cols["xcore.p0"], half, "fall")
    injected = []
    # the first J edge releases the ring from hold, so it is no injection
    for tj in j_times[1:]:
        near = np.flatnonzero((p_times > tj) & (p_times < tj + 40e-12))
        if len(near):
            injected.append(p_slopes[near[0]])
    if len(injected) < 4:
        raise NoiseBenchError(f"{len(injected)} injected edges in {waves}")
    return float(np.median(injected))


# ── Estimate ──────────────────────────────────────────────────────────────

def offsets_grid():
    return np.logspace(3, math.log10(F_REF / 2), 241)


def wide_grid():
    return np.logspace(3, 11, 321)


def mode_estimate(g, ring_parts, fm, edges):
    """Output timing PSD of each source on the offset grid, and its jitter.

    ring_parts is (f_wide, S_x) of the free-running ring; fm is {source:
    (f_wide, S_x)} of the bias and DAC; edges is {source: flat S_x} of the
    receiver and injection path."""
    f = offsets_grid()
    ring_gain, ref_gain = pn.injection_shaping(f, g, F_REF)
    spectra = {}
    f_wide, s_ring = ring_parts
    spectra["ring"] = ring_gain * pn.folded(f, f_wide, s_ring, F_REF)
    for source, (grid, s_x) in fm.items():
        spectra[source] = ring_gain * pn.folded(f, grid, s_x, F_REF)
    for source, level in edges.items():
        spectra[source] = ref_gain * level
    spectra["reference"] = ref_gain * float(pn.dbc_to_time_psd(REF_FLOOR_DBC, F_REF))
    jitter = {s: pn.rms_jitter(f, spectra[s], F_LO, F_HI) for s in SOURCES}
    total = sum(spectra[s] for s in SOURCES)
    jitter["total"] = pn.rms_jitter(f, total, F_LO, F_HI)
    return f, spectra, jitter


def run_noise(runner, bench, table, path_dir, vdd):
    """The part: figures, notes and the spectra, through the blocks bench's
    runner and deck builders (bench is the blocks bench module)."""
    paths = table.get("path") or {}
    missing = [m for m in MODES if not paths.get(m)]
    if missing:
        raise NoiseBenchError(f"no injection-path figures in the {', '.join(missing)} GHz "
                              f"mode")
    if not table.get("ring"):
        raise NoiseBenchError("no ring table")
    points = {m: (int(paths[m]["band"]), int(paths[m]["code"]), float(paths[m]["f_free_hz"]))
              for m in MODES}
    g = {}
    for m in MODES:
        ui = 1 / (N_DIV[m] * F_REF)
        g[m] = pn.injection_share(paths[m]["transfer"], paths[m]["theta_s"] / ui)

    # kick transient of the free-running core, the three modes in turn
    folder = runner.folder("noise_kicks")
    # At ss the ring's period still crept by 0.1 % a cycle 7 ns in, which
    # the read-out took for a common shift of every kick in the first mode,
    # so the kicks start after the injection path's 10 ns of settling.
    steps, kicks, segments = kick_plan(points, bench.PATH_SETTLE)
    loads = bench.LOAD_LINES + kick_sources(kicks)
    deck = bench.core_deck(steps, SAVED, loads=loads)
    runner.spice(folder, "kicks.sp", deck)
    t, cols = bench.read_waves(folder, SAVED)

    library = bench.library_text(folder)
    devices = node_devices(library)
    notes, figures, spectra = [], {}, {}
    isf_all, states, offsets_all = {}, {}, {}
    linearity = []
    for mode in MODES:
        own = [k for k in kicks if k[4] == mode]
        isf, lin, _ = read_isf(t, cols, vdd, segments[mode], own)
        linearity += lin
        _, offsets, state = lead_state(t, cols, vdd, segments[mode], own[0][0])
        isf_all[mode], states[mode], offsets_all[mode] = isf, state, offsets
    if not linearity:
        raise NoiseBenchError("no doubled kick landed where the ISF is large")
    figures["noise_isf_linearity_pct"] = 100 * max(abs(x) for x in linearity)
    if figures["noise_isf_linearity_pct"] > LINEAR_PCT:
        raise NoiseBenchError(f"kicks of twice the charge moved the edges "
                              f"{figures['noise_isf_linearity_pct']:.0f} % away from twice "
                              f"the single kicks' shift, so the ISF read-out is not linear")

    # cycle points, bias and DAC, receiver and injection path
    cycle_folders = {mode: cycle_run(runner, mode, points[mode][0], states[mode], devices)
                     for mode in MODES}
    codes = {f"m{mode_tag(m)}": points[m][1] for m in MODES}
    codes.update({"c0": 0, "c512": 512, "c1023": 1023})
    bias_folder, bias_log = small_run(runner, "noise_bias", "bias.sp", bias_deck(codes))
    state = states[MODES[0]]
    loads = bench.p0_loads("oe", "e", points[MODES[0]][0])
    injected = INJECTED.format(vbn=float(np.mean(state["xcore.vbn"])),
                               vbp=float(np.mean(state["xcore.vbp"])), loads=loads,
                               sweep=SWEEP, vdd=vdd, half=0.5 * vdd)
    inj_folder, _ = small_run(runner, "noise_injected", "injected.sp", injected)
    rx_folder, _ = small_run(runner, "noise_receiver", "receiver.sp",
                             RECEIVER.format(sweep=SWEEP))

    # receiver and injection path: voltage noise over the edge's slope
    rx = read_table(rx_folder / "rx_noise.txt")
    rx_t = read_table(rx_folder / "rx_tran.txt")
    y = rx_t["v(xrx.y)"]
    _, y_slopes = edge_slope(rx_t["time"], y, y[0], "fall", after=0.3e-9)
    if not len(y_slopes):
        raise NoiseBenchError("the receiver's first stage did not switch")
    inj_noise = read_table(inj_folder / "inj_noise.txt")

    dac_current = {c: -printed(bias_log, f"i(vm_c{c})") for c in (0, 512, 1023)}

    f_wide = wide_grid()
    worst = None
    for mode in MODES:
        tag = mode_tag(mode)
        f_out = N_DIV[mode] * F_REF
        cyc_folder = cycle_folders[mode]
        white, slow = ring_sources(cyc_folder, devices, f_out, f_wide)
        phases = np.arange(POINTS) / POINTS
        h = node_isf(isf_all[mode], offsets_all[mode], phases)
        s_ring, s_white, s_slow = pn.ring_time_psd(f_wide, h, white, slow)

        name = f"m{tag}"
        vbp = read_table(bias_folder / f"bias_vbp_{name}.txt")
        dac = read_table(bias_folder / f"bias_dac_{name}.txt")
        vbn = read_table(bias_folder / f"bias_vbn_{name}.txt")
        grid = vbp["frequency"]
        s_vbp = vbp["inoise_spectrum"] ** 2
        s_dac = dac["onoise_spectrum"] ** 2
        s_vbn_own = np.maximum(vbn["inoise_spectrum"] ** 2 - s_vbp, 0.0)
        sensitivity = fm_sensitivity(table["ring"], points[mode][0], points[mode][1],
                                     dac_current)
        s_bias = pn.loglog_interp(f_wide, grid, np.maximum(s_vbp - s_dac, 0.0)
                                  + 0.25 * s_vbn_own)
        fm = {"bias": (f_wide, pn.fm_time_psd(f_wide, s_bias, sensitivity)),
              "dac": (f_wide, pn.fm_time_psd(f_wide, pn.loglog_interp(f_wide, grid, s_dac),
                                             sensitivity))}

        slope_p0 = injected_slope(path_dir / f"mode{mode}", vdd)
        rx_level, rx_sigma = pn.edge_time_psd(offsets_grid(), rx["frequency"],
                                              rx["onoise_spectrum"] ** 2,
                                              float(np.median(y_slopes)), F_REF, F_LO)
        i_level, i_sigma = pn.edge_time_psd(offsets_grid(), inj_noise["frequency"],
                                            inj_noise["onoise_spectrum"] ** 2, slope_p0,
                                            F_REF, F_LO)
        edges = {"receiver": rx_level, "injpath": i_level}

        f, mode_spectra, jitter = mode_estimate(g[mode], (f_wide, s_ring), fm, edges)
        spectra[mode] = {"f_hz": f.tolist(), "f_out_hz": f_out,
                         **{s: mode_spectra[s].tolist() for s in SOURCES}}
        figures[f"noise_jitter_ps_{tag}"] = jitter["total"] * 1e12
        for source in SOURCES:
            figures[f"noise_{source}_ps_{tag}"] = jitter[source] * 1e12
        figures[f"noise_g_{tag}"] = g[mode]
        free = pn.rms_jitter(f_wide, s_ring, F_LO, F_HI)
        figures[f"noise_ring_free_ps_{tag}"] = free * 1e12
        notes.append(
            f"{mode} GHz mode, band {points[mode][0]} code {points[mode][1]}: g = "
            f"{g[mode]:.3f}; free ring {free * 1e12:.3g} ps over 10 kHz to 100 MHz "
            f"(flicker share of its PSD at 1 MHz "
            f"{float(np.interp(1e6, f_wide, s_slow / s_ring)) * 100:.0f} %); "
            f"ISF peak {max(np.max(np.abs(v[1])) for v in isf_all[mode].values()):.3g} s/C; "
            f"FM sensitivity {sensitivity:.3g} /A; edges over slope: receiver "
            f"{rx_sigma * 1e15:.3g} fs, injected edge "
            f"{i_sigma * 1e15:.3g} fs")
        if worst is None or jitter["total"] > figures[f"noise_jitter_ps_{mode_tag(worst)}"] * 1e-12:
            worst = mode
    figures["jitter_ps"] = figures[f"noise_jitter_ps_{mode_tag(worst)}"]
    figures["noise_worst_mode_ghz"] = float(worst)
    notes.insert(0, NOTE)
    notes.append(f"ISF from {KICKS} kicks of {KICK_CHARGE * 1e18:.0f} aC a mode on "
                 f"{' and '.join(KICK_NODES)} in one transient; {DOUBLED} kicks of twice "
                 f"the charge agree with the ISF within "
                 f"{figures['noise_isf_linearity_pct']:.2g} %")
    notes.append("not in jitter_ps: the tracking loop's dither, the ring's drift between "
                 "injections within a reference period, and supply noise")
    notes.append("p1, p3 and p4 take p2's ISF moved by their own phase; the receiver and "
                 "the injected edge take their noise at a static switching point over the "
                 "edge's slope, as independent edges; the bias and DAC noise is read at vbp "
                 "and vbn without the ring's gate load")
    with open(Path(runner.rundir) / "noise.json", "w") as handle:
        json.dump({"corner": runner.corner, "worst_mode": worst, "modes": spectra,
                   "figures": figures}, handle)
    return figures, notes


def cycle_run(runner, mode, band, state, devices):
    folder = runner.folder(f"noise_cycle_{mode_tag(mode)}")
    runner.spice(folder, "cycle.sp", cycle_deck(mode, band, state, devices))
    return folder


def small_run(runner, name, deck_name, text):
    folder = runner.folder(name)
    return folder, runner.spice(folder, deck_name, text)


# ── Standalone ────────────────────────────────────────────────────────────

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--blocks", help="blocks bench run folder, build/blocks/CORNER "
                                         "by default")
    parser.add_argument("--rundir")
    parser.add_argument("--plot", help="PNG of the worst mode's phase noise by source")
    args = parser.parse_args()
    blocks_dir = Path(args.blocks or ROOT / "build" / "blocks" / args.corner)
    rundir = Path(args.rundir or ROOT / "build" / "noise" / args.corner)
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import blocks as bench

    spicerun.print_revision()
    started = time.monotonic()
    cpu_before = spicerun.thread_cpu_seconds()
    try:
        table = tables.read_params(blocks_dir / "params.json", ("ring", "path"))
        if table["corner"] != args.corner:
            raise NoiseBenchError(f"{blocks_dir / 'params.json'} is of corner "
                                  f"{table['corner']}, not {args.corner}")
        runner = bench.Runner(rundir, args.corner)
        try:
            spicerun.set_rank(bench.POOL_RANKS["noise"])
            figures, notes = run_noise(runner, bench, table, blocks_dir / "path",
                                       bench.vdd_of(args.corner))
        finally:
            runner.pool.shutdown()
    except (NoiseBenchError, pn.NoiseError, tables.ParamsError, spicerun.SpiceError,
            measure.MeasureError) as exc:
        print(f"noise: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    figures["noise_cpu_minutes"] = (spicerun.thread_cpu_seconds() - cpu_before) / 60
    figures["wall_minutes"] = (time.monotonic() - started) / 60
    spicerun.print_figures(figures, notes)
    if args.plot:
        import plot
        plot.plot(rundir / "noise.json", Path(args.plot))
    return 0


if __name__ == "__main__":
    sys.exit(main())
