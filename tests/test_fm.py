import numpy as np
import pytest

from vcomeas import fm
from vcomeas.wave import MeasureError

OMEGA = 2 * np.pi * 440e6
C_MIM = 60e-15
G_GATE = 1 / 23e3
STEPS = np.array([-1.0, -0.6, -0.3, -0.1, 0.0] * 2) * 1e-15
GATE_WELL = np.full(10, -0.02)


def section(c_varactor, c_wiring=0.0):
    """Admittance of a MIM in series with a gate shunt, and the gate-to-tank ratio."""
    mim = 1j * OMEGA * C_MIM
    gate = 1j * OMEGA * (c_varactor + c_wiring) + G_GATE
    return mim * gate / (mim + gate), mim / (mim + gate)


# INTERPOLATION
def test_value_at_interpolates_both_parts():
    assert fm.value_at([1.0, 2.0, 3.0], [1 + 1j, 3 + 5j, 5 + 9j], 1.5) == pytest.approx(2 + 3j)


def test_value_at_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        fm.value_at([1.0, 2.0, 3.0], [1, 2, 3], 3.5)


def test_value_at_length_mismatch_fails():
    with pytest.raises(MeasureError):
        fm.value_at([1.0, 2.0, 3.0], [1, 2], 1.5)


# EMBEDDED STEP
def test_embedded_step_matches_the_wired_section():
    replica = [section(c) for c in (80e-15, 78e-15)]
    wired = [section(c, 20e-15) for c in (80e-15, 78e-15)]
    step = fm.embedded_step(replica[0][0], replica[1][0], [replica[0][1], replica[1][1]],
                            [wired[0][1], wired[1][1]])
    assert step == pytest.approx(wired[1][0] - wired[0][0], rel=1e-9)
    plain = replica[1][0] - replica[0][0]
    assert abs(step.imag) < 0.8 * abs(plain.imag)


def test_embedded_step_with_equal_ratios_is_the_replica_step():
    assert fm.embedded_step(1 + 2j, 1 + 1j, [0.5, 0.5], [0.5, 0.5]) == pytest.approx(-1j)


def test_embedded_step_needs_both_ends():
    with pytest.raises(MeasureError):
        fm.embedded_step(1 + 2j, 1 + 1j, [0.5], [0.5, 0.5])
    with pytest.raises(MeasureError):
        fm.embedded_step(1 + 2j, 1 + 1j, [0.5, 0.0], [0.5, 0.5])
    with pytest.raises(MeasureError):
        fm.embedded_step(1 + 2j, complex("nan"), [0.5, 0.5], [0.5, 0.5])


# GAIN SPLIT
def test_split_known_gains():
    gains, total = fm.split_fine_gain(0.666e6, -1e-15, STEPS, GATE_WELL)
    # 0.666 MHz times a quarter of 1.0 fF over 1.0 fF, over -20 mV
    assert gains[0] == pytest.approx(-8.325e6, rel=1e-9)
    assert gains[1] == pytest.approx(-4.995e6, rel=1e-9)
    assert gains[4] == 0
    assert total == pytest.approx(1.0, rel=1e-12)
    assert np.sum(gains * GATE_WELL) == pytest.approx(0.666e6, rel=1e-9)


def test_split_follows_the_section_order():
    gains, _ = fm.split_fine_gain(0.666e6, -1e-15, STEPS[::-1], GATE_WELL)
    assert gains[-1] == pytest.approx(-8.325e6, rel=1e-9)
    assert gains[0] == 0


def test_split_that_does_not_add_up_fails():
    fm.split_fine_gain(0.666e6, -1.02e-15, STEPS, GATE_WELL)
    with pytest.raises(MeasureError):
        fm.split_fine_gain(0.666e6, -1.04e-15, STEPS, GATE_WELL)
    with pytest.raises(MeasureError):
        fm.split_fine_gain(0.666e6, -0.5e-15, STEPS, GATE_WELL)
    with pytest.raises(MeasureError):
        fm.split_fine_gain(0.666e6, 1e-15, STEPS, GATE_WELL)


def test_split_with_missing_or_garbled_input_fails():
    with pytest.raises(MeasureError):
        fm.split_fine_gain(0.666e6, -1e-15, STEPS[:9], GATE_WELL)
    with pytest.raises(MeasureError):
        fm.split_fine_gain(0.666e6, -1e-15, [], [])
    with pytest.raises(MeasureError):
        fm.split_fine_gain(0.0, -1e-15, STEPS, GATE_WELL)
    with pytest.raises(MeasureError):
        fm.split_fine_gain(0.666e6, 0.0, STEPS, GATE_WELL)
    with pytest.raises(MeasureError):
        fm.split_fine_gain(0.666e6, -1e-15, STEPS, np.append(GATE_WELL[:9], 0.0))
    with pytest.raises(MeasureError):
        fm.split_fine_gain(0.666e6, -1e-15, np.append(STEPS[:9], np.nan), GATE_WELL)


# TAP NOISE
def test_tap_noise_known_value():
    # 5 MHz/V at 50 nV plus 10 MHz/V at 20 nV is 0.45 Hz/rtHz, over 2 (1 MHz)^2
    value = fm.tap_noise_dbc([-5e6, 10e6], [50e-9, 20e-9], 1e6)
    assert value == pytest.approx(10 * np.log10(0.45 ** 2 / 2e12), abs=1e-9)
    assert value == pytest.approx(-129.95, abs=0.01)
    assert fm.tap_noise_dbc([10e6, -5e6], [20e-9, 50e-9], 1e6) == pytest.approx(value, abs=1e-12)
    assert fm.tap_noise_dbc([-10e6, 20e6], [50e-9, 20e-9], 1e6) == pytest.approx(value + 6.0206, abs=1e-3)
    assert fm.tap_noise_dbc([-5e6, 10e6], [50e-9, 20e-9], 2e6) == pytest.approx(value - 6.0206, abs=1e-3)


def test_tap_noise_signs_do_not_cancel():
    same = fm.tap_noise_dbc([5e6, 5e6], [50e-9, 50e-9], 1e6)
    assert fm.tap_noise_dbc([5e6, -5e6], [50e-9, 50e-9], 1e6) == pytest.approx(same, abs=1e-12)


def test_tap_noise_with_missing_or_garbled_input_fails():
    with pytest.raises(MeasureError):
        fm.tap_noise_dbc([5e6, 5e6], [50e-9], 1e6)
    with pytest.raises(MeasureError):
        fm.tap_noise_dbc([], [], 1e6)
    with pytest.raises(MeasureError):
        fm.tap_noise_dbc([5e6], [-50e-9], 1e6)
    with pytest.raises(MeasureError):
        fm.tap_noise_dbc([5e6], [0.0], 1e6)
    with pytest.raises(MeasureError):
        fm.tap_noise_dbc([5e6], [np.nan], 1e6)
    with pytest.raises(MeasureError):
        fm.tap_noise_dbc([5e6], [50e-9], 0.0)


# POWER SUM
def test_power_sum_of_two_levels():
    assert fm.power_sum_dbc([-100.0, -100.0]) == pytest.approx(-96.9897, abs=1e-4)
    assert fm.power_sum_dbc([-100.0, -110.0]) == pytest.approx(-99.5861, abs=1e-4)
    assert fm.power_sum_dbc([-110.0, -100.0]) == pytest.approx(-99.5861, abs=1e-4)


def test_power_sum_with_missing_or_garbled_input_fails():
    with pytest.raises(MeasureError):
        fm.power_sum_dbc([])
    with pytest.raises(MeasureError):
        fm.power_sum_dbc([-100.0, np.nan])
