"""Encoder proof and netlist checks."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STDCELL_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
WORDS = 1 << 15


def kit_verilog():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit cell models cannot be found")
    folder = Path(os.environ["PDK_ROOT"]) / STDCELL_VERILOG
    return [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]


def test_encoder_proof(tmp_path):
    # find the simulator
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp must be installed to run the encoder proof")
    version = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout
    major = re.search(r"version (\d+)", version)
    if major is None or int(major.group(1)) < 13:
        pytest.fail(f"{iverilog} is not Icarus Verilog 13 or later, and version 12 "
                    "reads every code as X with the kit flop models")

    # compile against the kit models
    program = tmp_path / "encoder_tb.vvp"
    sources = kit_verilog() + [ROOT / "rtl" / "encoder.sv", ROOT / "tb" / "encoder_tb.sv"]
    print(f"compiling encoder proof into {program}", flush=True)
    built = subprocess.run(
        [iverilog, "-g2012", "-s", "encoder_tb", "-o", str(program)] + [str(path) for path in sources],
        capture_output=True, text=True)
    assert built.returncode == 0, built.stderr

    # run it and echo the progress
    lines = []
    with subprocess.Popen([vvp, "-n", str(program)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as run:
        for line in run.stdout:
            print(line, end="", flush=True)
            lines.append(line.strip())
    assert run.returncode == 0, "encoder proof failed"

    summary = [line for line in lines if line.endswith(" failed") and " passed, " in line]
    assert summary == [f"{WORDS} passed, 0 failed"]


def test_encoder_spice_is_current(tmp_path):
    # type the netlist afresh
    fresh = tmp_path / "encoder.spice"
    print("regenerating the encoder netlist", flush=True)
    typed = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "encoder_spice.py"), "--out", str(fresh)],
        capture_output=True, text=True)
    print(typed.stdout, end="")
    assert typed.returncode == 0, typed.stderr

    # compare with the committed copy
    committed = ROOT / "cells" / "encoder.spice"
    assert fresh.read_text() == committed.read_text(), \
        "cells/encoder.spice is stale, run make encoder-spice"
    print("cells/encoder.spice matches its generator")
