# ════════════════════════════════════════════════════════════════════════════
#  spicerun.py            ngspice run folders for the benches
# ════════════════════════════════════════════════════════════════════════════
"""spicerun.py DECK RUNDIR [CORNER]"""

import fcntl
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CDL = PDK_ROOT / "asap7/netlist/asap7sc7p5t_28_R.cdl"
KIT_CELLS = ("INVx8_ASAP7_75t_R", "BUFx2_ASAP7_75t_R")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
LIMITS = ROOT / "signoff" / "txclock.limits.toml"

# fatal lines in an ngspice log; an ASAP7 run can abort and still exit 0
FATAL = re.compile(r"(?im)^\s*(error|fatal)\b|doAnalyses: TRAN|timestep too small|"
                   r"simulation\(s\) aborted|cannot open|not found")


# A refused alter, stop or resume is reported and ngspice goes on without it,
# as with "alter: too many args." for a long PWL, which left a run with no
# reference, so any of these lines fails the run.
REFUSED = re.compile(
    r"(?im)^\s*error\b.*$"
    r"|^\s*[\w@.\[\]]+\s*: too (?:many|few) args.*$"
    r"|^.*no such (?:device|parameter|node|breakpoint).*$"
    r"|^.*(?:cannot alter|no assignment found|usage: alter|"
    r"cannot evaluate new parameter).*$"
    r"|^.*(?:could not find model|could not open file .*altermod|altermod ignored).*$"
    r"|^.*command '(?:alter\w*|stop|resume|delete)'.*(?:ignored|skipped).*$"
    r"|^.*(?:parsing breakpoint|breakpoint in the past|stopping is not possible).*$"
    r"|^.*(?:no run in progress|simulation not started|no job \().*$"
    r"|^.*non-increasing pwl.*$")


class SpiceError(RuntimeError):
    pass


def refused(log):
    """The first line of a log where ngspice refused a command, else None."""
    match = REFUSED.search(log)
    return match.group(0).strip() if match else None


def corner_table():
    with open(LIMITS, "rb") as handle:
        data = tomllib.load(handle)
    return {c["name"]: c for c in data["corner"]}


def header_text(corner):
    table = corner_table()
    if corner not in table:
        raise SpiceError(f"unknown corner {corner!r}")
    c = table[corner]
    lines = [f"* {corner}",
             f".include {PDK_ROOT}/asap7/models/ngspice/{MODELS[c['process']]}",
             ".option seed=1",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def kit_cell_text(names=KIT_CELLS):
    """Kit cells from the kit's CDL, as the OSDI model wants them."""
    text = KIT_CDL.read_text()
    out = []
    for name in names:
        match = re.search(rf"(?ims)^\.SUBCKT {name} .*?^\.ENDS", text)
        if not match:
            raise SpiceError(f"{name} is not in {KIT_CDL}")
        for line in match.group(0).splitlines():
            if re.match(r"(?i)^M", line):
                line = "N" + re.sub(r"(?i)\s+w=\S+", "", line)
            out.append(line)
        out.append("")
    return "\n".join(out)


def leaf_sources():
    """Leaf cells; SPICERUN_CELLS (comma-separated names) narrows the list."""
    wanted = os.environ.get("SPICERUN_CELLS")
    paths = sorted(p for p in (ROOT / "ip" / "spice").glob("txc_*.sp")
                   if p.stem not in ("txc_ring", "txc_core"))
    if wanted:
        names = set(wanted.split(","))
        paths = [p for p in paths if p.stem in names]
    return paths


def revision():
    """The commit the bench runs on, and whether tracked files differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=12", "HEAD"],
                              capture_output=True, text=True, timeout=60)
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain",
                                  "--untracked-files=no"],
                                 capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.SubprocessError) as exc:
        return f"unknown ({exc})"
    if head.returncode != 0:
        return "unknown (not a git checkout)"
    text = head.stdout.strip()
    if changed.returncode != 0:
        return f"{text}, its tracked files not compared"
    if changed.stdout.strip():
        return f"{text} with tracked files changed"
    return text


def print_revision():
    print(f"* commit {revision()}", flush=True)


def print_figures(figures, notes=()):
    """A bench's notes as '* ' lines, then one 'name = value' line for each
    figure, the form that signoff reads."""
    for note in notes:
        print(f"* {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# simulator options added to every deck that prepare() sets up, as
# "vntol=1e-5 abstol=1e-10"; a bench sets it from its command line
OPTIONS = ""


def prepare(rundir, corner=None):
    """Write .spiceinit, corner.spice and cells.spice into rundir."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    osdi = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
    (rundir / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        (rundir / "corner.spice").write_text(Path(header).read_text())
        (rundir / "cells.spice").write_text(Path(netlist).read_text())
    else:
        (rundir / "corner.spice").write_text(header_text(corner or "tt"))
        cells = [p.read_text() for p in leaf_sources()]
        cells.append(kit_cell_text())
        # stand-ins while a block is designed, never under signoff
        extra = os.environ.get("SPICERUN_EXTRA")
        if extra:
            cells += [Path(p).read_text() for p in extra.split(",")]
        (rundir / "cells.spice").write_text("\n".join(cells))
    if OPTIONS:
        with open(rundir / "corner.spice", "a") as header:
            header.write(f".options {OPTIONS}\n")
    levels = [ROOT / "ip" / "spice" / f"{name}.sp" for name in ("txc_ring", "txc_core")]
    (rundir / "levels.spice").write_text(
        "".join(f".include {p}\n" for p in levels if p.exists()))
    return rundir


_usage = threading.local()
_rank = threading.local()


# Every bench of a signoff run starts its ngspice processes through one pool
# of lock files, one a core, in the project's build folder: the corners'
# benches run side by side, and beyond one process a core each process runs
# slower in CPU time, not only in wall time (0.6 against 0.39 CPU minutes a
# reference cycle of the loop deck with 18 processes on 8 cores).
#
# A run waiting for a core holds a ticket, its rank and the time it came; a
# free core goes to the live ticket of lowest rank, the earliest first.  The
# runs that the longest chains wait on (the loop's free runs and injection
# path, the ring's scans) rank first and the short seeded runs last, so that
# the seeded runs fill the cores at the end instead of holding up a chain.
CORES = int(os.environ.get("TXC_CORES") or os.cpu_count() or 1)
CORE_DIR = ROOT / "build" / "cores"
RANKS = range(4)
DEFAULT_RANK = 2


def set_rank(rank):
    """The rank of the runs that this thread starts from now on."""
    if rank not in RANKS:
        raise SpiceError(f"rank {rank} is not one of {list(RANKS)}")
    _rank.value = rank


def current_rank():
    """This thread's rank, else TXC_RANK of the environment, else the default."""
    rank = getattr(_rank, "value", None)
    if rank is None:
        text = os.environ.get("TXC_RANK", str(DEFAULT_RANK))
        if not text.isdigit() or int(text) not in RANKS:
            raise SpiceError(f"TXC_RANK={text!r} is not one of {list(RANKS)}")
        rank = int(text)
    return rank


class Core:
    """One core of the pool, held from acquire() to release()."""

    def __init__(self, rank=None):
        self.handle = None
        self.rank = current_rank() if rank is None else rank
        if self.rank not in RANKS:
            raise SpiceError(f"rank {self.rank} is not one of {list(RANKS)}")

    def _ticket(self):
        queue = CORE_DIR / "queue"
        queue.mkdir(parents=True, exist_ok=True)
        name = f"{self.rank}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
        # locked under a hidden name first, so that no other waiter takes it
        # for the ticket of an ended run before its lock is held
        handle = open(queue / f".{name}", "w")
        fcntl.flock(handle, fcntl.LOCK_EX)
        (queue / f".{name}").rename(queue / name)
        return queue / name, handle

    @staticmethod
    def _first_live(queue):
        """Name of the live ticket that goes first; a ticket whose holder has
        ended (its lock can be taken) is removed."""
        for path in sorted(queue.iterdir(), key=lambda p: p.name):
            if path.name.startswith("."):
                continue
            try:
                probe = open(path, "a")
            except FileNotFoundError:
                continue
            try:
                fcntl.flock(probe, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return path.name
            finally:
                probe.close()
            path.unlink(missing_ok=True)
        return None

    def _free_core(self):
        for index in range(CORES):
            handle = open(CORE_DIR / f"core{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return handle
        return None

    def acquire(self):
        CORE_DIR.mkdir(parents=True, exist_ok=True)
        path, ticket = self._ticket()
        try:
            while True:
                if self._first_live(path.parent) == path.name:
                    handle = self._free_core()
                    if handle is not None:
                        self.handle = handle
                        return self
                time.sleep(0.2)
        finally:
            path.unlink(missing_ok=True)
            ticket.close()

    def release(self):
        if self.handle is not None:
            fcntl.flock(self.handle, fcntl.LOCK_UN)
            self.handle.close()
            self.handle = None

    def __enter__(self):
        return self.acquire()

    def __exit__(self, *exc):
        self.release()


def thread_cpu_seconds():
    """CPU seconds of every process that run_process reaped in this thread."""
    return getattr(_usage, "seconds", 0.0)


# Newton iterations by run
# A run's CPU seconds grow by up to 1.8 times when the other cores are busy,
# while its iteration count is fixed by the deck, so the benches print both.
ITERATIONS = re.compile(r"(?m)^\s*Total iterations\s*=\s*(\d+)\s*$")


def with_iteration_count(deck):
    """The deck text with ngspice's total Newton iterations printed at its end."""
    if re.search(r"(?im)^\s*rusage\s+totiter\s*$|^\.options\s+acct\s*$", deck):
        return deck
    ends = list(re.finditer(r"(?im)^\.endc\s*$", deck))
    if ends:
        at = ends[-1].start()
        return deck[:at] + "rusage totiter\n" + deck[at:]
    end = re.search(r"(?im)^\.end\s*$", deck)
    if not end:
        raise SpiceError("a deck with no .end line")
    return deck[:end.start()] + ".options acct\n" + deck[end.start():]


def iterations_of(log):
    """Total Newton iterations that a log prints last; none printed is an error."""
    found = ITERATIONS.findall(log)
    if not found:
        raise SpiceError("the log prints no 'Total iterations'")
    return int(found[-1])


def thread_iterations():
    """(Newton iterations, runs that printed none) of this thread's ngspice runs."""
    return getattr(_usage, "iterations", 0), getattr(_usage, "uncounted", 0)


def add_iterations(log):
    """Charge a finished run's iterations to this thread, or count it as uncounted."""
    try:
        count = iterations_of(log)
    except SpiceError:
        _usage.uncounted = getattr(_usage, "uncounted", 0) + 1
        return None
    _usage.iterations = getattr(_usage, "iterations", 0) + count
    return count


def run_process(command, cwd, timeout=None, env=None):
    """(output, exit code) of one command, its CPU charged to this thread.

    The child is reaped with wait4, so that its own CPU and its waited-for
    children's are known even while other threads run processes."""
    proc = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, env=env)
    expired = threading.Event()

    def kill():
        expired.set()
        proc.kill()

    timer = threading.Timer(timeout, kill) if timeout else None
    if timer:
        timer.start()
    try:
        output = proc.stdout.read()
    finally:
        if timer:
            timer.cancel()
        proc.stdout.close()
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        _usage.seconds = thread_cpu_seconds() + usage.ru_utime + usage.ru_stime
    if expired.is_set():
        raise subprocess.TimeoutExpired(command, timeout, output)
    return output, proc.returncode


def run(deck, rundir, timeout=3600):
    """Run one deck in rundir; return the log, raise on any failure."""
    rundir = Path(rundir)
    deck = Path(deck).resolve()
    log = rundir / (Path(deck).stem + ".log")
    try:
        with Core():
            output, code = run_process(["ngspice", "-b", str(deck)], rundir, timeout)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"{deck}: ngspice timed out after {timeout} s") from exc
    log.write_text(output)
    if code != 0:
        raise SpiceError(f"{deck}: ngspice exit {code}, see {log}")
    bad = FATAL.search(output)
    if bad:
        raise SpiceError(f"{deck}: '{bad.group(0).strip()}' in {log}")
    line = refused(output)
    if line:
        raise SpiceError(f"{deck}: a command was not carried out, '{line}' in {log}")
    add_iterations(output)
    return output


def set_params(deck, **values):
    """Each .param line of the deck set to its new value; a missing one fails."""
    for name, value in values.items():
        deck, count = re.subn(rf"(?m)^\.param {name}=\S+", f".param {name}={value}", deck)
        if count != 1:
            raise SpiceError(f"no .param {name} in the deck")
    return deck


def measures(log):
    """name = value lines of a log, as floats; a failed measure is an error."""
    values = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", log):
        values[match.group(1).lower()] = float(match.group(2))
    if re.search(r"(?i)measure.*failed|out of interval", log):
        raise SpiceError("a .meas failed")
    return values


if __name__ == "__main__":
    # spicerun.py DECK RUNDIR [CORNER]
    deck, rundir = Path(sys.argv[1]).resolve(), Path(sys.argv[2])
    corner = sys.argv[3] if len(sys.argv) > 3 else "tt"
    prepare(rundir, corner)
    try:
        out = run(deck, rundir)
    except SpiceError as exc:
        sys.exit(f"spicerun: {exc}")
    print_figures(measures(out))
