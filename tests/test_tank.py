import numpy as np
import pytest

from vcomeas import tank
from vcomeas.wave import MeasureError

F0 = 450e6
R_TANK = 2000.0
Q_TANK = 2.0
C_TANK = Q_TANK / (2 * np.pi * F0 * R_TANK)
L_TANK = 1 / ((2 * np.pi * F0) ** 2 * C_TANK)
FREQ = np.geomspace(100e6, 2e9, 4001)


def rlc_admittance(conductance_extra=0.0):
    w = 2 * np.pi * FREQ
    return 1 / R_TANK + conductance_extra + 1j * (w * C_TANK - 1 / (w * L_TANK))


def test_zero_reactance_finds_resonance_and_resistance():
    f_zero, resistance = tank.zero_reactance(FREQ, 1 / rlc_admittance(), 400e6)
    assert f_zero == pytest.approx(F0, rel=1e-4)
    assert resistance == pytest.approx(R_TANK, rel=1e-4)


def test_tank_q_of_known_rlc():
    f_res, conductance, q = tank.tank_q(FREQ, rlc_admittance(), 500e6)
    assert f_res == pytest.approx(F0, rel=1e-4)
    assert conductance == pytest.approx(1 / R_TANK, rel=1e-4)
    assert q == pytest.approx(Q_TANK, rel=1e-3)


def test_pair_margin_takes_gm_back_out():
    gm = 3e-3
    measured = 1 / rlc_admittance(-gm / 2)
    assert tank.pair_margin(FREQ, measured, gm, F0) == pytest.approx(gm / 2 * R_TANK, rel=1e-4)
    admittance = tank.tank_admittance(measured, gm)
    assert tank.tank_q(FREQ, admittance, F0)[2] == pytest.approx(Q_TANK, rel=1e-3)


def test_pair_margin_below_one_and_above_one_are_told_apart():
    low = tank.pair_margin(FREQ, 1 / rlc_admittance(-0.4e-3 / 2), 0.4e-3, F0)
    high = tank.pair_margin(FREQ, 1 / rlc_admittance(-4e-3 / 2), 4e-3, F0)
    assert low == pytest.approx(0.4, rel=1e-4)
    assert high == pytest.approx(4.0, rel=1e-4)


def test_no_crossing_fails():
    with pytest.raises(MeasureError):
        tank.zero_reactance(FREQ[:100], 1 / rlc_admittance()[:100], F0)


def test_leeson_known_value():
    # (10 pA/rtHz / 0.5 mS / 0.2 V)^2 * (450 MHz / (2 * 2 * 1 MHz))^2
    value = tank.leeson_dbc(10e-12, 0.5e-3, 0.2, 450e6, 2.0, 1e6)
    assert value == pytest.approx(10 * np.log10(1e-14 * 112.5 ** 2), abs=1e-9)
    assert value == pytest.approx(-98.98, abs=0.01)
    assert tank.leeson_dbc(10e-12, 0.5e-3, 0.4, 450e6, 2.0, 1e6) == pytest.approx(value - 6.0206, abs=1e-3)


@pytest.mark.parametrize("args", [(0, 1e-3, 0.2, 4e8, 2, 1e6), (1e-11, -1e-3, 0.2, 4e8, 2, 1e6),
                                  (1e-11, 1e-3, float("nan"), 4e8, 2, 1e6)])
def test_leeson_rejects_nonsense(args):
    with pytest.raises(MeasureError):
        tank.leeson_dbc(*args)


def test_without_parts_takes_power_out():
    assert tank.without_parts(5e-9, [3e-9]) == pytest.approx(4e-9, rel=1e-9)
    assert tank.without_parts(5e-9, [3e-9, 4e-9]) == pytest.approx(0.0, abs=1e-15)
    assert tank.without_parts(5e-9, [0.0]) == pytest.approx(5e-9)


@pytest.mark.parametrize("total, parts", [(5e-9, []), (5e-9, [6e-9]), (0.0, [1e-9]), (5e-9, [-1e-9]),
                                          (float("nan"), [1e-9]), (5e-9, [float("nan")])])
def test_without_parts_rejects_nonsense(total, parts):
    with pytest.raises(MeasureError):
        tank.without_parts(total, parts)
