"""ngspice log reader."""

import math
import re

FAILURE_MARKERS = ("fatal", "timestep too small", "simulation(s) aborted", "no such vector")

VALUE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*)$")
FAILED_MEASURES = (
    re.compile(r"^\s*error:\s*measure\s+'?([^\s':]+)", re.IGNORECASE),
    re.compile(r"^\s*measure\s+'([^']+)'\s+failed", re.IGNORECASE),
    re.compile(r"^\s*\.?meas(?:ure)?\s+\S+\s+(\S+).*\bfailed\b", re.IGNORECASE),
    re.compile(r"^\s*([^\s=]+)\s*=\s*failed\b", re.IGNORECASE),
)


class LogError(RuntimeError):
    pass


def _failed_measure(line):
    for pattern in FAILED_MEASURES:
        match = pattern.match(line)
        if match:
            return match.group(1).lower()
    return None


def _number(text):
    fields = text.split()
    if not fields:
        return None
    try:
        value = float(fields[0])
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_values(text, names, may_fail=()):
    """Values of the named measures and prints in an ngspice log, as {name: float}.

    Measures listed in may_fail can fail without failing the log, unless
    they are also requested.
    """
    if text is None or not text.strip():
        raise LogError("log is empty or missing")
    if isinstance(names, str):
        names = [names]
    wanted = {name.lower(): name for name in names}
    tolerated = {name.lower() for name in may_fail} - set(wanted)
    mentions = {
        key: re.compile(r"(?<![\w.])" + re.escape(key) + r"(?!\w)") for key in wanted
    }

    values = {}
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        lowered = stripped.lower()
        if not stripped:
            continue

        # Reject failed measures unless the bench expects them
        failed = _failed_measure(stripped)
        if failed is not None:
            if failed not in tolerated:
                problems.append(f"line {number}: measure {failed} failed")
            continue

        # Reject errors and aborted runs
        if lowered.startswith("error") or any(marker in lowered for marker in FAILURE_MARKERS):
            problems.append(f"line {number}: {stripped}")
            continue
        if "failed" in lowered and any(mention.search(lowered) for mention in mentions.values()):
            problems.append(f"line {number}: {stripped}")
            continue

        # Take the value of a requested name, the last one printed
        match = VALUE_LINE.match(stripped)
        if not match or match.group(1).lower() not in wanted:
            continue
        key = match.group(1).lower()
        value = _number(match.group(2))
        if value is None:
            problems.append(f"line {number}: {wanted[key]} is not a number: {stripped}")
            continue
        values[key] = value

    absent = [name for key, name in wanted.items() if key not in values]
    if absent:
        problems.append("not in the log: " + ", ".join(absent))
    if problems:
        raise LogError("; ".join(problems))

    return {name: values[key] for key, name in wanted.items()}


def read_log(path, names, may_fail=()):
    """read_values on the log file at path."""
    try:
        with open(path, encoding="utf-8", errors="replace") as log:
            text = log.read()
    except OSError as error:
        raise LogError(f"cannot read log {path}: {error.strerror}") from None
    try:
        return read_values(text, names, may_fail)
    except LogError as error:
        raise LogError(f"{path}: {error}") from None
