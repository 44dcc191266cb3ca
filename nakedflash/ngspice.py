"""ngspice runs: batch decks and paused transients driven from Python."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
STDCELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
LEAF_CELLS = ["slice", "bias", "sr_latch", "clock_driver", "encoder"]
OPTIONS = "method=gear reltol=1e-3"

# KLU warns of a singular matrix at some gmin steps of an operating point that then converges, so only
# an unwarned singular matrix fails a run; a point that never converges still ends in an error or an abort.
FAILURES = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
    r"interrupted due to error|unable to open|undefined parameter|too (few|many) parameters|"
    r"could not find|no such command|unknown subckt|(?<!warning: )singular matrix",
    re.IGNORECASE | re.MULTILINE,
)
MARKER = "@@nakedflash@@"


class SimulationError(RuntimeError):
    pass


def check(text, where):
    match = FAILURES.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise SimulationError(f"{where}: ngspice: {line.strip()}")


def environment(folder):
    """The environment for ngspice, with the kit's OSDI models loaded at start-up."""
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    if env.get("SPICE_USERINIT_DIR"):
        return env
    osdi = sorted((PDK / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath {MODELS} {STDCELLS.parent} )")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    env["SPICE_USERINIT_DIR"] = str(folder)
    return env


PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}


def own_header(folder, process="tt", temp=27.0, vdd=1.2, seed=None, passives=None):
    """Model and condition lines like the sign-off header, for runs outside it."""
    end = "_mismatch" if seed else ""
    passives = passives or PASSIVES[process]
    lines = [
        f"* own header {process} {vdd} V {temp} C" + (f" sample {seed}" if seed else ""),
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{end}",
        f".lib {MODELS}/cornerRES.lib res_{passives}{end}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}{end}",
        f".option seed={seed or 1} {OPTIONS}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    path = folder / "header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def own_netlist(folder, cells=LEAF_CELLS):
    """The leaf cells in one file, with the kit's standard cells."""
    parts = [f".include {STDCELLS}"]
    parts += [(ROOT / "cells" / f"{cell}.spice").read_text() for cell in cells]
    path = folder / "cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts) + "\n")
    return path


def run_batch(deck, folder, name="run"):
    """Run a deck in batch mode, returning its log; any ngspice error raises."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # Keep stderr apart, because its notes otherwise land in the middle of stdout's lines
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(folder),
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, check=False)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    check(done.stdout + "\n" + done.stderr, path)
    if done.returncode:
        raise SimulationError(f"{path}: ngspice exited with {done.returncode}")
    return done.stdout


class Session:
    """One transient that pauses at chosen times, so sources can change between decisions."""

    def __init__(self, deck, folder, name="session"):
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p"], cwd=folder, env=environment(folder), text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.started = False
        self.temperature = None
        self.time = 0.0
        self.send(f"source {name}.sp")

    def send(self, *commands, may_fail=None):
        self.process.stdin.write("\n".join(commands) + f"\necho {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise SimulationError(f"{self.folder}: ngspice ended during: {commands[-1]}")
            if line.strip() == MARKER:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        expected = re.sub(rf"(?im)^error: measure\s+{may_fail}\s.*$", "", text) if may_fail else text
        check(expected, self.folder)
        return text

    def run_to(self, time, stop, step="50p"):
        """Simulate up to time, inside one transient that ends at stop."""
        if time <= self.time:
            raise SimulationError(f"{self.folder}: pause at {time} s is not after {self.time} s")
        first = "resume" if self.started else f"tran {step} {stop:.6e}"
        text = self.send(f"stop when time = {time:.9e}", first)
        self.started = True
        found = re.search(r"Doing analysis at TEMP = (\S+)", text)
        if found:
            self.temperature = float(found.group(1))
        if "condition met" not in text:
            raise SimulationError(f"{self.folder}: the transient ended before {time} s")
        self.time = time

    def values(self, vectors):
        """The vectors' values at the last time point, in order."""
        text = self.send("print " + " ".join(f"{vector}[length(time)-1]" for vector in vectors))
        found = {}
        for line in text.splitlines():
            match = re.match(r"\s*(.+?)\[length\(time\)-1\]\s*=\s*(\S+)\s*$", line)
            if match:
                found[match.group(1).strip().lower()] = float(match.group(2))
        missing = [vector for vector in vectors if vector.lower() not in found]
        if missing:
            raise SimulationError(f"{self.folder}: ngspice printed no value of {missing[0]}")
        return [found[vector.lower()] for vector in vectors]

    def _probe(self, measure, may_fail=None):
        """Run one meas statement named probe and return its value, or None where it found nothing."""
        text = self.send(f"meas tran probe {measure}", may_fail=may_fail)
        match = re.search(r"^probe\s*=\s*(\S+)", text, re.MULTILINE)
        return float(match.group(1)) if match else None

    def measure(self, kind, vector, start, stop):
        """A max, min or avg of a vector over a window of the run so far."""
        value = self._probe(f"{kind} {vector} from={start:.9e} to={stop:.9e}")
        if value is None:
            raise SimulationError(f"{self.folder}: no {kind} of {vector} from {start} to {stop}")
        return value

    def at(self, vector, time):
        """The value of a vector at a time of the run so far."""
        value = self._probe(f"find {vector} at={time:.9e}")
        if value is None:
            raise SimulationError(f"{self.folder}: no value of {vector} at {time} s")
        return value

    def when(self, vector, level, rising, start):
        """The first time after start that a vector crosses level in the given direction."""
        edge = "rise" if rising else "fall"
        value = self._probe(f"when {vector}={level:.6g} {edge}=1 from={start:.9e}")
        if value is None:
            raise SimulationError(f"{self.folder}: {vector} never crossed {level} after {start} s")
        return value

    def last_crossing(self, vector, level, start, stop):
        """The last time in a window that a vector crosses level either way, or None."""
        return self._probe(f"when {vector}={level:.6g} cross=last from={start:.9e} to={stop:.9e}", may_fail="probe")

    def alter(self, settings):
        """Set the DC values of voltage sources, as {name: volts}."""
        self.send(*(f"alter {name} dc = {value:.9g}" for name, value in settings.items()))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.stdout.read()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def read_wrdata(path, count):
    """The scale and count vectors of a file written by wrdata, as (scale, [vector, ...]).

    wrdata writes each vector as a pair of columns, scale and value, so every pair must
    carry the same scale and every line 2 x count numbers.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error.strerror}") from None
    scale = []
    vectors = [[] for _ in range(count)]
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise SimulationError(f"{path}: line {number} is not all numbers: {line.strip()[:80]}") from None
        if len(fields) != 2 * count:
            raise SimulationError(f"{path}: line {number} has {len(fields)} columns, expected {2 * count}")
        scales = fields[0::2]
        if any(abs(value - scales[0]) > 1e-12 * max(1.0, abs(scales[0])) for value in scales):
            raise SimulationError(f"{path}: line {number} has differing scale columns")
        scale.append(scales[0])
        for vector, value in zip(vectors, fields[1::2]):
            vector.append(value)
    if not scale:
        raise SimulationError(f"{path}: no data")
    return scale, vectors
