import pytest

from vcomeas.tuning import fine_gain, fine_range, overlap_pct, pushing, reversals, worst
from vcomeas.wave import MeasureError

LEVELS = [0.3, 0.6, 0.8, 1.0, 1.2, 1.5]


# GAIN AND RANGE


def test_fine_gain():
    assert fine_gain(0.8, 410.0, 1.0, 419.0) == pytest.approx(45.0)
    assert fine_gain(1.0, 419.0, 0.8, 410.0) == pytest.approx(45.0)
    assert fine_gain(0.8, 419.0, 1.0, 410.0) == pytest.approx(-45.0)
    with pytest.raises(MeasureError, match="0.9 V"):
        fine_gain(0.9, 410.0, 0.9, 419.0)


def test_fine_range():
    assert fine_range([395.0, 401.5, 407.0, 412.0, 418.5, 427.0]) == (395.0, 427.0)
    assert fine_range([427.0, 418.5, 412.0, 395.0, 407.0]) == (395.0, 427.0)
    with pytest.raises(MeasureError):
        fine_range([])
    with pytest.raises(MeasureError, match="not finite"):
        fine_range([400.0, float("nan")])


# BAND OVERLAP


def test_overlap_partial():
    # Common part 410 to 420 MHz, wider width 30 MHz
    assert overlap_pct((390.0, 420.0), (410.0, 430.0)) == pytest.approx(100 * 10 / 30)
    assert overlap_pct((410.0, 430.0), (390.0, 420.0)) == pytest.approx(100 * 10 / 30)


def test_overlap_gap():
    # 5 MHz gap, wider width 20 MHz
    assert overlap_pct((400.0, 420.0), (425.0, 440.0)) == pytest.approx(-25.0)
    assert overlap_pct((425.0, 440.0), (400.0, 420.0)) == pytest.approx(-25.0)


def test_overlap_inside():
    assert overlap_pct((400.0, 440.0), (410.0, 420.0)) == pytest.approx(25.0)
    assert overlap_pct((410.0, 420.0), (400.0, 440.0)) == pytest.approx(25.0)


def test_overlap_degenerate():
    with pytest.raises(MeasureError, match="zero width"):
        overlap_pct((410.0, 410.0), (410.0, 410.0))


# MONOTONICITY


def test_reversals_clean():
    assert reversals(LEVELS, [395.0, 401.0, 405.0, 409.0, 413.0, 419.0]) == 0
    assert reversals(LEVELS, [419.0, 413.0, 409.0, 405.0, 401.0, 395.0], direction=-1) == 0
    assert reversals(LEVELS, [419.0, 413.0, 409.0, 405.0, 401.0, 395.0]) == 5


def test_reversals_flat_step():
    assert reversals(LEVELS, [395.0, 401.0, 401.0, 409.0, 413.0, 419.0]) == 1


def test_reversals_dip():
    assert reversals(LEVELS, [395.0, 401.0, 405.0, 403.0, 413.0, 419.0]) == 1
    assert reversals(LEVELS, [419.0, 413.0, 409.0, 411.0, 401.0, 395.0], direction=-1) == 1


def test_reversals_unsorted_levels():
    # The same dip with the levels given high to low
    assert reversals(LEVELS[::-1], [419.0, 413.0, 403.0, 405.0, 401.0, 395.0]) == 1


def test_reversals_bad_input():
    with pytest.raises(MeasureError, match="direction"):
        reversals(LEVELS, LEVELS, direction=0)
    with pytest.raises(MeasureError, match="twice"):
        reversals([0.3, 0.3, 0.6], [395.0, 396.0, 397.0])
    with pytest.raises(MeasureError, match="3 levels against 2"):
        reversals([0.3, 0.6, 0.8], [395.0, 396.0])


# WORST CASE


def test_worst_min():
    assert worst([47.2, 49.8, 50.1, 52.3]) == (47.2, 0)
    assert worst([52.3, 50.1, 49.8, 47.2]) == (47.2, 3)


def test_worst_max():
    assert worst([47.2, 49.8, 50.1, 52.3], kind="max") == (52.3, 3)
    assert worst([52.3, 50.1, 49.8, 47.2], kind="max") == (52.3, 0)


def test_worst_bad_input():
    with pytest.raises(MeasureError, match="kind"):
        worst([1.0, 2.0], kind="mean")
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError, match="not finite"):
        worst([1.0, float("nan")])


# SUPPLY PUSHING


def test_pushing_is_the_slope_magnitude():
    assert pushing(1.775, 450.0, 1.825, 451.0) == pytest.approx(20.0)
    assert pushing(1.93, 451.0, 1.98, 450.0) == pytest.approx(20.0)
    assert pushing(1.62, 400.0, 1.67, 403.0) == pytest.approx(60.0)


@pytest.mark.parametrize("supplies", [(1.57, 1.62), (1.98, 2.03), (1.80, 1.80), (1.825, 1.775)])
def test_pushing_rejects_supplies_outside_or_backwards(supplies):
    with pytest.raises(MeasureError):
        pushing(supplies[0], 450.0, supplies[1], 451.0)
