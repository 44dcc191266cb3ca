"""Trim controller bench parsing"""

import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))
import ctrl_bench  # noqa: E402
import ctrl_reset  # noqa: E402
import run as flow_run  # noqa: E402

GOOD_BENCH = """set clean0: noise 0.0 uV rms, dead band 1.53e-07 V, 96 cycles a search
FAIL clean0.slice07: code 3 flag 0, best code 4 flag 0
trial clean0.slice07: offset 40.00 mV, step 1.50 mV, code 3, best 4, flag 0, residual 1.250 mV, FAILED
mixed vote windows: 0
summary missed clean0.slice07
summary trials 17
summary failures 1
"""

GOOD_RESET = """reset with inputs driven
summary checks 8
summary wrong_values 0
summary unknown_outputs 3
"""

GOOD_STA = """corner slow setup 1.1136
corner slow hold 0.4056
"""


def test_bench_summary():
    summary = ctrl_bench.parse_summary(GOOD_BENCH)
    assert summary == ctrl_bench.Summary(17, 1, ("clean0.slice07",))


@pytest.mark.parametrize("line", ["summary trials 17\n", "summary failures 1\n"])
def test_bench_summary_missing_line(line):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.parse_summary(GOOD_BENCH.replace(line, ""))


@pytest.mark.parametrize("old, new", [
    ("summary failures 1", "summary failures x"),
    ("summary trials 17", "summary trials 1 7"),
    ("summary trials 17", "summary trials 17.0"),
    ("summary failures 1", "summary failure 1"),
    ("summary missed clean0.slice07\n", ""),
    ("summary trials 17", "summary trials 17\nsummary trials 17"),
])
def test_bench_summary_garbled(old, new):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.parse_summary(GOOD_BENCH.replace(old, new))


def test_bench_plan_covers_the_cases():
    sets = ctrl_bench.plan()
    pairs = {(o, s) for chosen in sets if not chosen.noise_uv for o, s in zip(chosen.offsets, chosen.steps)}
    assert pairs == set(ctrl_bench.PAIRS)
    assert any(chosen.noise_uv for chosen in sets)
    assert len(sets) * ctrl_bench.TRIALS_PER_SET >= 100


def test_bench_parameter_file():
    text = ctrl_bench.parameter_text(ctrl_bench.plan()[0])
    keys = [line.split()[0] for line in text.splitlines() if line and not line.startswith("#")]
    assert keys.count("vth0") == keys.count("step") == 15
    assert {"t0", "tau", "v1", "code_delay"} <= set(keys)


def test_reset_summary():
    assert ctrl_reset.parse_reset(GOOD_RESET) == 3


@pytest.mark.parametrize("old, new", [
    ("summary unknown_outputs 3\n", ""),
    ("summary unknown_outputs 3", "summary unknown_outputs xxx"),
    ("summary checks 8", "summary checks 7"),
    ("summary wrong_values 0", "summary wrong_values 2"),
    ("summary checks 8", "summary checks"),
])
def test_reset_summary_fails(old, new):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_reset.parse_reset(GOOD_RESET.replace(old, new))


def test_flow_slacks():
    assert flow_run.parse_slacks(GOOD_STA, "slow") == (1.1136, 0.4056)


@pytest.mark.parametrize("old, new", [
    ("corner slow hold 0.4056\n", ""),
    ("corner slow setup 1.1136", "corner slow setup nan"),
    ("corner slow setup 1.1136", "corner slow setup 1e+30"),
    ("corner slow hold 0.4056", "corner slow hold INF"),
    ("corner slow hold 0.4056", "corner slow hold 0.4056\ncorner slow hold 0.3"),
    ("corner slow hold 0.4056", "corner slow hold 0.4056\nWarning: There are 4 unconstrained endpoints."),
])
def test_flow_slacks_fail(old, new):
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_slacks(GOOD_STA.replace(old, new), "slow")


def test_flow_route_metric(tmp_path):
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    assert flow_run.route_violations(tmp_path) == 0
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": "ERR"}')
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(tmp_path)
    (tmp_path / "5_2_route.json").unlink()
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(tmp_path)


def test_reset_smoke(tmp_path):
    # compile and run the reset test
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be installed to run the reset test")
    program = tmp_path / "reset.vvp"
    print(f"compiling the reset test into {program}", flush=True)
    built = subprocess.run(["iverilog", "-g2012", "-s", ctrl_reset.TOP, "-o", str(program)]
                           + [str(path) for path in ctrl_reset.SOURCES], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    print("running the reset test", flush=True)
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    print(ran.stdout, end="", flush=True)
    assert ran.returncode == 0, ran.stderr
    assert ctrl_reset.parse_reset(ran.stdout) == 0
