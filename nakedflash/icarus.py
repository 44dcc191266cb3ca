"""Icarus Verilog runs"""

import shutil
import subprocess

from .ngspice import SimulationError


class IcarusError(SimulationError):
    pass


def build(top, sources, program):
    """Compile the sources with top as the root, returning the path of vvp to run the program with."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise IcarusError("iverilog and vvp must be installed")
    built = subprocess.run([iverilog, "-g2012", "-s", top, "-o", str(program)] + [str(source) for source in sources],
                           capture_output=True, text=True)
    if built.returncode:
        raise IcarusError(f"iverilog failed: {built.stderr.strip()}")
    return vvp


def run(vvp, program, plusargs, folder, tail=2000, log=None):
    """Run a compiled program in folder, keeping its output in log, and failing on a non-zero exit or a $fatal."""
    done = subprocess.run([vvp, "-n", str(program)] + list(plusargs), cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if log is not None:
        log.write_text(output)
    if done.returncode or "FATAL" in output:
        raise IcarusError(f"vvp failed: {output.strip()[-tail:]}")
    return done
