#!/usr/bin/env python3
# ════════════════════════════════════════════════════════════════════════════
#  clockdelay.py          lock-run fine codes compared across clock delays
# ════════════════════════════════════════════════════════════════════════════
"""clockdelay.py RUNDIR RUNDIR [RUNDIR ...]

The first run folder is the reference. Every other run must hold the same
fine code in every cycle of its lock run (lock/cycles.csv), or the exit
status is 1.
"""

import csv
import sys
from pathlib import Path

TABLE   = Path("lock") / "cycles.csv"
COLUMNS = ("cycle", "time_ns", "error_ps", "count", "fine", "locked")


class CompareError(RuntimeError):
    pass


def read_codes(rundir):
    """Fine code of every cycle of a run's lock table."""
    path = Path(rundir) / TABLE
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise CompareError(f"{path}: header is not {','.join(COLUMNS)}")
    codes = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise CompareError(f"{path} line {number}: {len(row)} fields")
        try:
            cycle, fine = int(row[0]), int(row[4])
        except ValueError:
            raise CompareError(f"{path} line {number}: unreadable cycle or fine code") from None
        if cycle != len(codes):
            raise CompareError(f"{path} line {number}: cycle {cycle}, expected {len(codes)}")
        codes.append(fine)
    if not codes:
        raise CompareError(f"{path} holds no cycles")
    return codes


def differences(reference, codes):
    """Cycles at which codes leave the reference, a missing cycle included."""
    length = max(len(reference), len(codes))
    return [k for k in range(length)
            if k >= len(reference) or k >= len(codes) or reference[k] != codes[k]]


def compare(rundirs):
    """Report lines and whether every run equals the first."""
    if len(rundirs) < 2:
        raise CompareError("at least two run folders are needed")
    tables = [(Path(rundir), read_codes(rundir)) for rundir in rundirs]
    first, reference = tables[0]
    lines = [f"{first}: {len(reference)} cycles, reference"]
    equal = True
    for rundir, codes in tables[1:]:
        differ = differences(reference, codes)
        if not differ:
            lines.append(f"{rundir}: {len(codes)} cycles, equal")
            continue
        equal = False
        k = differ[0]
        got = codes[k] if k < len(codes) else "none"
        want = reference[k] if k < len(reference) else "none"
        lines.append(f"{rundir}: {len(codes)} cycles, {len(differ)} differ, first at cycle "
                     f"{k}: {got} against {want}")
    return lines, equal


def main(argv):
    try:
        lines, equal = compare(argv)
    except CompareError as error:
        print(f"clockdelay: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"codes_equal = {int(equal)}")
    return 0 if equal else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
