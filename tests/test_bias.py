from pathlib import Path

import pytest

from vcomeas import bias
from vcomeas.wave import MeasureError

CASES = Path(__file__).parent / "cases"


# HEADROOM


def test_headroom_takes_the_least_device():
    margin, device = bias.headroom({"XMsa": 0.40, "XMsb": 0.25}, {"XMsa": 0.12, "XMsb": 0.15})
    assert margin == pytest.approx(0.10)
    assert device == "XMsb"


def test_headroom_can_be_negative():
    margin, device = bias.headroom({"XMta": 0.08}, {"XMta": 0.13})
    assert margin == pytest.approx(-0.05)
    assert device == "XMta"


@pytest.mark.parametrize("nodes, saturations", [
    ({}, {}),
    ({"XMsa": 0.4}, {"XMsb": 0.1}),
    ({"XMsa": 0.4}, {"XMsa": 0.0}),
    ({"XMsa": 0.4}, {"XMsa": -0.1}),
    ({"XMsa": float("nan")}, {"XMsa": 0.1}),
])
def test_headroom_rejects_bad_input(nodes, saturations):
    with pytest.raises(MeasureError):
        bias.headroom(nodes, saturations)


# OPERATING POINTS


def test_read_operating_point_drops_scale_and_currents():
    point = bias.read_operating_point(CASES / "wrdata_op_all.txt")
    assert point == {"vdd": 1.8, "xdut.tp": 1.215, "xdut.tn": 1.214, "xdut.xladder.rb": 0.5552}
    with_currents = bias.read_operating_point(CASES / "wrdata_op_all.txt", voltages_only=False)
    assert with_currents["vdd#branch"] == pytest.approx(-1.755e-3)


@pytest.mark.parametrize("name, message", [
    ("wrdata_op_two_rows.txt", "exactly 1"),
    ("wrdata_op_garbled.txt", "not a finite number"),
    ("wrdata_empty.txt", "0 data rows"),
    ("no_such_file.txt", "no such file"),
])
def test_read_operating_point_rejects_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        bias.read_operating_point(CASES / name)


def test_largest_shift_finds_the_node():
    first = bias.read_operating_point(CASES / "wrdata_op_all.txt")
    later = bias.read_operating_point(CASES / "wrdata_op_all_shifted.txt")
    shift, node = bias.largest_shift(first, later)
    assert shift == pytest.approx(1.5e-3)
    assert node == "xdut.xladder.rb"
    assert bias.largest_shift(first, first) == (0.0, "vdd")


def test_largest_shift_needs_every_first_node():
    first = bias.read_operating_point(CASES / "wrdata_op_all.txt")
    short = bias.read_operating_point(CASES / "wrdata_op_all_short.txt")
    with pytest.raises(MeasureError, match="xdut.xladder.rb"):
        bias.largest_shift(first, short)
    with pytest.raises(MeasureError):
        bias.largest_shift({}, first)
