"""Log reader tests."""

import pytest

from nakedflash.logs import LogError, read_log, read_values

GOOD_LOG = """
Circuit: * slice delay

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2

No. of Data Rows : 1873

  Measurements for Transient Analysis

delay_ns            =  1.234000e+00
tclk                =  2.000000e-09 at=  2.000000e-09
tdiff               =  3.250000e-10 targ=  2.325000e-09 trig=  2.000000e-09
vout = 6.000000e-01
idd                 = -1.520000e-03
"""


def test_good_log():
    values = read_values(GOOD_LOG, ["delay_ns", "tclk", "tdiff", "vout", "idd"])
    print(f"read {values}")
    assert values == {
        "delay_ns": 1.234,
        "tclk": 2e-9,
        "tdiff": 3.25e-10,
        "vout": 0.6,
        "idd": -1.52e-3,
    }


def test_names_ignore_case():
    values = read_values(GOOD_LOG, ["DELAY_NS", "Vout"])
    assert values == {"DELAY_NS": 1.234, "Vout": 0.6}


def test_last_value_wins():
    text = GOOD_LOG + "vout = 7.500000e-01\n"
    assert read_values(text, ["vout"]) == {"vout": 0.75}


def test_single_name():
    assert read_values(GOOD_LOG, "vout") == {"vout": 0.6}


def test_name_is_whole_word():
    text = "delay_ns_max = 2.0e+00\n"
    with pytest.raises(LogError, match="delay_ns"):
        read_values(text, ["delay_ns"])


def test_read_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(GOOD_LOG)
    print(f"reading {path}")
    assert read_log(path, ["tdiff"]) == {"tdiff": 3.25e-10}


def test_missing_file(tmp_path):
    with pytest.raises(LogError, match="cannot read"):
        read_log(tmp_path / "missing.log", ["vout"])


def test_empty_file(tmp_path):
    path = tmp_path / "empty.log"
    path.write_text("")
    with pytest.raises(LogError):
        read_log(path, ["vout"])


@pytest.mark.parametrize("text", [None, "", "  \n\n"])
def test_empty_text(text):
    with pytest.raises(LogError, match="empty"):
        read_values(text, ["vout"])


def test_absent_name():
    with pytest.raises(LogError, match="not in the log: tdelay"):
        read_values(GOOD_LOG, ["vout", "tdelay"])


@pytest.mark.parametrize(
    "line",
    [
        "delay_ns            =   failed",
        " .meas tran delay_ns trig v(clk) val=0.6 rise=1 targ v(out) val=0.6 fall=1 failed!",
        " meas tran delay_ns trig v(clk) val=0.6 rise=1 targ v(out) val=0.6 fall=1 failed!",
        "\tmeasure 'delay_ns'  failed",
        "Error: measure  delay_ns  :",
        "Warning: delay_ns failed to evaluate",
    ],
)
def test_failed_measure(line):
    text = GOOD_LOG + line + "\n"
    print(f"log ends with {line!r}")
    with pytest.raises(LogError):
        read_values(text, ["delay_ns"])


def test_failed_measure_before_stale_value():
    text = GOOD_LOG.replace("delay_ns            =  1.234000e+00", "Error: measure  delay_ns  :\n\tout of interval\ndelay_ns            =  1.234000e+00")
    with pytest.raises(LogError, match="delay_ns"):
        read_values(text, ["delay_ns"])


def test_other_failed_measure():
    text = GOOD_LOG + " .meas tran tlate when v(out)=0.6 fall=2 failed!\n"
    with pytest.raises(LogError, match="tlate"):
        read_values(text, ["vout"])
    assert read_values(text, ["vout"], may_fail=["tlate"]) == {"vout": 0.6}


def test_requested_measure_may_not_fail():
    text = GOOD_LOG + "Error: measure  vout  :\n"
    with pytest.raises(LogError, match="vout"):
        read_values(text, ["vout"], may_fail=["vout"])


@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: x1 clk vdd vss slice",
        "error: no circuit loaded",
        "ERROR: fatal error in ngspice",
        "Fatal error: out of memory",
        "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09, timestep = 1.25e-20: trouble with node \"x1.da\"",
        "ngspice: simulation(s) aborted",
        "print: no such vector v(outa)",
    ],
)
def test_failure_lines(line):
    text = GOOD_LOG + line + "\n"
    print(f"log ends with {line!r}")
    with pytest.raises(LogError):
        read_values(text, ["vout"])


@pytest.mark.parametrize(
    "line",
    [
        "vout = 6.0.0e-01",
        "vout = nan",
        "vout = -inf",
        "vout = ",
        "vout = 1.2n",
        "vout = failed",
    ],
)
def test_garbled_value(line):
    text = GOOD_LOG + line + "\n"
    print(f"log ends with {line!r}")
    with pytest.raises(LogError, match="vout"):
        read_values(text, ["vout"])
