"""Model bench helpers and the model in Icarus"""

import math
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from nakedflash import ngspice, rig

sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

MV = 1e-3
NS = 1e-9
T0 = 0.35 * NS
TAU = 0.08 * NS
V1 = 20 * MV


def synthetic_delays(overdrives):
    return [T0 + TAU * math.log(V1 / abs(od)) for od in overdrives]


def smoke_parameters(path, drop=None, replace=None):
    lines = ["# smoke test parameters"]
    for n in range(15):
        lines.append(f"vth0 {n} {rig.ideal(n) + 1 * MV:.9g}")
        lines.append(f"step {n} 0.002")
    lines += ["t0 0.3e-9", "tau 0.1e-9", "v1 0.1", "code_delay 0.2e-9"]
    if drop:
        lines = [line for line in lines if line != drop]
    if replace:
        lines = [replace[1] if line == replace[0] else line for line in lines]
    path.write_text("\n".join(lines) + "\n")
    return path


def icarus():
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp must be installed to run the model")
    return iverilog, vvp


# Delay fit

def test_fit_recovers_a_known_curve():
    overdrives = [1 * MV, -2 * MV, 4 * MV, -8 * MV, 20 * MV]
    t0, tau, v1 = model.fit_delay(overdrives, synthetic_delays(overdrives))
    assert tau == pytest.approx(TAU, rel=1e-9)
    assert v1 == pytest.approx(V1, rel=1e-12)
    assert t0 == pytest.approx(T0, rel=1e-9)


def test_fit_takes_v1_as_the_largest_overdrive():
    overdrives = [1 * MV, 3 * MV, 10 * MV]
    t0, tau, v1 = model.fit_delay(overdrives, synthetic_delays(overdrives))
    assert v1 == pytest.approx(10 * MV)
    assert t0 == pytest.approx(T0 + TAU * math.log(2), rel=1e-9)
    assert model.model_delay(1 * MV, t0, tau, v1) == pytest.approx(synthetic_delays([1 * MV])[0], rel=1e-9)
    assert model.model_delay(50 * MV, t0, tau, v1) == t0


def test_fit_averages_noisy_points():
    overdrives = [1 * MV, 1 * MV, 5 * MV, 5 * MV, 20 * MV, 20 * MV]
    delays = [delay + shift for delay, shift in zip(synthetic_delays(overdrives), [5e-12, -5e-12] * 3)]
    t0, tau, _ = model.fit_delay(overdrives, delays)
    assert tau == pytest.approx(TAU, rel=1e-6)
    assert t0 == pytest.approx(T0, rel=1e-6)


def test_fit_rejects_a_delay_that_rises_with_the_overdrive():
    overdrives = [1 * MV, 4 * MV, 20 * MV]
    with pytest.raises(model.FitError, match="does not fall"):
        model.fit_delay(overdrives, list(reversed(synthetic_delays(overdrives))))


@pytest.mark.parametrize("overdrives, delays, message", [
    ([1 * MV, 4 * MV], [1 * NS, 0.8 * NS], "at least"),
    ([0.0, 4 * MV, 8 * MV], [1 * NS, 0.8 * NS, 0.7 * NS], "zero"),
    ([1 * MV, math.nan, 8 * MV], [1 * NS, 0.8 * NS, 0.7 * NS], "finite"),
    ([1 * MV, 4 * MV, 8 * MV], [1 * NS, -0.8 * NS, 0.7 * NS], "not positive"),
    ([1 * MV, 4 * MV, 8 * MV], [1 * NS, 0.8 * NS], "one length"),
    ([1 * MV, "four", 8 * MV], [1 * NS, 0.8 * NS, 0.7 * NS], "numbers"),
    ([5 * MV, 6 * MV, 7 * MV], [1 * NS, 0.9 * NS, 0.8 * NS], "factor"),
])
def test_fit_rejects_bad_input(overdrives, delays, message):
    with pytest.raises(model.FitError, match=message):
        model.fit_delay(overdrives, delays)


def test_end_step_is_the_mean_over_63_codes():
    assert model.end_step(-0.1, -0.1 + 63 * 2.1 * MV) == pytest.approx(2.1 * MV)
    assert model.end_step(0.05, 0.05 - 63 * MV) == pytest.approx(-MV)


# Latch flips

class FakeRig:
    slices = [0, 7]

    def __init__(self, answers):
        self.answers = list(answers)
        self.cycle = 0

    def decide_levels(self, levels):
        self.cycle += 1
        return self.answers.pop(0)

    decide_codes = decide_levels


def test_toggles_note_only_cycles_that_flip_a_latch():
    toggles = model.Toggles(FakeRig([[True, False], [True, True], [False, True], [False, False]]))
    toggles.group = 0
    for levels in ([0.1, 0.2], [0.3, 0.4], [0.5, 0.6]):
        toggles.decide_levels(levels)
    toggles.decide_codes([1, 1])
    assert toggles.found == [(0, 1, 1, 0.4, True), (0, 2, 0, 0.5, False)]


# Parameter file

def test_parameter_file_round_trip(tmp_path):
    written = model.Parameters({n: n * MV for n in range(15)}, {n: 2 * MV for n in range(15)},
                               T0, TAU, V1, 0.7 * NS, ["round trip"])
    path = written.write(tmp_path / "params.txt")
    assert path.read_text().startswith("# round trip\n")
    read = model.read_parameters(path)
    assert read.vth0 == pytest.approx(written.vth0)
    assert read.step == pytest.approx(written.step)
    assert (read.t0, read.tau, read.v1, read.code_delay) == pytest.approx((T0, TAU, V1, 0.7 * NS))


@pytest.mark.parametrize("drop, replace, message", [
    ("vth0 3 -0.199", None, "no vth0 3"),
    ("tau 0.1e-9", None, "no tau"),
    (None, ("step 4 0.002", "step 4 two"), "line"),
    (None, ("v1 0.1", "v1 0.1 0.2"), "cannot read"),
    (None, ("t0 0.3e-9", "vth0 0 0.0"), "twice"),
])
def test_parameter_file_rejects_missing_or_garbled_entries(tmp_path, drop, replace, message):
    path = smoke_parameters(tmp_path / "params.txt", drop, replace)
    assert path.read_text() != smoke_parameters(tmp_path / "full.txt").read_text()
    with pytest.raises(model.ParameterError, match=message):
        model.read_parameters(path)


# Model in Icarus

def test_model_smoke(tmp_path):
    iverilog, vvp = icarus()
    program = tmp_path / "model_smoke.vvp"
    print(f"compiling the model smoke test into {program}", flush=True)
    built = subprocess.run([iverilog, "-g2012", "-s", "model_smoke_tb", "-o", str(program),
                            str(ROOT / "model" / "nakedflash.sv"), str(ROOT / "tb" / "model_smoke_tb.sv")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    parameters = smoke_parameters(tmp_path / "params.txt")
    done = subprocess.run([vvp, "-n", str(program), f"+nakedflash_params={parameters}"], capture_output=True, text=True)
    print(done.stdout, flush=True)
    assert done.returncode == 0, done.stdout + done.stderr
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", done.stdout, re.M)
    assert summary == [("28", "0")]


def test_model_search_on_synthetic_parameters(tmp_path):
    icarus()
    # every threshold 3 mV over ideal at code 0 with a 2 mV step, so the search ends at code -2, 1 mV under ideal
    written = model.Parameters({n: rig.ideal(n) + 3 * MV for n in range(15)}, {n: 2 * MV for n in range(15)},
                               0.3 * NS, 0.1 * NS, 20 * MV, 0.7 * NS)
    path = written.write(tmp_path / "params.txt")
    codes, trimmed = model.model_trim(tmp_path / "icarus", path, [0, 7, 14])
    assert codes == {0: -2, 7: -2, 14: -2}
    for n in (0, 7, 14):
        assert trimmed[n] - rig.ideal(n) == pytest.approx(-1 * MV, abs=2 * model.MODEL_RESOLUTION)


@pytest.mark.parametrize("drop, replace", [
    ("step 7 0.002", None),
    ("code_delay 0.2e-9", None),
    (None, ("vth0 2 -0.249", "vth0 2 -0.249junk")),
    (None, ("tau 0.1e-9", "tau -0.1e-9")),
])
def test_model_stops_on_a_bad_parameter_file(tmp_path, drop, replace):
    icarus()
    path = smoke_parameters(tmp_path / "params.txt", drop, replace)
    assert path.read_text() != smoke_parameters(tmp_path / "full.txt").read_text()
    driver = model.ModelRig(tmp_path / "icarus", path, [7])
    with pytest.raises(ngspice.SimulationError, match="stopped"):
        driver.decide_levels([rig.ideal(7)])
