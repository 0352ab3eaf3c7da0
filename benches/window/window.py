# ════════════════════════════════════════════════════════════════════════════
#  window.py              window capture sweep in two modes
# ════════════════════════════════════════════════════════════════════════════
"""window.py [--corner tt] [--rundir DIR] [--modes 3.5,4.5] [--jobs 2] [--fine]
          [--offsets full|short] [--timeout] [--wire 1,2] [--at NAME=VALUE]"""

import argparse
import os
import re
import sys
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

# two windows at zero to settle the prediction, the sweep, then no reference
# and one more window to read the one after it
OFFSETS = [0.0, 0.0] + [round(-0.5 + 0.05 * k, 2) for k in range(21)]
ABSENT = 9
# the model's transfer in the blocks bench: both capture edges and the
# time-out, in fewer windows.  The early side runs outward, because a window
# that times out shifts the ring by half a UI and the offsets of the next
# two windows land elsewhere; two windows at zero then settle the prediction.
SHORT = [0.0, 0.0] + [-0.05, -0.1, -0.14, -0.17, -0.2, -0.23, -0.26, -0.3, -0.33, -0.36, -0.4] \
    + [0.0, 0.0] \
    + [0.05, 0.1, 0.2, 0.3, 0.35, 0.45]
# fine steps about the point where j rises with A, coded as 100 + step
FINE = [round(100 - 0.02 + 0.005 * k, 3) for k in range(9)]
# time-out run: one window with no reference, then one at zero, which lets
# the run go on until the time-out's decision is read.  Never two absent
# windows in a row, because the AC-coupled receiver drifts once refin
# stands still and its output then rises inside the second window (seen at ff).
TIMEOUT_OFFSETS = [ABSENT, 0.0]
TIMEOUT_WINDOWS = 1


def free_time(mode):
    """Free run up to the enable: start-up and two tc periods, since the
    deck times the windows from the last two tc rises."""
    _, _, n_div, f_mode = MODES[mode]
    return 1.5e-9 + 2.5 * n_div / f_mode


def sweep_deck(mode, band, offsets, free_only=False):
    ds1, ds0, n_div, f_mode = MODES[mode]
    deck = (ROOT / "benches" / "window" / "window.sp").read_text()
    cycles = 0 if free_only else len(offsets)
    # generous, since the deck ends with its last window whatever the ratio,
    # and a restarted window may hold the ring for up to four more periods
    t_stop = free_time(mode) + (2 * cycles + 3) * 1.3 * n_div / f_mode
    deck = spicerun.set_params(deck, band=band, code=CODE, ds1=ds1, ds0=ds0, nmode=n_div,
                      ftarget=f"{f_mode:.4g}", tfree=f"{free_time(mode):.4e}",
                      tstop=f"{t_stop:.4e}")
    words = " ".join(f"{x:g}" for x in offsets) if not free_only else str(ABSENT)
    deck, count = re.subn(r"(?m)^foreach off .*$", f"foreach off {words}", deck)
    if count != 1:
        raise spicerun.SpiceError("no foreach line in the deck")
    if free_only:
        deck = deck.replace("\nforeach off", "\nquit\nforeach off", 1)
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
        path.write_text(spicerun.set_params(deck, maxstep="1.3p"))
        log = spicerun.run(path, folder)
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
    values, _ = simulate(sweep_deck(mode, band, offsets), folder / "sweep", corner, settings)
    figures, rows = evaluate(mode, corner, folder, values, notes, corner_vdd(corner, settings or {}))
    figures["band"] = band
    return figures, rows, notes


def timeout_mode(mode, wire, corner, rundir, settings):
    """Time-out in UI from windows with no reference edge, at one wire load."""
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
    timed = [r for r in rows if r["timed_out"] and not r["restarted"]]
    if len(timed) != windows or not all(r["noedge"] for r in timed):
        raise capture.CaptureError(f"{len(timed)} windows timed out with noedge "
                                   f"{[r['noedge'] for r in timed]}, against {windows} with 1")
    return capture.timeout_ui(rows)


def evaluate(mode, corner, folder, values, notes, vdd):
    """Figures and the transfer table from a finished sweep in folder."""
    ui = values["free_ui_ps"]
    t_enable = values["enable_time"]
    waves = capture.load_waves(folder / "sweep" / "window_waves.txt")
    rows = capture.window_rows(waves, vdd, ui, values["a_to_out_free_ps"], t_enable,
                               values["divide_ratio"])
    delay = capture.mark_captured(rows)
    low, high = capture.capture_range(rows)
    shortest, longest = capture.timeout_ui(rows)
    width, _ = capture.narrowest_pulse(waves["t"], waves["out"], vdd, t_enable)
    figures = {
        "free_ghz": values["free_ghz"],
        "divide_ratio": values["divide_ratio"],
        "capture_lo_ui": low,
        "capture_hi_ui": high,
        "timeout_ui": shortest,
        "timeout_max_ui": longest,
        "restarted_windows": sum(r["restarted"] for r in rows),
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
        handle.write("x_ui,edge_ui,step_ps,delay_ps,close_ui,captured,q,noedge\n")
        for row in sorted(rows, key=lambda r: (r["x_ui"] is None, r["x_ui"] or 0)):
            handle.write(",".join(csv_cells(row)) + "\n")
    return figures, rows


def csv_cells(row):
    def cell(value, form):
        return "" if value is None else format(value, form)
    return [cell(row["x_ui"], ".4f"), cell(row["edge_ui"], ".4f"), cell(row["step_ps"], ".2f"),
            cell(row["delay_ps"], ".2f"), cell(row["close_ui"], ".4f"),
            str(row["captured"]), str(row["q"]), str(row["noedge"])]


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

    offsets = (OFFSETS if args.offsets == "full" else SHORT) + (FINE if args.fine else []) \
        + [ABSENT, 0.0]
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda m: sweep_mode(m, args.corner, rundir, offsets, settings),
                                    modes))
    except (spicerun.SpiceError, capture.CaptureError) as exc:
        sys.exit(f"window.py: {exc}")

    for mode, (figures, rows, notes) in zip(modes, results):
        for note in notes:
            print(note)
        print(f"{'x':>7} {'edge':>7} {'step':>7} {'delay':>7} {'close':>6} {'capt':>4}"
              f" {'q':>2} {'noedge':>6} {'rst':>3}")
        print(f"{'(UI)':>7} {'(UI)':>7} {'(ps)':>7} {'(ps)':>7} {'(UI)':>6}")
        for row in sorted(rows, key=lambda r: (r["x_ui"] is None, r["x_ui"] or 0)):
            x = "   none" if row["x_ui"] is None else f"{row['x_ui']:+7.3f}"
            d = "      -" if row["delay_ps"] is None else f"{row['delay_ps']:7.2f}"
            e = "      -" if row["step_ps"] is None else f"{row['step_ps']:+7.2f}"
            print(f"{x} {row['edge_ui']:+7.3f} {e} {d} {row['close_ui']:6.3f} {row['captured']:4d}"
                  f" {row['q']:2d} {row['noedge']:6d} {row['restarted']:3d}")
        tag = mode.replace(".", "p")
        for name, value in figures.items():
            print(f"{name}_{tag} = {value:.4g}")
        wait = capture.restart_wait_ui(rows)
        if wait is not None:
            print(f"restart_wait_ui_{tag} = {wait:.4g}")

    # worst of the modes
    every = [figures for figures, _, _ in results]
    print(f"capture_lo_ui = {max(f['capture_lo_ui'] for f in every):.4g}")
    print(f"capture_hi_ui = {min(f['capture_hi_ui'] for f in every):.4g}")
    print(f"timeout_ui = {min(f['timeout_ui'] for f in every):.4g}")
    print(f"timeout_max_ui = {max(f['timeout_max_ui'] for f in every):.4g}")
    print(f"windows_per_ref = {capture.worst_count([f['windows_per_ref'] for f in every])}")
    print(f"min_pulse_ps = {min(f['min_pulse_ps'] for f in every):.4g}")
    print(f"runts = {sum(f['runts'] for f in every)}")
    print(f"stalls = {sum(f['stalls'] for f in every)}")
    print(f"g_slope = {min(f['g_slope'] for f in every):.4g}")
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
