import math
from pathlib import Path

import numpy as np
import pytest

from vcomeas.wave import (
    MeasureError,
    NotSettled,
    average,
    clock_settle,
    column,
    crossings,
    cycle_frequencies,
    edge_ratio,
    cycle_duties,
    duty_cycle,
    envelope,
    freq_settle,
    frequency,
    frequency_ratio,
    frequency_slope,
    level_drift,
    read_wrdata,
    settled_amplitude,
    swing_pct,
    t90,
    window,
)

CASES = Path(__file__).parent / "cases"
F_OSC = 433.0e6
PERIOD = 1.0 / F_OSC
VDD = 1.8
EXACT = 1e-4  # relative


# SYNTHETIC WAVES


def uneven_time(stop, step=4e-12, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def square(t, rises, falls, low=0.0, high=VDD, edge=20e-12):
    """Trapezoid wave whose mid-level crossings fall exactly on the given times."""
    corners = [(r - edge / 2, low) for r in rises] + [(r + edge / 2, high) for r in rises]
    corners += [(f - edge / 2, high) for f in falls] + [(f + edge / 2, low) for f in falls]
    corners.sort()
    times, levels = zip(*corners)
    return np.interp(t, times, levels)


def square_train(t, duties, t_first=1e-9, period=PERIOD, **levels):
    rises = t_first + period * np.arange(len(duties))
    falls = rises + period * np.asarray(duties)
    return square(t, rises, falls, **levels), rises, falls


# READING


def test_read_good_file():
    data = read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "v(outp)", "v(outn)", "i(vdd_ip)"]
    assert data["time"].tolist() == [0.0, 1e-13, 3.5e-13, 4.2e-13]
    assert column(data, "v(outp)")[1] == 9.0002513e-01
    assert column(data, "I(VDD_IP)")[3] == -9.0010555e-04


def test_read_ngspice_pulse():
    # 1.8 V pulse, 50 ps edges, 2 ns wide, 4 ns period, first edge at 1 ns
    data = read_wrdata(CASES / "wrdata_rc_pulse.txt")
    t = data["time"]
    assert np.any(np.diff(np.diff(t)) != 0)
    assert frequency(t, column(data, "v(a)"), level=0.9) == pytest.approx(250e6, rel=EXACT)
    assert duty_cycle(t, column(data, "v(a)"), level=0.9) == pytest.approx(51.25, rel=EXACT)


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_absent.txt", "no such file"),
        ("wrdata_empty.txt", "empty file"),
        ("wrdata_header_only.txt", "0 data row"),
        ("wrdata_garbled.txt", "line 3, column 'v(outp)' holds '9.00025#3e-01'"),
        ("wrdata_nan.txt", "line 3, column 'v(outp)' holds 'nan'"),
        ("wrdata_ragged.txt", "line 3 has 2 values"),
        ("wrdata_no_time.txt", "no 'time' column"),
        ("wrdata_time_falls.txt", "time does not increase at line 4"),
    ],
)
def test_read_bad_file(name, message):
    with pytest.raises(MeasureError) as caught:
        read_wrdata(CASES / name)
    assert name in str(caught.value)
    assert message in str(caught.value)


def test_repeated_time_keeps_last_row():
    data = read_wrdata(CASES / "wrdata_time_repeats.txt")
    assert list(data["time"]) == [0.0, 2e-13, 4e-13]
    assert column(data, "v(outp)")[1] == pytest.approx(0.90008796)


def test_frequency_scale_and_operating_point_files():
    response = read_wrdata(CASES / "wrdata_ac.txt", scale="frequency")
    assert list(response["frequency"]) == [1e6, 3.16227766e6, 1e7]
    with pytest.raises(MeasureError, match="no 'time' column"):
        read_wrdata(CASES / "wrdata_ac.txt")
    point = read_wrdata(CASES / "wrdata_op.txt", scale=None, rows_needed=1)
    assert column(point, "gm7")[0] == pytest.approx(1.8258248e-3)
    with pytest.raises(MeasureError, match="1 data row"):
        read_wrdata(CASES / "wrdata_op.txt", scale=None)


def test_whole_plot_repeats_its_scale():
    noise = read_wrdata(CASES / "wrdata_noise_all.txt", scale="frequency")
    assert list(noise) == ["frequency", "inoise_spectrum", "onoise_r.xdut.xr1.rbody", "onoise_spectrum"]
    assert column(noise, "onoise_spectrum")[1] == pytest.approx(4e-9)
    with pytest.raises(MeasureError, match="columns differ"):
        read_wrdata(CASES / "wrdata_noise_scales_differ.txt", scale="frequency")


def test_missing_column():
    data = read_wrdata(CASES / "wrdata_good.txt")
    with pytest.raises(MeasureError) as caught:
        column(data, "v(outq)")
    text = str(caught.value)
    assert "wrdata_good.txt" in text and "v(outq)" in text and "v(outp), v(outn)" in text


# CROSSINGS AND WINDOWS


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 3.0, 4.0, 6.0, 7.0])
    v = np.array([0.0, 2.0, 2.0, -2.0, -2.0, 2.0])
    assert crossings(t, v, 0.5, "rise").tolist() == [0.25, 6.625]
    assert crossings(t, v, 0.5, "fall").tolist() == [3.375]


def test_crossings_bad_edge():
    with pytest.raises(MeasureError, match="edge"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_window_bounds():
    t = np.linspace(0.0, 10e-9, 11)
    inside_t, inside_v = window(t, 2 * t, 2e-9, 5e-9)
    assert inside_t == pytest.approx([2e-9, 3e-9, 4e-9, 5e-9])
    assert inside_v == pytest.approx(2 * inside_t)
    with pytest.raises(MeasureError, match="window 20 ns to end"):
        window(t, t, start=20e-9)
    with pytest.raises(MeasureError, match="window 5 ns to 2 ns"):
        window(t, t, 5e-9, 2e-9)


# FREQUENCY AND DUTY CYCLE


def test_sine_frequency_and_duty():
    t = uneven_time(60e-9)
    v = 0.9 + 0.4 * np.sin(2 * math.pi * F_OSC * t + 0.3)
    assert frequency(t, v) == pytest.approx(F_OSC, rel=EXACT)
    assert frequency(t, v, level=0.9, start=10.3e-9, stop=41.7e-9) == pytest.approx(F_OSC, rel=EXACT)
    assert duty_cycle(t, v) == pytest.approx(50.0, rel=EXACT)


def test_square_frequency_and_duty():
    t = uneven_time(60e-9)
    v, _, _ = square_train(t, [0.37] * 24)
    assert frequency(t, v) == pytest.approx(F_OSC, rel=EXACT)
    assert frequency(t, v, level=0.9, start=5e-9, stop=40e-9) == pytest.approx(F_OSC, rel=EXACT)
    assert duty_cycle(t, v) == pytest.approx(37.0, rel=EXACT)
    assert duty_cycle(t, v, level=0.9, start=7.1e-9) == pytest.approx(37.0, rel=EXACT)


def test_swapped_polarity():
    t = uneven_time(60e-9)
    v, _, _ = square_train(t, [0.37] * 24)
    inverted = VDD - v
    assert frequency(t, inverted, level=0.9) == pytest.approx(F_OSC, rel=EXACT)
    assert duty_cycle(t, inverted, level=0.9) == pytest.approx(63.0, rel=EXACT)
    assert abs(duty_cycle(t, inverted, level=0.9) - duty_cycle(t, v, level=0.9)) > 20


def test_cycle_duties():
    t = uneven_time(20e-9)
    duties = [0.37, 0.45, 0.52, 0.61, 0.40, 0.50]
    v, rises, _ = square_train(t, duties)
    edges, measured = cycle_duties(t, v, 0.9)

    # The last rise closes a whole period, so its duty is not reported
    assert edges == pytest.approx(rises[:-1], rel=EXACT)
    assert measured == pytest.approx(100 * np.array(duties[:-1]), rel=EXACT)


def test_too_few_periods():
    t = uneven_time(60e-9)
    v, rises, _ = square_train(t, [0.37] * 24)
    window_two_rises = dict(start=rises[3] - 0.2 * PERIOD, stop=rises[4] + 0.2 * PERIOD)
    with pytest.raises(MeasureError, match="2 rising crossing"):
        frequency(t, v, **window_two_rises)
    with pytest.raises(MeasureError, match="2 rising crossing"):
        duty_cycle(t, v, **window_two_rises)
    with pytest.raises(MeasureError, match="0 rising crossing"):
        frequency(t, np.full_like(t, 0.9))


def test_frequency_ratio():
    t = uneven_time(60e-9)
    fast, rises, _ = square_train(t, [0.5] * 24)
    slow = square(t, rises[::2], rises[1::2])
    assert frequency_ratio(t, fast, slow, start=2e-9) == pytest.approx(2.0, rel=EXACT)
    assert frequency_ratio(t, slow, fast, start=2e-9) == pytest.approx(0.5, rel=EXACT)


def test_frequency_slope_before_a_stop():
    # 0.02% per 10 ns of rising frequency up to 50 ns, then a 1% step the fit must not see
    t = uneven_time(80e-9)
    rate = 0.02e-2 / 10e-9
    phase = F_OSC * (t + 0.5 * rate * t ** 2)
    phase = np.where(t > 50e-9, phase + 0.01 * F_OSC * (t - 50e-9), phase)
    v = np.sin(2 * math.pi * phase)
    assert frequency_slope(t, v, 0.0, 20e-9, 10e-9, stop=50e-9) == pytest.approx(0.02, rel=0.05)
    assert frequency_slope(t, -v, 0.0, 20e-9, 10e-9, stop=50e-9) == pytest.approx(0.02, rel=0.05)
    assert frequency_slope(t, v, 0.0, 20e-9, 20e-9, stop=50e-9) == pytest.approx(0.04, rel=0.05)
    with pytest.raises(MeasureError, match="rising crossing"):
        frequency_slope(t, v, 0.0, 5e-9, 10e-9, stop=50e-9)


@pytest.mark.parametrize("seed", range(1, 21))
def test_level_drift_of_a_steady_tank_at_coarse_steps(seed):
    # A settled 550 MHz tank with a 5% third harmonic at ngspice's 60 ps steps: over these 20
    # seeds the cubic crossings read at most 0.0008% per 10 ns, straight lines up to 0.0038%
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(60e-12 * rng.uniform(0.5, 1.0, 4000))))
    t = t[t <= 120e-9]
    phase = 2 * math.pi * 550e6 * t
    v = np.sin(phase) + 0.05 * np.sin(3 * phase + 0.7)
    assert abs(level_drift(t, v, 100e-9)) < 1.5e-3


def test_average():
    t = uneven_time(10e-9)
    assert average(t, 3.0 + 1e8 * t) == pytest.approx(3.0 + 1e8 * 0.5 * t[-1], rel=1e-12)
    current = np.where(t < 5e-9, -1e-3, -2e-3)
    assert average(t, current, start=6e-9) == pytest.approx(-2e-3, rel=1e-12)


# ENVELOPE AND START-UP


def growing_sine(t, t_enable, tau=None, amplitude=0.3):
    if tau is None:
        grow = np.ones_like(t)
    else:
        grow = np.where(t > t_enable, 1.0 - np.exp(-(t - t_enable) / tau), 0.0)
    phase = 2 * math.pi * F_OSC * t
    vp = 0.9 + amplitude * grow * np.sin(phase)
    vn = 0.9 - amplitude * grow * np.sin(phase)
    return vp, vn


def test_envelope_steady():
    t = uneven_time(30e-9)
    vp, vn = growing_sine(t, 0.0)
    t_mid, amplitude = envelope(t, vp - vn)
    assert amplitude == pytest.approx(np.full_like(amplitude, 0.6), rel=EXACT)
    assert np.diff(t_mid) == pytest.approx(np.full(len(t_mid) - 1, PERIOD), rel=EXACT)
    assert len(t_mid) >= 11


def test_settled_amplitude():
    t_mid = np.arange(0.0, 300e-9, PERIOD)
    flat = np.full_like(t_mid, 0.6)
    assert settled_amplitude(t_mid, flat, 300e-9) == pytest.approx(0.6)

    # Growth and decay inside the last 100 ns, 1.5% passes and 3% fails
    ramp = np.clip((t_mid - 200e-9) / 100e-9, 0, 1)
    assert settled_amplitude(t_mid, 0.6 * (1 + 0.015 * ramp), 300e-9) > 0.6
    with pytest.raises(NotSettled, match="moves by"):
        settled_amplitude(t_mid, 0.6 * (1 + 0.03 * ramp), 300e-9)
    with pytest.raises(NotSettled, match="moves by"):
        settled_amplitude(t_mid, 0.6 * (1 - 0.03 * ramp), 300e-9)

    with pytest.raises(NotSettled, match="2 period"):
        settled_amplitude(t_mid[:2], flat[:2], t_mid[1])


def test_t90_growing_envelope():
    # Linear interpolation between period midpoints leaves about PERIOD**2 / (8 * tau), under 1e-4 at 80 ns
    tau = 80e-9
    t_enable = 20e-9
    t = uneven_time(1.3e-6)
    vp, vn = growing_sine(t, t_enable, tau)
    assert t90(t, vp - vn, t_enable) == pytest.approx(tau * math.log(10), rel=EXACT)


def test_t90_ringing_envelope():
    # Amplitude rises through 90% at 65 ns, dips to 80% at 100 ns and rises through 90% again at 120 ns
    t_enable = 20e-9
    t = uneven_time(400e-9)
    grow = np.interp(t, [t_enable, 70e-9, 100e-9, 140e-9], [0.0, 1.0, 0.8, 1.0])
    v = 0.3 * grow * np.sin(2 * math.pi * F_OSC * t)
    assert t90(t, v, t_enable) == pytest.approx(100e-9, rel=EXACT)


def test_t90_truncated():
    tau = 80e-9
    t_enable = 20e-9

    # Ends while the envelope still grows
    t = uneven_time(300e-9)
    vp, vn = growing_sine(t, t_enable, tau)
    with pytest.raises(NotSettled, match="moves by"):
        t90(t, vp - vn, t_enable)

    # Too short to hold 3 periods
    t = uneven_time(6e-9)
    vp, vn = growing_sine(t, 0.0)
    with pytest.raises(MeasureError):
        t90(t, vp - vn, 0.0)


def test_t90_before_enable():
    t = uneven_time(200e-9)
    vp, vn = growing_sine(t, 0.0)
    with pytest.raises(MeasureError, match="before the enable"):
        t90(t, vp - vn, 50e-9)


# FREQUENCY SETTLING


def swept_sine(t, freq, amplitude=0.3):
    """Sine whose instantaneous frequency follows freq(t), from the integrated phase."""
    f = freq(t)
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    return amplitude * np.sin(phase)


def relaxing(t_enable, tau, excess):
    return lambda t: F_OSC * (1 + excess * np.exp(-np.maximum(t - t_enable, 0.0) / tau))


def test_cycle_frequencies_coarse_steps():
    # A third harmonic bends the wave at its crossings, and 30 to 90 ps steps at 550 MHz leave a
    # straight line between samples up to 0.07% off cycle to cycle
    t = uneven_time(100e-9, step=60e-12)
    phase = 2 * math.pi * 550e6 * t
    v = np.sin(phase) + 0.2 * np.sin(3 * phase + 0.5)
    t_mid, freqs = cycle_frequencies(t, v)
    assert np.all(np.diff(t_mid) >= 0)
    assert len(freqs) == pytest.approx(2 * 54, abs=1)
    assert np.max(np.abs(freqs / 550e6 - 1)) < 1.5e-4


def test_freq_settle_step():
    # 2% high until 300 ns after enable, the latest settling that a 400 ns record shows
    t_enable = 20e-9
    t_step = t_enable + 300e-9
    t = uneven_time(400e-9)
    v = swept_sine(t, lambda t: np.where(t < t_step, 1.02 * F_OSC, F_OSC))
    assert freq_settle(t, v, t_enable) == pytest.approx(300e-9, abs=PERIOD)


def test_freq_settle_exponential():
    # 5% high at enable, relaxing with 30 ns, is within 0.1% after 30 ns * ln(50)
    t_enable = 20e-9
    t = uneven_time(400e-9)
    v = swept_sine(t, relaxing(t_enable, 30e-9, 0.05))
    assert freq_settle(t, v, t_enable) == pytest.approx(30e-9 * math.log(50), rel=0.01)


def test_freq_settle_slow_exponential():
    # With 60 ns the last 60 ns still sit 0.045% above the end value, and the settling is read
    # against their mean
    t_enable = 20e-9
    tau, excess = 60e-9, 1e-3 * math.exp(5)
    t = uneven_time(400e-9)
    v = swept_sine(t, relaxing(t_enable, tau, excess))
    offset = excess * tau / 60e-9 * (math.exp(-320e-9 / tau) - math.exp(-380e-9 / tau))
    expected = tau * math.log(excess / (1e-3 + offset * (1 + 1e-3)))
    assert freq_settle(t, v, t_enable) == pytest.approx(expected, rel=0.01)
    assert 250e-9 < expected < 300e-9


def test_freq_settle_swapped_polarity():
    t_enable = 20e-9
    t = uneven_time(400e-9)
    v = swept_sine(t, relaxing(t_enable, 30e-9, 0.05))
    assert freq_settle(t, -v, t_enable) == pytest.approx(freq_settle(t, v, t_enable), rel=EXACT)
    assert freq_settle(t, 0.5 - v, t_enable, level=0.5) == pytest.approx(30e-9 * math.log(50), rel=0.01)


def test_freq_settle_truncated():
    t_enable = 20e-9
    freq = relaxing(t_enable, 60e-9, 1e-3 * math.exp(5))

    # Ends while the frequency still falls
    t = uneven_time(300e-9)
    with pytest.raises(MeasureError, match="drifts by"):
        freq_settle(t, swept_sine(t, freq), t_enable)

    # Too short to hold a final window
    t = uneven_time(15e-9)
    with pytest.raises(MeasureError, match="cycle"):
        freq_settle(t, swept_sine(t, freq), t_enable)


@pytest.mark.parametrize("rate", [3e-3, 1.2e-3, -1.2e-3])
def test_freq_settle_chirp(rate):
    # Per 100 ns, so 0.18% and 0.072% across the final window, both over half the tolerance
    t = uneven_time(400e-9)
    v = swept_sine(t, lambda t: F_OSC * (1 + rate * t / 100e-9))
    with pytest.raises(MeasureError, match="drifts by"):
        freq_settle(t, v, 20e-9)


def test_freq_settle_lone_cycle_off():
    # One long period inside the final window, which the drift fit alone would pass
    t = uneven_time(400e-9)
    v = swept_sine(t, lambda t: np.where(np.abs(t - 370e-9) < PERIOD, 0.99 * F_OSC, F_OSC))
    with pytest.raises(MeasureError, match="from their mean"):
        freq_settle(t, v, 20e-9)


def test_freq_settle_garbled():
    t = uneven_time(400e-9)
    v = swept_sine(t, relaxing(20e-9, 30e-9, 0.05))
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        freq_settle(t, v, 20e-9)
    with pytest.raises(MeasureError, match="shape"):
        freq_settle(t[:-1], v[1:-1], 20e-9)
    with pytest.raises(MeasureError, match="cycle"):
        freq_settle(t, np.zeros_like(t), 20e-9)


def test_freq_settle_before_enable():
    t = uneven_time(400e-9)
    with pytest.raises(MeasureError, match="before the enable"):
        freq_settle(t, swept_sine(t, lambda t: np.full_like(t, F_OSC)), 20e-9)


# BUFFER CLOCK


def test_clock_settle():
    # vp runs at 40% for 12 periods, then 50%, so its settle edge is rise 12
    t_enable = 0.5e-9
    t = uneven_time(60e-9)
    vp, rises, falls = square_train(t, [0.40] * 12 + [0.50] * 12)
    vn = VDD - vp

    # vn rises on each fall of vp, and its first 50% period starts at the fall of period 12
    assert clock_settle(t, vp, vn, 0.9, t_enable) == pytest.approx(falls[12] - t_enable, rel=EXACT)
    assert clock_settle(t, vn, vp, 0.9, t_enable) == pytest.approx(falls[12] - t_enable, rel=EXACT)
    assert falls[12] - rises[12] == pytest.approx(PERIOD / 2)


def test_clock_never_settles():
    t = uneven_time(60e-9)
    vp, _, _ = square_train(t, [0.40] * 24)
    with pytest.raises(MeasureError, match="vp: 0 whole period"):
        clock_settle(t, vp, VDD - vp, 0.9, 0.0)

    late, _, _ = square_train(t, [0.40] * 21 + [0.50] * 3)
    with pytest.raises(MeasureError, match="2 whole period"):
        clock_settle(t, late, VDD - late, 0.9, 0.0)


# SWING


@pytest.mark.parametrize("weak_high, weak_low", [(2, 8), (8, 2)])
def test_swing_worst_period(weak_high, weak_low):
    t = uneven_time(30e-9)
    v, rises, _ = square_train(t, [0.5] * 12, low=0.05, high=1.75)

    # One period tops out at 1.70 V and another bottoms out at 0.10 V
    phase = (t - rises[0]) / PERIOD
    high_part = (phase > weak_high) & (phase < weak_high + 1)
    low_part = (phase > weak_low) & (phase < weak_low + 1)
    v = np.where(high_part, np.minimum(v, 1.70), v)
    v = np.where(low_part, np.maximum(v, 0.10), v)
    assert swing_pct(t, v, VDD, start=0.5e-9) == pytest.approx(100 * (1.70 - 0.10) / VDD, rel=EXACT)


def test_swing_full():
    t = uneven_time(30e-9)
    v, _, _ = square_train(t, [0.37] * 12, low=0.05, high=1.75)
    assert swing_pct(t, v, VDD) == pytest.approx(100 * 1.70 / VDD, rel=EXACT)


def test_edge_ratio_counts_a_divide_by_two():
    t = np.linspace(0, 100e-9, 20001)
    fast = np.where(np.sin(2 * np.pi * 400e6 * t) > 0, 1.8, 0.0)
    slow = np.where(np.sin(2 * np.pi * 200e6 * t + 0.3) > 0, 1.8, 0.0)
    assert edge_ratio(t, fast, slow, 0.9) == pytest.approx(2.0, abs=0.06)
    assert edge_ratio(t, slow, fast, 0.9) == pytest.approx(0.5, abs=0.02)


def test_edge_ratio_of_dead_clocks():
    t = np.linspace(0, 100e-9, 20001)
    fast = np.where(np.sin(2 * np.pi * 400e6 * t) > 0, 1.8, 0.0)
    stuck = np.zeros_like(t)
    assert edge_ratio(t, stuck, stuck, 0.9) == 0.0
    assert edge_ratio(t, stuck, fast, 0.9) == 0.0
    assert edge_ratio(t, fast, stuck, 0.9) == pytest.approx(40, abs=1)
