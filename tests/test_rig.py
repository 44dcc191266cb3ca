"""Bench rig netlists"""

import pytest

from nakedflash import rig


def test_scaled_device_adds_fingers_and_junctions():
    line = "xh vdd hdrb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=13.36u $ header"
    scaled = rig.scaled_device(line, 14).split()
    fields = dict(field.split("=", 1) for field in scaled[6:])
    assert scaled[:6] == ["xh", "vdd", "hdrb", "vdd", "vdd", "sg13_lv_pmos"]
    assert fields["ng"] == "28"
    assert fields["l"] == "0.13u"
    assert fields["w"] == "{14*1.2e-05}"
    assert fields["ad"] == "{14*2.28e-12}"
    assert fields["ps"] == "{14*1.336e-05}"


def test_scaled_device_without_fingers_gets_them():
    scaled = rig.scaled_device("xtie parked hdr parked vss sg13_lv_nmos w=1u l=0.13u", 3)
    assert scaled.endswith("w={3*1e-06} l=0.13u ng=3")


def test_parked_loads_stand_for_every_absent_slice():
    lines = rig.slices_block([7], lambda n: ("vinp", "vinn"))
    block = "\n".join(lines)
    assert [line for line in lines if line.startswith("xparked")] == ["xparked parked pub vbp vdd parked_pullup"]
    assert [line for line in lines if line.startswith("xphases")] == ["xphases rst rstb hdr hdrb parked vdd vss parked_phases"]
    assert "xsource drain vbp vdd vdd sg13_lv_pmos w={28*" in block


@pytest.mark.parametrize("value", ["1x", "", "u"])
def test_unreadable_device_value_fails(value):
    with pytest.raises(Exception, match="cannot read"):
        rig._si(value)


def test_sweep_rows_add_each_centre():
    levels = [-0.2, -0.1, 0.0, 0.1, 0.2]
    differences = [[value - 0.05 for value in levels], [value + 0.03 for value in levels]]
    rows = rig.sweep_rows("here", [0, 7], [-0.3, 0.0], levels, differences, 1)
    assert [side for _, side in rows] == [0, 0]
    assert [value for value, _ in rows] == pytest.approx([-0.25, -0.03])


def test_sweep_rows_name_the_slice_that_fails():
    with pytest.raises(rig.ngspice.SimulationError, match="slice 7, code set 2"):
        rig.sweep_rows("here", [7], [0.0], [-0.2, 0.0, 0.2], [[0.1, 0.0, -0.1]], 2)
