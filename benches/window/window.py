# ════════════════════════════════════════════════════════════════════════════
#  window.py              window capture sweep in two modes
# ════════════════════════════════════════════════════════════════════════════
"""window.py [--corner tt] [--rundir DIR] [--modes 3.5,4.5] [--jobs 2] [--fine]
          [--offsets full|short] [--timeout] [--wire 1,2] [--at NAME=VALUE]"""

import argparse
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "window"))

import capture                                    # noqa: E402
import spicerun                                   # noqa: E402

MODES = {"3.5": (0, 0, 14, 3.5e9), "4.0": (0, 1, 16, 4.0e9), "4.5": (1, 0, 18, 4.5e9)}
BAND_START = {"3.5": 44, "4.0": 34, "4.5": 27}
BAND_SHIFT = {"tt": 0, "ss": -20, "ff": 37}
BAND_C0 = 33.5               # fixed ring load in band steps, core at tt
FREQ_TOL = 0.03              # band accepted within this share of the mode
CODE = 512

# Each offset is one event, and the deck follows it with windows at the
# nominal place until the ring is back in phase. The first offset is zero,
# whose window gives the nominal place. The full sweep runs outward from A
# on each side, then leaves one reference out.
ABSENT = 9
OFFSETS = [0.0] + [round(-0.05 * k, 2) for k in range(1, 13)] \
    + [round(0.05 * k, 2) for k in range(1, 11)] + [ABSENT]
# The blocks bench's inject part: the model's transfer, both capture edges
# and the time-out in fewer windows than the full sweep. The windows that
# follow each event add offsets of their own, early after a late event and
# late after an early one.
SHORT = [0.0, 0.08, 0.2, 0.3, -0.3, -0.6, ABSENT]
# fine steps about the point where j rises with A, coded as 100 + step
FINE = [round(100 - 0.02 + 0.005 * k, 3) for k in range(9)]
# time-out run: one window with no reference after the first. Never two
# absent windows in a row, because the AC-coupled receiver drifts once
# refin stands still and its output then rises inside the second window
# (seen at ff).
TIMEOUT_OFFSETS = [0.0, ABSENT]
TIMEOUT_WINDOWS = 1


def free_time(mode):
    """Free run up to the enable: start-up and two tc periods, since the
    deck times the windows from the last two tc rises."""
    _, _, n_div, f_mode = MODES[mode]
    return 1.5e-9 + 2.5 * n_div / f_mode


def sweep_deck(mode, band, offsets, free_only=False):
    ds1, ds0, n_div, f_mode = MODES[mode]
    deck = (ROOT / "benches" / "window" / "window.sp").read_text()
    if not free_only and (not offsets or offsets[0] != 0.0):
        raise spicerun.SpiceError("the first offset of a sweep must be 0")
    windows = re.search(r"(?m)^\s*repeat (\d+)\s*$", deck)
    if not windows:
        raise spicerun.SpiceError("no repeat line in the deck")
    # generous, since the deck ends with its last window whatever the ratio
    # and however few windows each event took
    cycles = 0 if free_only else len(offsets) * int(windows.group(1))
    t_stop = free_time(mode) + (cycles + 3) * 1.3 * n_div / f_mode
    deck = spicerun.set_params(deck, band=band, code=CODE, ds1=ds1, ds0=ds0, nmode=n_div,
                      ftarget=f"{f_mode:.4g}", tfree=f"{free_time(mode):.4e}",
                      tstop=f"{t_stop:.4e}")
    words = " ".join(f"{x:g}" for x in offsets) if not free_only else str(ABSENT)
    deck, count = re.subn(r"(?m)^foreach off .*$", f"foreach off {words}", deck)
    if count != 1:
        raise spicerun.SpiceError("no foreach line in the deck")
    if free_only:
        deck = deck.replace("\nforeach off", "\nrusage totiter\nquit\nforeach off", 1)
    return deck


def header_settings(text, settings):
    """The corner header with each setting in place of its own value: temp
    as .temp, anything else as a .param.  A name not in the header fails."""
    for name, value in settings.items():
        if name == "temp":
            pattern = r"(?im)^(\.temp\s+)(\S+)"
        else:
            pattern = rf"(?im)^(\.param\b.*?\b{re.escape(name)}\s*=\s*)([^\s,]+)"
        text, count = re.subn(pattern, lambda m: m.group(1) + str(value), text)
        if count != 1:
            raise spicerun.SpiceError(f"{name} is not set once in the corner header")
    return text


def parse_settings(words):
    """NAME=VALUE words, also joined by commas, as a dict of floats."""
    settings = {}
    for word in ",".join(words).split(","):
        name, _, value = word.partition("=")
        try:
            settings[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"not NAME=VALUE: {word!r}") from None
        if not re.fullmatch(r"[A-Za-z_]\w*", name.strip()):
            raise ValueError(f"not NAME=VALUE: {word!r}")
    return settings


def corner_vdd(corner, settings):
    if "vdd" in settings:
        return settings["vdd"]
    return float(os.environ.get("SIGNOFF_VDD") or spicerun.corner_table()[corner]["vdd"])


class Tally:
    """Newton iterations of the sweep's ngspice runs, from every thread."""

    def __init__(self):
        self.lock = threading.Lock()
        self.counted = 0
        self.uncounted = 0

    def add(self, log):
        try:
            count = spicerun.iterations_of(log)
        except spicerun.SpiceError:
            with self.lock:
                self.uncounted += 1
            return
        with self.lock:
            self.counted += count

    def lines(self):
        return [f"newton_iterations = {self.counted}", f"uncounted_runs = {self.uncounted}"]


TALLY = Tally()


def simulate(deck, folder, corner, settings=None):
    folder = spicerun.prepare(folder, corner)
    if settings:
        header = folder / "corner.spice"
        header.write_text(header_settings(header.read_text(), settings))
    path = folder / "window.sp"
    deck = spicerun.with_iteration_count(deck)
    path.write_text(deck)
    try:
        log = spicerun.run(path, folder)
    except spicerun.SpiceError as exc:
        # a stalled time step is retried once with a shorter largest step
        if "TRAN" not in str(exc):
            raise
        stalled = folder / "window.log"
        TALLY.add(stalled.read_text() if stalled.exists() else "")
        path.write_text(spicerun.set_params(deck, maxstep="1.3p"))
        log = spicerun.run(path, folder)
    TALLY.add(log)
    values = {}
    for match in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log):
        values[match.group(1)] = float(match.group(2))
    if "bench_error" in values:
        raise spicerun.SpiceError(f"{folder}: bench error {values['bench_error']:g}")
    if "free_ghz" not in values:
        raise spicerun.SpiceError(f"{folder}: no free-running frequency")
    return values, log


def pick_band(mode, corner, rundir, notes, settings=None):
    """Free runs toward the mode's frequency, at most four."""
    f_mode = MODES[mode][3]
    band = min(127, max(0, BAND_START[mode] + BAND_SHIFT.get(corner, 0)))
    timed = {}
    for _ in range(4):
        try:
            values, _ = simulate(sweep_deck(mode, band, [], free_only=True),
                                 rundir / f"band{band}", corner, settings)
        except spicerun.SpiceError as exc:
            # a band far too slow for the deck's timing gives no tc edge to
            # time: move a third of the way toward band 0 and try again
            notes.append(f"{mode} GHz mode: band {band} gave no frequency ({exc})")
            band = band * 2 // 3
            continue
        timed[band] = values["free_ghz"] * 1e9
        notes.append(f"{mode} GHz mode: band {band} runs at {timed[band] / 1e9:.4f} GHz")
        if abs(timed[band] / f_mode - 1) <= FREQ_TOL:
            break
        wanted = round((BAND_C0 + band) * timed[band] / f_mode - BAND_C0)
        wanted = min(127, max(0, wanted))
        if wanted in timed:
            break
        band = wanted
    if not timed:
        raise spicerun.SpiceError(f"{mode} GHz mode: no band gave a free-running frequency")
    return min(timed, key=lambda b: abs(timed[b] / f_mode - 1))


def sweep_mode(mode, corner, rundir, offsets, settings=None):
    notes = []
    folder = rundir / f"mode{mode}"
    band = pick_band(mode, corner, folder, notes, settings)
    values, log = simulate(sweep_deck(mode, band, offsets), folder / "sweep", corner, settings)
    figures, rows, found = evaluate(mode, folder, values, log, notes,
                                    corner_vdd(corner, settings or {}))
    figures["band"] = band
    return figures, found, notes


def timeout_mode(mode, wire, corner, rundir, settings):
    """Time-out in UI from a window with no reference edge, at one wire load."""
    notes = []
    settings = dict(settings, wire=wire)
    folder = rundir / f"mode{mode}_w{wire:g}"
    band = pick_band(mode, corner, folder, notes, settings)
    values, _ = simulate(sweep_deck(mode, band, TIMEOUT_OFFSETS), folder / "sweep", corner,
                         settings)
    waves = capture.load_waves(folder / "sweep" / "window_waves.txt")
    rows = capture.window_rows(waves, corner_vdd(corner, settings), values["free_ui_ps"],
                               values["a_to_out_free_ps"], values["enable_time"],
                               values["divide_ratio"])
    try:
        timeout, _ = timeout_figures(rows)
    except capture.CaptureError as exc:
        raise capture.CaptureError(f"{mode} GHz mode, wire {wire:g}: {exc}") from None
    figures = {"band": band, "free_ghz": values["free_ghz"], "timeout_ui": timeout}
    return figures, notes


def timeout_figures(rows, windows=TIMEOUT_WINDOWS):
    """Shortest and longest time-out, once every window without a reference
    edge has timed out and flagged noedge."""
    timed = [r for r in rows if r["timed_out"]]
    if len(timed) != windows or not all(r["noedge"] for r in timed):
        raise capture.CaptureError(f"{len(timed)} windows timed out with noedge "
                                   f"{[r['noedge'] for r in timed]}, against {windows} with 1")
    return capture.timeout_ui(rows)


def evaluate(mode, folder, values, log, notes, vdd):
    """Figures, rows and events from a finished sweep in folder, and the
    transfer table beside it."""
    ui = values["free_ui_ps"]
    t_enable = values["enable_time"]
    waves = capture.load_waves(folder / "sweep" / "window_waves.txt")
    rows = capture.window_rows(waves, vdd, ui, values["a_to_out_free_ps"], t_enable,
                               values["divide_ratio"])
    capture.mark_events(rows, capture.deck_cycles(log), ui)
    delay = capture.classify(rows)
    low, high = capture.capture_range(rows)
    shortest, longest = capture.timeout_ui(rows)
    w_early, w_late = capture.w_rise(rows)
    found = capture.events(rows, waves, vdd, ui)
    width, _ = capture.narrowest_pulse(waves["t"], waves["out"], vdd, t_enable)
    figures = {
        "free_ghz": values["free_ghz"],
        "divide_ratio": values["divide_ratio"],
        "capture_lo_ui": low,
        "capture_hi_ui": high,
        "timeout_ui": shortest,
        "timeout_max_ui": longest,
        "w_rise_ui": w_early,
        "w_rise_late_ui": w_late,
        **capture.event_figures(found),
        "windows": len(rows),
        "bounded_windows": sum(r["kind"] == "bounded" for r in rows),
        "missed_windows": sum(r["kind"] == "missed" for r in rows),
        "tmo_errors": capture.tmo_errors(rows),
        "windows_per_ref": capture.windows_per_period(waves, vdd, t_enable),
        "min_pulse_ps": width * 1e12,
        "runts": capture.runts(waves["t"], waves["out"], vdd, t_enable),
        "stalls": capture.stalls(rows),
        "longest_gap_ui": capture.longest_gap(waves["t"], waves["out"], vdd, t_enable) / ui,
        "g_slope": capture.g_slope(rows),
        "ref_to_edge_ps": delay,
    }
    try:
        edge, spread = capture.balance(rows, "edge_ui")
        step, _ = capture.balance(rows, "step_ps")
        figures["delta_edge_ps"] = edge * ui * 1e12
        figures["delta_step_ps"] = step
        figures["delta_bound_ps"] = spread * ui * 1e12
    except capture.CaptureError as exc:
        notes.append(f"{mode} GHz mode: no delta ({exc})")

    table = folder / "injection_transfer.csv"
    with open(table, "w") as handle:
        handle.write(",".join(CSV_COLUMNS) + "\n")
        for row in sorted(rows, key=lambda r: (r["x_ui"] is None, r["x_ui"] or 0)):
            handle.write(",".join(csv_cells(row)) + "\n")
    return figures, rows, found


CSV_COLUMNS = ("x_ui", "edge_ui", "step_ps", "delay_ps", "close_ui", "captured", "q", "noedge",
               "kind", "w_ui", "event")


def csv_cells(row):
    def cell(value, form):
        return "" if value is None else format(value, form)
    return [cell(row["x_ui"], ".4f"), cell(row["edge_ui"], ".4f"), cell(row["step_ps"], ".2f"),
            cell(row["delay_ps"], ".2f"), cell(row["close_ui"], ".4f"),
            str(row["captured"]), str(row["q"]), str(row["noedge"]), row["kind"],
            cell(row["w_ui"], ".4f"), str(row["event"])]


def event_table(found):
    """The printed lines of the events, one a swept offset."""
    lines = [f"{'offset':>7} {'kind':>9} {'ckp min':>7} {'ckp max':>7} {'ckn min':>7}"
             f" {'ckn max':>7} {'back':>4}",
             f"{'(UI)':>7} {'':>9} {'(%)':>7} {'(%)':>7} {'(%)':>7} {'(%)':>7} {'':>4}"]
    for entry in found:
        x = "   none" if entry["x_ui"] is None else f"{entry['x_ui']:+7.3f}"
        back = "  no" if entry["back_periods"] is None else f"{entry['back_periods']:4d}"
        lines.append(f"{x} {entry['kind']:>9} {entry['ckp_min_pct']:7.1f}"
                     f" {entry['ckp_max_pct']:7.1f} {entry['ckn_min_pct']:7.1f}"
                     f" {entry['ckn_max_pct']:7.1f} {back}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rundir", default=str(ROOT / "build" / "window"))
    parser.add_argument("--modes", default="3.5,4.5")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--fine", action="store_true",
                        help="add 0.005 UI steps about zero for the balance point")
    parser.add_argument("--offsets", choices=("full", "short"), default="full")
    parser.add_argument("--timeout", action="store_true",
                        help="only the time-out, from windows with no reference edge")
    parser.add_argument("--wire", default=None,
                        help="wire multipliers in place of the corner's (1,2 with --timeout)")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="temp, vdd or a corner parameter in place of the corner's")
    args = parser.parse_args()
    rundir = Path(args.rundir)
    modes = args.modes.split(",")
    for mode in modes:
        if mode not in MODES:
            sys.exit(f"window.py: unknown mode {mode}")
    spicerun.print_revision()
    try:
        settings = parse_settings(args.at) if args.at else {}
        if "wire" in settings:
            if args.wire:
                raise ValueError("wire is set twice")
            args.wire = f"{settings.pop('wire'):g}"
        wires = [float(w) for w in (args.wire or ("1,2" if args.timeout else "")).split(",") if w]
    except ValueError as exc:
        sys.exit(f"window.py: {exc}")
    # signoff's header is the corner under test, so only the wire load,
    # which is an estimate rather than a corner, may be set beside it
    if settings and os.environ.get("SIGNOFF_HEADER"):
        sys.exit("window.py: no --at setting under signoff")

    if args.timeout:
        return timeout_main(args, modes, wires, rundir, settings)
    if len(wires) > 1:
        sys.exit("window.py: the sweep takes one wire multiplier")
    if wires:
        settings["wire"] = wires[0]

    offsets = (OFFSETS if args.offsets == "full" else SHORT) + (FINE if args.fine else [])
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda m: sweep_mode(m, args.corner, rundir, offsets, settings),
                                    modes))
    except (spicerun.SpiceError, capture.CaptureError) as exc:
        sys.exit(f"window.py: {exc}")

    for mode, (figures, found, notes) in zip(modes, results):
        for note in notes:
            print(note)
        print(f"{mode} GHz mode")
        for line in event_table(found):
            print(line)
        tag = mode.replace(".", "p")
        for name, value in figures.items():
            print(f"{name}_{tag} = {value:.4g}")

    # worst of the modes
    every = [figures for figures, _, _ in results]
    print(f"capture_lo_ui = {max(f['capture_lo_ui'] for f in every):.4g}")
    print(f"capture_hi_ui = {min(f['capture_hi_ui'] for f in every):.4g}")
    print(f"timeout_ui = {min(f['timeout_ui'] for f in every):.4g}")
    print(f"timeout_max_ui = {max(f['timeout_max_ui'] for f in every):.4g}")
    print(f"w_rise_ui = {min(f['w_rise_ui'] for f in every):.4g}")
    print(f"w_rise_late_ui = {max(f['w_rise_late_ui'] for f in every):.4g}")
    print(f"min_half_pct = {min(f['min_half_pct'] for f in every):.4g}")
    print(f"max_half_pct = {max(f['max_half_pct'] for f in every):.4g}")
    print(f"back_periods = {max(f['back_periods'] for f in every):.4g}")
    print(f"not_back = {sum(f['not_back'] for f in every)}")
    print(f"missed_windows = {sum(f['missed_windows'] for f in every)}")
    print(f"tmo_errors = {sum(f['tmo_errors'] for f in every)}")
    print(f"windows = {sum(f['windows'] for f in every)}")
    print(f"windows_per_ref = {capture.worst_count([f['windows_per_ref'] for f in every])}")
    print(f"min_pulse_ps = {min(f['min_pulse_ps'] for f in every):.4g}")
    print(f"runts = {sum(f['runts'] for f in every)}")
    print(f"stalls = {sum(f['stalls'] for f in every)}")
    print(f"g_slope = {min(f['g_slope'] for f in every):.4g}")
    for line in TALLY.lines():
        print(line)
    return 0


def timeout_main(args, modes, wires, rundir, settings):
    cases = [(mode, wire) for mode in modes for wire in wires]
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(
                lambda case: timeout_mode(*case, args.corner, rundir, settings), cases))
    except (spicerun.SpiceError, capture.CaptureError) as exc:
        sys.exit(f"window.py: {exc}")

    for (mode, wire), (figures, notes) in zip(cases, results):
        for note in notes:
            print(f"wire {wire:g}, {note}")
        tag = f"{mode.replace('.', 'p')}_w{wire:g}".replace(".", "p")
        for name, value in figures.items():
            print(f"{name}_{tag} = {value:.4g}")
    every = [figures for figures, _ in results]
    print(f"timeout_ui = {min(f['timeout_ui'] for f in every):.4g}")
    print(f"timeout_max_ui = {max(f['timeout_ui'] for f in every):.4g}")
    for line in TALLY.lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
