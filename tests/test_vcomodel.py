import numpy as np
import pytest

from vcomeas import vcomodel
from vcomeas.vcomodel import FitError

LEVELS = [0.3, 0.6, 0.8, 1.0, 1.2, 1.5]
HEIGHTS = [0.0, 12e6, 10e6, 8e6, 4e6, 0.5e6]


def curve(base, heights=HEIGHTS, levels=LEVELS):
    return [vcomodel.band_frequency({"base_hz": base, "heights_hz": heights}, v) for v in levels]


def band_points(shift_hz=0.0):
    """Eight rising bands 25 MHz apart at the check level, each of known steps."""
    points = {}
    for code in range(8):
        base = 400e6 + 25e6 * code + shift_hz - curve(0.0, levels=[vcomodel.CHECK_LEVEL])[0]
        points[code] = {"levels": LEVELS, "freqs_hz": curve(base), "amp_v": 0.3}
    return points


# FIT


def test_known_steps_are_fitted_exactly_without_smoothing():
    # thirteen levels pin all seven unknowns
    levels = [round(0.3 + 0.1 * step, 1) for step in range(13)]
    fitted = vcomodel.fit_band(levels, curve(380e6, levels=levels), smoothing=0.0)
    assert fitted["base_hz"] == pytest.approx(380e6, rel=1e-9)
    assert np.allclose(fitted["heights_hz"], HEIGHTS, rtol=1e-6, atol=1.0)


def test_step_is_half_height_at_its_centre():
    heights = [0.0] * 6
    heights[2] = 10e6
    band = {"base_hz": 400e6, "heights_hz": heights}
    assert vcomodel.band_frequency(band, vcomodel.STEP_LEVELS[2]) == pytest.approx(405e6, rel=1e-12)
    assert vcomodel.band_frequency(band, -5.0) == pytest.approx(400e6, rel=1e-12)
    assert vcomodel.band_frequency(band, 5.0) == pytest.approx(410e6, rel=1e-12)


def test_equal_steps_are_fitted_exactly_from_six_levels():
    # equal neighbours cost the smoothing nothing, so six levels give them back
    freqs = curve(371e6, heights=[7e6] * 6)
    fitted = vcomodel.fit_band(LEVELS, freqs)
    assert np.allclose(fitted["heights_hz"], [7e6] * 6, rtol=1e-6)
    assert fitted["base_hz"] == pytest.approx(371e6, rel=1e-9)


def test_fit_stays_near_six_levels_of_unequal_steps():
    freqs = curve(371e6)
    fitted = vcomodel.fit_band(LEVELS, freqs)
    assert np.allclose([vcomodel.band_frequency(fitted, v) for v in LEVELS], freqs, rtol=2e-4)


def test_smoothing_spreads_a_straight_rise_over_the_steps():
    # 40 MHz/V from 0.3 to 1.5 V: without smoothing the fit leaves 0.3 V at under half that
    # gain, with it every 50 mV step from 0.3 to 1.1 V stays within 10% of 40 MHz/V
    freqs = [400e6 + 40e6 * (v - 0.3) for v in LEVELS]
    fine = np.linspace(0.3, 1.1, 17)
    plain = np.diff(vcomodel.band_frequency(vcomodel.fit_band(LEVELS, freqs, smoothing=0.0), fine)) / 0.05
    smooth = np.diff(vcomodel.band_frequency(vcomodel.fit_band(LEVELS, freqs), fine)) / 0.05
    assert plain[0] < 20e6
    assert np.all(abs(smooth - 40e6) < 4e6)


def test_unordered_levels_fit_the_same():
    order = [3, 0, 5, 1, 4, 2]
    levels = [LEVELS[i] for i in order]
    shuffled = vcomodel.fit_band(levels, curve(430e6, levels=levels))
    ordered = vcomodel.fit_band(LEVELS, curve(430e6))
    assert shuffled["base_hz"] == pytest.approx(ordered["base_hz"], rel=1e-9)
    assert np.allclose(shuffled["heights_hz"], ordered["heights_hz"], rtol=1e-6, atol=1.0)


def test_flat_top_does_not_turn_back():
    # a band like the transistors': steep at 0.6 V, nearly flat from 1.2 V, where a cubic through
    # these points turns back
    freqs = [337.06e6, 347.75e6, 358.24e6, 366.40e6, 370.87e6, 371.85e6]
    fitted = vcomodel.fit_band(LEVELS, freqs)
    assert min(fitted["heights_hz"]) >= 0
    fine = np.linspace(0.0, 2.0, 401)
    assert np.all(np.diff(vcomodel.band_frequency(fitted, fine)) >= 0)
    assert np.allclose([vcomodel.band_frequency(fitted, v) for v in LEVELS], freqs, rtol=5e-4)
    cubic = np.polyfit(np.array(LEVELS) - 0.9, freqs, 3)
    assert np.any(np.diff(np.polyval(cubic, fine[(fine >= 0.3) & (fine <= 1.5)] - 0.9)) < 0)


def test_points_that_want_a_negative_step_get_none():
    # a rise that slows and then speeds up again between 0.8 and 1.2 V is fitted with no
    # negative height, at the cost of a residual
    freqs = [400e6, 420e6, 421e6, 421.5e6, 440e6, 441e6]
    fitted = vcomodel.fit_band(LEVELS, freqs)
    assert min(fitted["heights_hz"]) >= 0
    assert np.all(np.diff(vcomodel.band_frequency(fitted, np.linspace(0.3, 1.5, 121))) >= 0)


@pytest.mark.parametrize("count", [1, 3, 4])
def test_too_few_points_are_refused(count):
    levels = LEVELS[:count]
    with pytest.raises(FitError, match="distinct levels"):
        vcomodel.fit_band(levels, curve(400e6, levels=levels))


def test_repeated_level_is_refused():
    levels = [0.3, 0.6, 0.8, 0.8, 1.2, 1.5]
    with pytest.raises(FitError, match="twice"):
        vcomodel.fit_band(levels, [1e8, 2e8, 3e8, 3.1e8, 4e8, 5e8])


@pytest.mark.parametrize("index", [1, 5])
def test_non_monotonic_band_is_refused(index):
    freqs = curve(400e6)
    freqs[index] = freqs[index - 1] - 1e6
    with pytest.raises(FitError, match="does not rise"):
        vcomodel.fit_band(LEVELS, freqs)


def test_flat_step_is_refused():
    freqs = curve(400e6)
    freqs[3] = freqs[2]
    with pytest.raises(FitError, match="does not rise at 1 V"):
        vcomodel.fit_band(LEVELS, freqs)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_non_finite_point_is_refused(bad):
    freqs = curve(400e6)
    freqs[2] = bad
    with pytest.raises(FitError, match="not finite"):
        vcomodel.fit_band(LEVELS, freqs)


def test_mismatched_lengths_are_refused():
    with pytest.raises(FitError):
        vcomodel.fit_band(LEVELS, [1e8, 2e8, 3e8])


# BAND ORDER


def test_rising_bands_fit():
    fit = vcomodel.fit_bands(band_points(), "schematic", "tt")
    centres = [vcomodel.fit_frequency(fit, code, vcomodel.CHECK_LEVEL) for code in range(8)]
    assert np.allclose(centres, [400e6 + 25e6 * code for code in range(8)], rtol=2e-4)
    assert fit["netlist"] == "schematic" and fit["corner"] == "tt"
    assert fit["steps_v"] == vcomodel.STEP_LEVELS and fit["width_v"] == vcomodel.STEP_WIDTH


@pytest.mark.parametrize("first, second", [(1, 2), (0, 1), (6, 7)])
def test_swapped_band_order_is_refused(first, second):
    points = band_points()
    points[first], points[second] = points[second], points[first]
    with pytest.raises(FitError, match=f"code {second} .* is not above code {first}"):
        vcomodel.fit_bands(points, "schematic", "tt")


def test_equal_neighbours_are_refused():
    points = band_points()
    points[4] = points[3]
    with pytest.raises(FitError, match="code 4"):
        vcomodel.fit_bands(points, "schematic", "tt")


def test_missing_code_is_refused():
    points = band_points()
    del points[5]
    with pytest.raises(FitError, match="codes"):
        vcomodel.fit_bands(points, "schematic", "tt")


@pytest.mark.parametrize("amp", [0.0, -0.2, float("nan")])
def test_bad_amplitude_is_refused(amp):
    points = band_points()
    points[2]["amp_v"] = amp
    with pytest.raises(FitError, match="amplitude"):
        vcomodel.fit_bands(points, "schematic", "tt")


# MODEL CARD AND RUN LEVELS


def test_model_card_holds_every_parameter():
    fit = vcomodel.fit_bands(band_points(), "schematic", "tt")
    fit["bands"][7]["heights_hz"][4] = 4.25e6
    card = vcomodel.model_card(fit, "vm")
    assert card.startswith(".model vm vco_model vwidth=0.15")
    words = card.replace("+", " ").split()
    values = dict(word.split("=") for word in words if "=" in word)
    assert float(values["f0_7"]) == pytest.approx(fit["bands"][7]["base_hz"], rel=1e-9)
    assert float(values["h5_7"]) == pytest.approx(4.25e6, rel=1e-9)
    assert float(values["vstep3"]) == pytest.approx(0.7)
    assert float(values["amp_4"]) == pytest.approx(0.3)
    assert len(values) == 1 + 6 + 8 * 8


def test_check_level_is_never_a_fit_level():
    assert vcomodel.CHECK_LEVEL not in vcomodel.FIT_LEVELS
    assert vcomodel.CHECK_LEVEL in vcomodel.RUN_LEVELS


def test_level_windows_end_where_the_levels_end():
    pwl = vcomodel.fine_pwl().split()
    times = [float(word[:-1]) * 1e-9 for word in pwl[0::2]]
    values = [float(word) for word in pwl[1::2]]
    for index, level in enumerate(vcomodel.RUN_LEVELS):
        start, stop = vcomodel.level_window(index)
        # the source holds this level over the whole window
        held = [v for t, v in zip(times, values) if start - 1e-12 <= t <= stop + 1e-12]
        assert all(v == level for v in held)
        assert stop - start == pytest.approx(vcomodel.WINDOW_NS * 1e-9)


# RUNS


def test_failed_ngspice_run_raises(tmp_path):
    deck = "* broken deck\nX1 a 0 nosuchcell\n.control\ntran 1n 10n\nquit\n.endc\n.end\n"
    with pytest.raises(vcomodel.MeasureError, match="failed"):
        vcomodel.run_ngspice(deck, tmp_path, "broken")


def test_compiled_model_runs_at_the_fit(tmp_path):
    fit = vcomodel.fit_bands(band_points(), "schematic", "tt")
    result = vcomodel.run_model(fit, tmp_path, vfine=0.9, codes=[0, 7], stop_ns=60.0)
    assert result[0][0] == pytest.approx(400e6, rel=1e-4)
    assert result[7][0] == pytest.approx(575e6, rel=1e-4)
    assert result[7][1] == pytest.approx(0.3, rel=1e-2)


def test_order_check_names_the_codes_it_was_given():
    with pytest.raises(FitError, match="code 2 .* is not above code 1"):
        vcomodel.check_order([390e6, 370e6], first_code=1)


# DOCUMENTED ORDER


def test_documented_order_sorts_by_the_check_level():
    points = {code: {"check_hz": f} for code, f in enumerate([350e6, 390e6, 370e6, 410e6])}
    assert vcomodel.documented_order(points) == [0, 2, 1, 3]


def test_crossed_codes_miss_the_model_in_documented_order():
    # codes 1 and 2 swapped in the circuit: the model's code 1 is the second band, the transistors'
    # code 1 runs at the third, and the two differ by a whole band step at the check level
    points = band_points()
    for code in points:
        points[code]["check_hz"] = vcomodel.band_frequency(
            vcomodel.fit_band(LEVELS, points[code]["freqs_hz"]), vcomodel.CHECK_LEVEL)
    points[1], points[2] = points[2], points[1]
    order = vcomodel.documented_order(points)
    assert order == [0, 2, 1, 3, 4, 5, 6, 7]
    fit = vcomodel.fit_bands({code: points[source] for code, source in enumerate(order)}, "schematic", "tt")
    errors = [100 * abs(vcomodel.band_frequency(b, 0.9) - points[b["code"]]["check_hz"])
              / points[b["code"]]["check_hz"] for b in fit["bands"]]
    assert errors[1] > 5 and errors[2] > 5
    assert max(errors[0], *errors[3:]) < 1e-6
