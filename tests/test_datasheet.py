"""Datasheet readers"""

import json

import pytest

from conftest import ROOT
import datasheet
from datasheet import DatasheetError

CASES = ROOT / "tests" / "cases" / "datasheet"


def test_values_known_answer():
    values = datasheet.read_values(CASES / "values.csv")
    print(f"{len(values)} entries")
    assert len(values) == 4
    delay = datasheet.row_values(values, "delay")
    assert [entry["where"] for entry in delay] == ["tt", "ss_hot"]
    assert [entry["value"] for entry in delay] == pytest.approx([1.07408, 1.83494])
    assert {entry["unit"] for entry in delay} == {"ns"}
    [power] = datasheet.row_values(values, "power")
    assert power["netlist"] == "extracted"
    [model] = datasheet.row_values(values, "model_agreement")
    assert model["value"] is None


def test_missing_row_fails():
    values = datasheet.read_values(CASES / "values.csv")
    with pytest.raises(DatasheetError, match="row trimmed_error is not in values.csv"):
        datasheet.row_values(values, "trimmed_error")


def test_missing_column_fails():
    with pytest.raises(DatasheetError, match="missing column netlist"):
        datasheet.read_values(CASES / "no_netlist.csv")


def test_bad_value_fails():
    with pytest.raises(DatasheetError, match="'fast' is not a number"):
        datasheet.read_values(CASES / "bad_value.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_figures_take_the_last_line():
    figures = datasheet.read_figures(CASES / "bench_output.txt")
    print(figures)
    assert figures == {"delay_ns": 1.1, "unresolved": 0.0, "cpu_s": 159.221}
    with pytest.raises(DatasheetError, match="no figure power_mw"):
        datasheet.figure(CASES / "bench_output.txt", "power_mw")


def test_params_known_answer():
    params = datasheet.read_params(CASES / "params.txt")
    assert params["vth0"][0] == pytest.approx(-0.349)
    assert params["vth0"][7] == pytest.approx(0.001)
    assert params["step"] == pytest.approx([0.002] * 15)
    assert (params["t0"], params["tau"], params["v1"], params["code_delay"]) == pytest.approx(
        (0.4e-9, 60e-12, 0.4, 0.3e-9))


def test_params_missing_entry_fails():
    with pytest.raises(DatasheetError, match="no tau"):
        datasheet.read_params(CASES / "params_no_tau.txt")


def test_params_missing_slice_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("".join(line + "\n" for line in (CASES / "params.txt").read_text().splitlines()
                            if not line.startswith("step 14 ")))
    with pytest.raises(DatasheetError, match="no step 14"):
        datasheet.read_params(path)


def test_pending_items():
    items = datasheet.read_pending(CASES / "pending")
    assert items == {"nakedflash:spec:delay": "1.83 ns at ss_hot against 1.5 ns", "model": "not built yet"}


def test_commit_from_the_argument_or_the_run(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    assert datasheet.run_commit(tmp_path, "97ef93f") == "97ef93f"
    with pytest.raises(DatasheetError, match="--commit"):
        datasheet.run_commit(tmp_path, None)

    (tmp_path / "report.json").write_text(json.dumps({"commit": "97ef93fabc"}))
    assert datasheet.run_commit(tmp_path, None) == "97ef93fabc"
    with pytest.raises(DatasheetError, match="not e9c3f5b"):
        datasheet.run_commit(tmp_path, "e9c3f5b")


def test_ports_table_matches_the_netlist():
    ports = datasheet.subckt_ports(ROOT / "cells" / "nakedflash.spice")
    print(f"{len(ports)} ports")
    assert len(ports) == 4 + 1 + 90 + 15 + 4 + 2
    datasheet.check_ports(ports)
    with pytest.raises(DatasheetError, match="not in the netlist"):
        datasheet.check_ports([port for port in ports if port != "code_3"])
