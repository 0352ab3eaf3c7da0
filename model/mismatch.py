# ════════════════════════════════════════════════════════════════════════════
#  mismatch.py            seeded threshold mismatch for SPICE netlists
# ════════════════════════════════════════════════════════════════════════════
"""Threshold mismatch written into a netlist as delvtrand on every N device.

The OSDI BSIM-CMG model takes delvtrand in volts (a positive value lowers
the threshold) and honours m, so an instance written with m = k stands for
k transistors and draws SIGMA/sqrt(k).  Draws come from numpy's default
generator seeded with the sample's seed, one standard normal per device line
in the order of the text, so the same text and seed always give the same
draws.

A subcircuit used several times would share its draws, so uniquify() first
gives every instance path its own copy of the subcircuits below it.
"""

import math
import re

import numpy as np

SIGMA = 0.010          # V, one transistor of the instance


class MismatchError(ValueError):
    pass


# ── Lines ─────────────────────────────────────────────────────────────────

def joined(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def _split_comment(line):
    body, mark, comment = line.partition("$")
    return body.rstrip(), (mark + comment) if mark else ""


def multiplier(line):
    """The m of a device line, 1 when it has none; a garbled m is an error."""
    body, _ = _split_comment(line)
    match = re.search(r"(?i)(?:^|\s)m\s*=\s*(\S+)", body)
    if not match:
        return 1.0
    try:
        value = float(match.group(1))
    except ValueError:
        raise MismatchError(f"m is not a number: {line.strip()!r}") from None
    if not value > 0 or not math.isfinite(value):
        raise MismatchError(f"m must be positive: {line.strip()!r}")
    return value


def _check_device(line):
    body, _ = _split_comment(line)
    words = body.split()
    if re.search(r"(?i)delvtrand", body):
        raise MismatchError(f"line already carries delvtrand: {line.strip()!r}")
    plain = [w for w in words if "=" not in w]
    # name, drain, gate, source, bulk, model
    if len(plain) != 6 or any(w.startswith("=") or w.endswith("=") for w in words):
        raise MismatchError(f"not a device line (name, four nodes, model, "
                            f"parameters): {line.strip()!r}")
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            if not key or not value:
                raise MismatchError(f"garbled parameter {word!r}: {line.strip()!r}")
    return body


# ── Draws ─────────────────────────────────────────────────────────────────

def draws(seed, count):
    """count standard normal draws of one seed."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MismatchError(f"seed must be a non-negative integer, not {seed!r}")
    return np.random.default_rng(int(seed)).standard_normal(count)


def apply(text, seed, sigma=SIGMA, subckts=None):
    """text with delvtrand added to each N device line.

    subckts, a set of lower-case subcircuit names, limits the draws to the
    device lines inside those subcircuits (a name also matches its copies
    from uniquify, name__path); None means every device line.
    """
    if not sigma > 0:
        raise MismatchError(f"sigma must be positive, not {sigma!r}")
    lines = joined(text)
    current = None
    targets = []
    for index, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            words = low.split()
            if len(words) < 2:
                raise MismatchError(f"garbled .subckt line: {line!r}")
            current = words[1]
        elif low.startswith(".ends"):
            current = None
        elif low[:1] == "n":
            if subckts is not None:
                base = (current or "").split("__")[0]
                if base not in subckts:
                    continue
            _check_device(line)
            targets.append(index)
    values = draws(seed, len(targets))
    for index, z in zip(targets, values):
        body, comment = _split_comment(lines[index])
        shift = sigma * z / math.sqrt(multiplier(lines[index]))
        lines[index] = f"{body} delvtrand={shift:.6e}" + (f" {comment}" if comment else "")
    return "\n".join(lines) + "\n"


def shifts(text):
    """delvtrand values of a netlist, in the order of its lines."""
    return [float(v) for v in re.findall(r"(?i)delvtrand=(\S+)", text)]


# ── Instance copies ───────────────────────────────────────────────────────

def subcircuits(text):
    """{name: (header, [body lines])} of every .subckt in text, names in lower case."""
    found, current = {}, None
    for line in joined(text):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise MismatchError(f"garbled .subckt line: {line!r}")
            current = words[1].lower()
            found[current] = (line, [])
        elif low.startswith(".ends"):
            if current is None:
                raise MismatchError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise MismatchError(f".subckt {current} has no .ends")
    return found


def _target(line):
    words = [w for w in _split_comment(line)[0].split() if "=" not in w]
    return len(words) - 1, words[-1].lower()


def uniquify(library, instances):
    """A copy of the library's subcircuits for every instance path.

    instances are the deck's X lines; the answer is (new X lines, library
    text), where each X line names its own copy, name__path, and every copy
    names its children's copies.  Lines of the library outside subcircuits
    (models, parameters) are dropped.
    """
    cells = subcircuits(library)
    out = []
    made = set()

    def copy(name, path):
        new = f"{name}__{path}"
        if new in made:
            return new
        made.add(new)
        header, body = cells[name]
        words = header.split()
        lines = [" ".join([words[0], new] + words[2:])]
        for line in body:
            stripped = line.strip()
            if stripped[:1] in ("X", "x"):
                position, child = _target(stripped)
                if child in cells:
                    instance = stripped.split()[0].lower()
                    words = _split_comment(stripped)[0].split()
                    plain = [k for k, w in enumerate(words) if "=" not in w]
                    words[plain[position]] = copy(child, f"{path}_{instance}")
                    line = " ".join(words)
            lines.append(line)
        lines.append(f".ends {new}")
        out.append("\n".join(lines))
        return new

    renamed = []
    for line in instances:
        stripped = " ".join(joined(line))
        position, name = _target(stripped)
        if name not in cells:
            raise MismatchError(f"no subcircuit {name!r} for {stripped.split()[0]}")
        words = _split_comment(stripped)[0].split()
        plain = [k for k, w in enumerate(words) if "=" not in w]
        words[plain[position]] = copy(name, words[0].lower())
        renamed.append(" ".join(words))
    return renamed, "\n\n".join(reversed(out)) + "\n"
