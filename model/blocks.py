# ════════════════════════════════════════════════════════════════════════════
#  blocks.py              block figures and the model's parameter table
# ════════════════════════════════════════════════════════════════════════════
"""Frequencies are in hertz, times in seconds, shares in percent.

The parameter table (params.json in the blocks run folder) is one JSON
object, written by write_params and read back by read_params:

    format        "txclock-params 2"
    corner        corner name
    f_ref_hz      reference frequency
    ring          list of {"band", "code", "f_hz"}, every point measured
    bands         bands measured at codes 0, 512 and 1023
    carry_band    band of the 4.0 GHz mode, with codes on both sides of
                  every major carry (127/128, 255/256, 511/512, 767/768)
    detector      {"theta_s", "delta_s", "delta_sigma_s", "delta_each_s"},
                  the detector part's seeds
    injection     {"g_table": [[offset_ui, edge_ui], ...], "g_slope",
                   "capture_lo_ui", "capture_hi_ui", "timeout_ui"}, the
                  window sweep in the 4.0 GHz mode
    path          {"3.5", "4.0", "4.5"}, the injection-path run of each
                  mode: {"band", "code", "f_free_hz", "theta_s", "delta_s",
                  "timeout_ui", "a_shift_s", "injected_s", "rest_s",
                  "cpu_minutes", "transfer": [[x_ui, e_ui], ...]} and
                  where measured "theta_res_s", "drift_s", "out_less_rep_s",
                  or null for a mode that was not run
    dac_dnl_lsb   {"127", "255", "511", "767"}, signed worst over the seeds,
                  and "worst", the largest magnitude of the four

delta_s of a path entry is N*T_free - T_ref at its lock point, and each
transfer point is the error a window started from and the error it left,
J less A in UI.  A part that was not run is written as null; asking
read_params for it, like a missing key or a value of the wrong type,
raises ParamsError.  A table of format 1, written before the path part
existed, fails with a message that says so.
"""

import json
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

FORMAT  = "txclock-params 2"
PATH_MODES = ("3.5", "4.0", "4.5")
CARRIES = (127, 255, 511, 767)
FULL    = 1023


class BlocksError(ValueError):
    pass


class ParamsError(ValueError):
    pass


class Worst(NamedTuple):
    value: float
    key: object


class Stats(NamedTuple):
    minimum: float
    maximum: float
    mean: float
    sigma: float


# ── Frequency of a step ───────────────────────────────────────────────────

def step_frequency(edges, start, stop, periods=2, skip=2):
    """Mean frequency over the last whole periods of one step.

    edges are rising crossing times.  The first `skip` edges after start
    are dropped (the period that holds the code change and one more), and
    the last `periods` periods before stop are timed; periods must be even
    because the divider's prescaler loads alternate ring periods unequally.
    """
    if periods < 2 or periods % 2:
        raise BlocksError(f"periods must be even and at least 2, not {periods}")
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > start) & (edges <= stop)][skip:]
    if len(inside) < periods + 1:
        raise BlocksError(f"{len(inside)} usable edges from {start:.4g} to {stop:.4g} s, "
                          f"{periods + 1} needed")
    timed = inside[-(periods + 1):]
    return periods / (timed[-1] - timed[0])


# ── Bands ─────────────────────────────────────────────────────────────────

def _finite(value, what):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise BlocksError(f"{what} must be a positive frequency, not {value!r}")
    return value


def bands_in_use(ranges, low=3.5e9, high=4.5e9):
    """Bands whose fine range [f(b,0), f(b,1023)] touches [low, high]."""
    used = []
    for band, (f_low, f_high) in sorted(ranges.items()):
        f_low = _finite(f_low, f"f({band}, 0)")
        f_high = _finite(f_high, f"f({band}, {FULL})")
        if f_high <= f_low:
            raise BlocksError(f"band {band}: f(1023) {f_high:.6g} not above f(0) {f_low:.6g}")
        if f_high >= low and f_low <= high:
            used.append(band)
    if not used:
        raise BlocksError(f"no band reaches {low / 1e9:.3g} to {high / 1e9:.3g} GHz")
    return used


def band_overlap_pct(ranges, low=3.5e9, high=4.5e9):
    """Least overlap of adjacent bands in use, as a share of the smaller range.

    ranges is {band: (f(b,0), f(b,1023))}.  A gap between two bands gives a
    negative overlap.  key is the lower band of the worst pair.
    """
    used = bands_in_use(ranges, low, high)
    missing = sorted(set(range(used[0], used[-1] + 1)) - set(ranges))
    if missing:
        raise BlocksError(f"bands {missing} inside the range in use were not measured")
    if len(used) < 2:
        raise BlocksError(f"only band {used[0]} is in use, no adjacent pair")
    worst = None
    for band in range(used[0], used[-1]):
        (a_low, a_high), (b_low, b_high) = ranges[band], ranges[band + 1]
        common = min(a_high, b_high) - max(a_low, b_low)
        share = 100.0 * common / min(a_high - a_low, b_high - b_low)
        if worst is None or share < worst.value:
            worst = Worst(share, band)
    return worst


def fine_span_pct(points):
    """Smaller side of the fine span about mid code, at the worst band.

    points is {band: (f(b,0), f(b,512), f(b,1023))}.
    """
    if not points:
        raise BlocksError("no bands for the fine span")
    worst = None
    for band, (f_zero, f_mid, f_full) in sorted(points.items()):
        f_zero = _finite(f_zero, f"f({band}, 0)")
        f_mid = _finite(f_mid, f"f({band}, 512)")
        f_full = _finite(f_full, f"f({band}, {FULL})")
        side = 100.0 * min(f_full / f_mid - 1.0, 1.0 - f_zero / f_mid)
        if worst is None or side < worst.value:
            worst = Worst(side, band)
    return worst


# ── DAC ───────────────────────────────────────────────────────────────────

def dnl_lsb(values, carries=CARRIES):
    """DNL in LSB at each carry c/c+1 from a quantity at each code.

    values is {code: value}, holding 0, 1023 and both sides of each carry.
    The LSB is the end-point step, (v(1023) - v(0))/1023, and must be
    positive.
    """
    needed = {0, FULL} | {c for c in carries} | {c + 1 for c in carries}
    missing = sorted(needed - set(values))
    if missing:
        raise BlocksError(f"codes {missing} are missing")
    data = {code: float(v) for code, v in values.items()}
    if not all(math.isfinite(v) for v in data.values()):
        raise BlocksError("a value is not finite")
    lsb = (data[FULL] - data[0]) / FULL
    if not lsb > 0:
        raise BlocksError(f"end-point LSB {lsb:.4g} is not positive")
    return {c: (data[c + 1] - data[c]) / lsb - 1.0 for c in carries}


def worst_magnitude(values):
    """The entry of largest magnitude, sign kept; key is its index or key."""
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise BlocksError("no values")
    for key, value in items:
        if not math.isfinite(float(value)):
            raise BlocksError(f"value {key} is not finite")
    key, value = max(items, key=lambda item: abs(float(item[1])))
    return Worst(float(value), key)


# ── Statistics over seeds ─────────────────────────────────────────────────

def seed_stats(values, least=2):
    """Minimum, maximum, mean and sample sigma over the seeds."""
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or len(data) < least:
        raise BlocksError(f"{len(np.atleast_1d(data))} values, at least {least} needed")
    if not np.all(np.isfinite(data)):
        raise BlocksError("a value is not finite")
    return Stats(float(data.min()), float(data.max()), float(data.mean()),
                 float(data.std(ddof=1)))


def duty_stats(duties, least=2):
    """Duty over seeds in percent; every value must lie inside 0 to 100."""
    data = np.asarray(duties, dtype=float)
    if np.any((data <= 0) | (data >= 100)):
        raise BlocksError("a duty lies outside 0 to 100 %")
    return seed_stats(data, least)


def duty_extremes(duties):
    """Lowest and highest duty, each with its key, from {key: duty}; the
    keys are (output, band, seed) in the blocks bench."""
    if not duties:
        raise BlocksError("no duty values")
    for key, value in duties.items():
        value = float(value)
        if not math.isfinite(value) or not 0 < value < 100:
            raise BlocksError(f"duty {key} lies outside 0 to 100 %")
    low = min(duties.items(), key=lambda item: float(item[1]))
    high = max(duties.items(), key=lambda item: float(item[1]))
    return Worst(float(low[1]), low[0]), Worst(float(high[1]), high[0])


def delta_s(theta, d_j, d_a):
    """Per-cycle correction at lock, delta = theta + d_J - d_A."""
    return float(theta) + float(d_j) - float(d_a)


# ── Waveform files ────────────────────────────────────────────────────────

def drop_repeated_times(text):
    """wrdata text with each run of rows of equal time cut to its last row.

    After a breakpoint ngspice can take steps of 1e-21 s, which print as
    equal times at 10 digits and would stop the crossing search.
    """
    lines = text.splitlines()
    kept = []
    for line in lines:
        words = line.split()
        if kept and words and kept[-1].split()[:1] == words[:1]:
            kept[-1] = line
        else:
            kept.append(line)
    return "\n".join(kept) + "\n"


# ── Other benches' output ─────────────────────────────────────────────────

def script_figures(text):
    """name = number lines of a bench script's output; a name given twice fails."""
    values = {}
    for match in re.finditer(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$", text):
        name, word = match.group(1).lower(), match.group(2)
        try:
            value = float(word)
        except ValueError:
            raise BlocksError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise BlocksError(f"{name} = {word}")
        if name in values:
            raise BlocksError(f"{name} printed twice")
        values[name] = value
    return values


def read_transfer(path):
    """[x_ui, edge_ui] rows of the window bench's injection transfer, by offset.

    The row with no reference edge (empty x_ui) is left out.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BlocksError(f"{path}: no such file") from None
    header = lines[0].split(",") if lines else []
    if "x_ui" not in header or "edge_ui" not in header:
        raise BlocksError(f"{path}: no x_ui and edge_ui columns")
    x, edge = header.index("x_ui"), header.index("edge_ui")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        if len(words) != len(header):
            raise BlocksError(f"{path} line {number}: {len(words)} fields, "
                              f"{len(header)} expected")
        if words[x] == "":
            continue
        try:
            row = [float(words[x]), float(words[edge])]
        except ValueError:
            raise BlocksError(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(v) for v in row):
            raise BlocksError(f"{path} line {number}: not finite")
        rows.append(row)
    if len(rows) < 2:
        raise BlocksError(f"{path}: {len(rows)} offsets, at least 2 needed")
    return sorted(rows)


# ── Parameter table ───────────────────────────────────────────────────────

SECTIONS = {
    "detector":  {"theta_s": float, "delta_s": float, "delta_sigma_s": float,
                  "delta_each_s": list},
    "injection": {"g_table": list, "g_slope": float, "capture_lo_ui": float,
                  "capture_hi_ui": float, "timeout_ui": float},
}
PATH_FIELDS = ("band", "code", "f_free_hz", "theta_s", "delta_s", "timeout_ui", "a_shift_s",
               "injected_s", "rest_s", "cpu_minutes", "transfer")
PATH_EXTRAS = ("theta_res_s", "drift_s", "out_less_rep_s")


def write_params(path, table):
    check_params(table, required=())
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


def read_params(path, required=("ring", "path", "injection", "dac_dnl_lsb")):
    """The table at path, checked; every part in required must be present,
    and for path every mode."""
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParamsError(f"{path}: no such file") from None
    except json.JSONDecodeError as exc:
        raise ParamsError(f"{path}: not JSON ({exc.msg}, line {exc.lineno})") from None
    check_params(table, required, str(path))
    return table


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{where}: {value!r} is not a finite number")
    return value


def check_params(table, required=(), where="table"):
    if not isinstance(table, dict):
        raise ParamsError(f"{where}: not an object")
    if table.get("format") == "txclock-params 1":
        raise ParamsError(f"{where}: format 1 has no injection-path figures; the blocks "
                          f"bench's path part writes {FORMAT!r}")
    if table.get("format") != FORMAT:
        raise ParamsError(f"{where}: format is {table.get('format')!r}, not {FORMAT!r}")
    for key in ("corner", "f_ref_hz", "ring", "bands", "carry_band", "detector",
                "injection", "path", "dac_dnl_lsb"):
        if key not in table:
            raise ParamsError(f"{where}: no {key!r}")
    if not isinstance(table["corner"], str):
        raise ParamsError(f"{where}: corner is not a name")
    _number(table["f_ref_hz"], f"{where}: f_ref_hz")
    for key in required:
        if table[key] is None:
            raise ParamsError(f"{where}: {key!r} was not measured")
    check_path(table["path"], "path" in required, where)

    if table["ring"] is not None:
        if not isinstance(table["ring"], list) or not table["ring"]:
            raise ParamsError(f"{where}: ring is not a list of points")
        for number, point in enumerate(table["ring"]):
            if not isinstance(point, dict) or set(point) != {"band", "code", "f_hz"}:
                raise ParamsError(f"{where}: ring point {number} is garbled")
            for key in point:
                _number(point[key], f"{where}: ring point {number} {key}")
            if not (0 <= point["band"] <= 127 and 0 <= point["code"] <= FULL
                    and point["f_hz"] > 0):
                raise ParamsError(f"{where}: ring point {number} is out of range")
        if not isinstance(table["bands"], list):
            raise ParamsError(f"{where}: bands is not a list")
        _number(table["carry_band"], f"{where}: carry_band")

    for name, fields in SECTIONS.items():
        section = table[name]
        if section is None:
            continue
        if not isinstance(section, dict):
            raise ParamsError(f"{where}: {name} is not an object")
        for key, kind in fields.items():
            if key not in section:
                raise ParamsError(f"{where}: {name} has no {key!r}")
            if kind is float:
                _number(section[key], f"{where}: {name}.{key}")
            elif not isinstance(section[key], list) or not section[key]:
                raise ParamsError(f"{where}: {name}.{key} is not a list")
    injection = table["injection"]
    if injection is not None:
        for number, row in enumerate(injection["g_table"]):
            if not isinstance(row, list) or len(row) != 2:
                raise ParamsError(f"{where}: g_table row {number} is not [offset_ui, g]")
            for value in row:
                _number(value, f"{where}: g_table row {number}")

    dnl = table["dac_dnl_lsb"]
    if dnl is not None:
        if not isinstance(dnl, dict):
            raise ParamsError(f"{where}: dac_dnl_lsb is not an object")
        for key in [str(c) for c in CARRIES] + ["worst"]:
            if key not in dnl:
                raise ParamsError(f"{where}: dac_dnl_lsb has no {key!r}")
            _number(dnl[key], f"{where}: dac_dnl_lsb.{key}")


def check_path(path, every_mode, where="table"):
    """The path part's entries; every_mode asks for all three modes measured."""
    if path is None:
        return
    if not isinstance(path, dict) or set(path) != set(PATH_MODES):
        raise ParamsError(f"{where}: path must hold exactly the modes {', '.join(PATH_MODES)}")
    for mode in PATH_MODES:
        if path[mode] is not None:
            check_path_entry(path[mode], f"{where}: path {mode}")
        elif every_mode:
            raise ParamsError(f"{where}: path {mode} was not measured")


def check_path_entry(entry, name):
    if not isinstance(entry, dict):
        raise ParamsError(f"{name} is not an object")
    for key in PATH_FIELDS:
        if key not in entry:
            raise ParamsError(f"{name} has no {key!r}")
        if key != "transfer":
            _number(entry[key], f"{name} {key}")
    for key in set(entry) - set(PATH_FIELDS):
        if key not in PATH_EXTRAS:
            raise ParamsError(f"{name} has an unknown field {key!r}")
        _number(entry[key], f"{name} {key}")
    if not (0 <= entry["band"] <= 127 and 0 <= entry["code"] <= FULL
            and entry["f_free_hz"] > 0):
        raise ParamsError(f"{name}: band, code or frequency out of range")
    transfer = entry["transfer"]
    if not isinstance(transfer, list) or len(transfer) < 2:
        raise ParamsError(f"{name} transfer is not a list of two points or more")
    for number, point in enumerate(transfer):
        if not isinstance(point, list) or len(point) != 2:
            raise ParamsError(f"{name} transfer point {number} is not [x_ui, e_ui]")
        for value in point:
            _number(value, f"{name} transfer point {number}")


PICO = {"theta_s": "theta_ps", "delta_s": "delta_ps", "a_shift_s": "a_shift_ps",
        "injected_s": "injected_ps", "rest_s": "rest_ps", "theta_res_s": "theta_res_ps",
        "drift_s": "drift_ps", "out_less_rep_s": "out_less_rep_ps"}


def path_entry(figures, points):
    """A path entry from the injection-path bench's figures (ps, GHz) and
    its transfer points (x_ui, e_ui)."""
    try:
        entry = {"band": int(figures["band"]), "code": int(figures["code"]),
                 "f_free_hz": float(figures["f_free_ghz"]) * 1e9,
                 "timeout_ui": float(figures["timeout_ui"]),
                 "cpu_minutes": float(figures["cpu_minutes"]),
                 "transfer": [[float(x), float(e)] for x, e in points]}
        for key, name in PICO.items():
            if key in PATH_FIELDS or name in figures:
                entry[key] = float(figures[name]) * 1e-12
    except KeyError as exc:
        raise ParamsError(f"injection-path figures have no {exc.args[0]!r}") from None
    except (TypeError, ValueError) as exc:
        raise ParamsError(f"injection-path figures are garbled ({exc})") from None
    check_path_entry(entry, "injection-path run")
    return entry


def code_for(points, f_target):
    """The fine code, rounded, at which the line through two timed points
    (code, frequency) meets f_target."""
    (c0, f0), (c1, f1) = sorted(points)
    if c1 == c0 or not all(math.isfinite(v) and v > 0 for v in (f0, f1)):
        raise BlocksError(f"points {points} do not give a gain")
    gain = (f1 - f0) / (c1 - c0)
    if not gain > 0:
        raise BlocksError(f"the frequency falls from code {c0} to {c1}")
    code = int(round(c0 + (f_target - f0) / gain))
    if not 0 <= code <= FULL:
        raise BlocksError(f"code {code} for {f_target / 1e9:.5g} GHz lies outside the fine range")
    return code
