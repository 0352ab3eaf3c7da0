# ════════════════════════════════════════════════════════════════════════════
#  shim.py                C bring-up run against a Python register bus
# ════════════════════════════════════════════════════════════════════════════
"""The bus is any object with read(index) -> int and write(index, value).

Every access is kept as ("r" | "w", index, value).  An exception raised by
the bus, or a read outside 0..0xFFFF, is held while the C code winds down and
raised again once it returns.
"""

import ctypes
import numbers
import subprocess
import threading
from pathlib import Path
from typing import NamedTuple

ROOT    = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "sw" / "libtxcshim.so"

STATUS          = 0x2
STATUS_REF_LOST = 0x0100

ReadFunction  = ctypes.CFUNCTYPE(ctypes.c_uint, ctypes.c_uint)
WriteFunction = ctypes.CFUNCTYPE(None, ctypes.c_uint, ctypes.c_uint)


class ShimError(RuntimeError):
    pass


class Report(ctypes.Structure):
    _fields_ = [("step",   ctypes.c_int32),
                ("status", ctypes.c_uint16),
                ("band",   ctypes.c_uint16),
                ("count",  ctypes.c_uint16),
                ("ki",     ctypes.c_uint16),
                ("gain",   ctypes.c_int32),
                ("fine",   ctypes.c_uint16),
                ("reads",  ctypes.c_uint32)]


class Bringup(NamedTuple):
    outcome: str
    report: dict
    accesses: list


_libraries = {}
_call_lock = threading.Lock()


def load(library=LIBRARY):
    path = Path(library).resolve()
    if path not in _libraries:
        if not path.is_file():
            raise ShimError(f"bring-up library {path} not found; build it with 'make sw'")
        handle = ctypes.CDLL(str(path))
        handle.txc_shim_bind.argtypes    = [ReadFunction, WriteFunction]
        handle.txc_shim_bind.restype     = None
        handle.txc_shim_bringup.argtypes = [ctypes.c_uint, ctypes.POINTER(Report)]
        handle.txc_shim_bringup.restype  = ctypes.c_int
        handle.txc_outcome_name.argtypes = [ctypes.c_int]
        handle.txc_outcome_name.restype  = ctypes.c_char_p
        handle.txc_step_name.argtypes    = [ctypes.c_int]
        handle.txc_step_name.restype     = ctypes.c_char_p
        _libraries[path] = handle
    return _libraries[path]


def build(folder):
    """The library built from sw/ by the Makefile into folder; its path."""
    folder = Path(folder).resolve()
    proc = subprocess.run(["make", "-s", "-C", str(ROOT), "sw", f"BUILD={folder}"],
                          capture_output=True, text=True)
    library = folder / "sw" / "libtxcshim.so"
    if proc.returncode != 0 or not library.is_file():
        raise ShimError(f"make sw into {folder} failed:\n{proc.stdout}{proc.stderr}")
    return library


def driver(library=LIBRARY):
    """driver(bus, divsel) -> (outcome, report), for the model's runs."""
    def bringup(bus, divsel):
        result = run(bus, divsel, library)
        return result.outcome, result.report
    return bringup


def outcome_name(outcome, library=LIBRARY):
    return load(library).txc_outcome_name(outcome).decode()


def run(bus, divsel=1, library=LIBRARY):
    """Run txc_bringup on bus; returns Bringup(outcome, report, accesses)."""
    handle   = load(library)
    accesses = []
    failure  = []
    late     = [0]

    # After a failure the bus is left alone and every read shows ref_lost,
    # so the C code stops at its next STATUS read.
    def read(index):
        if failure:
            late[0] += 1
            return STATUS_REF_LOST
        try:
            value = bus.read(index)
            if (isinstance(value, bool) or not isinstance(value, numbers.Integral)
                    or not 0 <= value <= 0xFFFF):
                raise ShimError(f"bus read of register {index} gave {value!r}, "
                                "not a 16-bit integer")
            value = int(value)
        except BaseException as error:
            failure.append(error)
            return STATUS_REF_LOST
        accesses.append(("r", index, value))
        return value

    def write(index, value):
        if failure:
            late[0] += 1
            return
        try:
            bus.write(index, value)
        except BaseException as error:
            failure.append(error)
            return
        accesses.append(("w", index, value))

    read_callback  = ReadFunction(read)
    write_callback = WriteFunction(write)
    report = Report()
    with _call_lock:
        handle.txc_shim_bind(read_callback, write_callback)
        try:
            outcome = handle.txc_shim_bringup(divsel, ctypes.byref(report))
        finally:
            handle.txc_shim_bind(ReadFunction(), WriteFunction())

    if failure:
        plural = "" if late[0] == 1 else "es"
        failure[0].add_note(f"bring-up returned {handle.txc_outcome_name(outcome).decode()} "
                            f"with {late[0]} bus access{plural} after the failure")
        raise failure[0]
    fields = {name: getattr(report, name) for name, _ in Report._fields_}
    fields["step"] = handle.txc_step_name(report.step).decode()
    return Bringup(handle.txc_outcome_name(outcome).decode(), fields, accesses)
