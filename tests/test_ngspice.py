"""ngspice session and batch runner"""

import math

import pytest

from nakedflash import ngspice

RC = """* rc step
v1 a 0 dc 0
r1 a b 1k
c1 b 0 1p
.end
"""


def test_session_pauses_alters_and_resumes(tmp_path):
    with ngspice.Session(RC, tmp_path, "rc") as session:
        session.run_to(1e-9, 10e-9, step="10p")
        assert session.values(["v(b)"]) == [pytest.approx(0.0, abs=1e-9)]
        session.alter({"v1": 1.0})
        session.run_to(2e-9, 10e-9, step="10p")
        level = session.values(["v(b)"])[0]
        assert level == pytest.approx(1 - math.exp(-1), abs=5e-3)
        assert session.temperature == pytest.approx(27.0)


def test_session_crossing_has_the_rc_delay(tmp_path):
    with ngspice.Session(RC, tmp_path, "rc") as session:
        session.run_to(1e-9, 10e-9, step="10p")
        session.alter({"v1": 1.0})
        session.run_to(6e-9, 10e-9, step="10p")
        crossing = session.when("v(b)", 0.5, True, 1e-9)
        assert crossing - 1e-9 == pytest.approx(math.log(2) * 1e-9, rel=0.02)
        with pytest.raises(ngspice.SimulationError):
            session.when("v(b)", 0.5, False, 1e-9)


def test_session_refuses_a_pause_in_the_past(tmp_path):
    with ngspice.Session(RC, tmp_path, "rc") as session:
        session.run_to(2e-9, 10e-9, step="10p")
        with pytest.raises(ngspice.SimulationError):
            session.run_to(1e-9, 10e-9, step="10p")


def test_session_fails_on_a_broken_deck(tmp_path):
    broken = RC.replace("r1 a b 1k", "x1 a b missing_cell")
    with pytest.raises(ngspice.SimulationError):
        with ngspice.Session(broken, tmp_path, "broken") as session:
            session.run_to(1e-9, 10e-9)


def test_session_fails_on_an_unknown_vector(tmp_path):
    with ngspice.Session(RC, tmp_path, "rc") as session:
        session.run_to(1e-9, 10e-9, step="10p")
        with pytest.raises(ngspice.SimulationError):
            session.values(["v(nowhere)"])


def test_batch_returns_the_log_and_fails_on_errors(tmp_path):
    text = ngspice.run_batch(RC.replace("dc 0", "dc 0.5").replace(".end", ".control\nop\nprint v(b)\n.endc\n.end"),
                             tmp_path, "ok")
    assert "v(b) = 5.0000000000e-01" in text
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_batch(RC.replace("c1 b 0 1p", "c1 b 0 {undefined_value}").replace(".end", ".op\n.end"), tmp_path, "bad")


def test_check_names_the_failing_line():
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.check("ok\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "here")
    ngspice.check("Doing analysis at TEMP = 27\nNo. of Data Rows : 10\n", "here")


def test_last_crossing_is_none_without_a_crossing(tmp_path):
    with ngspice.Session(RC, tmp_path, "rc") as session:
        session.run_to(1e-9, 10e-9, step="10p")
        session.alter({"v1": 1.0})
        session.run_to(6e-9, 10e-9, step="10p")
        assert session.last_crossing("v(b)", 0.5, 1e-9, 6e-9) == pytest.approx(1e-9 + math.log(2) * 1e-9, rel=0.02)
        assert session.last_crossing("v(b)", 2.0, 1e-9, 6e-9) is None
        with pytest.raises(ngspice.SimulationError):
            session.when("v(b)", 2.0, True, 1e-9)


def test_wrdata_round_trip(tmp_path):
    deck = RC.replace(".end", ".control\ndc v1 0 1 0.25\nlet twice = 2 * v(b)\n"
                              "wrdata columns.txt v(b) twice\n.endc\n.end")
    ngspice.run_batch(deck, tmp_path, "columns")
    scale, (level, twice) = ngspice.read_wrdata(tmp_path / "columns.txt", 2)
    print(f"sweep {scale}, v(b) {level}")
    assert scale == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0])
    assert level == pytest.approx(scale)
    assert twice == pytest.approx([2 * value for value in scale])


@pytest.mark.parametrize(
    "text, count",
    [
        ("0 1 0 2\n1 1 1 2\n", 3),
        ("0 1 0 2\n1 1 2 2\n", 2),
        ("0 1 0 2\n1 1 1 x\n", 2),
        ("", 1),
    ],
)
def test_wrdata_rejects_garbled_files(tmp_path, text, count):
    path = tmp_path / "columns.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(path, count)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(tmp_path / "absent.txt", 1)


def test_value_at_a_time_follows_the_rc(tmp_path):
    with ngspice.Session(RC, tmp_path, "rc") as session:
        session.run_to(1e-9, 10e-9, step="10p")
        session.alter({"v1": 1.0})
        session.run_to(4e-9, 10e-9, step="10p")
        found = session.at("v(b)", 2e-9)
        print(f"v(b) one time constant after the step: {found:.4f} V")
        assert found == pytest.approx(1 - math.exp(-1), abs=5e-3)
        assert session.at("v(a)", 0.5e-9) == pytest.approx(0.0, abs=1e-9)
        with pytest.raises(ngspice.SimulationError):
            session.at("v(b)", 8e-9)
