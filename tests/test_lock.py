"""The counter's kept band and the lock margin, against hand-worked band maps."""
import pytest

from vcomeas import lock, vcomodel


def test_targets_run_from_398_to_460_mhz_in_quarter_steps():
    values = lock.targets()
    assert values[0] == 398.0 and values[-1] == 460.0 and len(values) == 249
    assert values[1] - values[0] == pytest.approx(0.25)


def test_a_band_reads_the_counts_either_side_of_its_frequency():
    assert lock.readings(412.3) == [412, 413]
    assert lock.readings(412.0) == [412]
    assert lock.words(412.5) == [412, 413]
    assert lock.words(412.25) == [412]


def test_the_closest_band_is_kept_and_a_near_tie_lets_either_be_kept():
    cal = [400.2, 419.7, 440.2]
    assert lock.kept_bands(cal, 405) == [0]
    assert lock.kept_bands(cal, 435) == [2]
    # 410 lies 9.8 and 9.7 MHz from the first two, which a count either way can reverse
    assert lock.kept_bands(cal, 410) == [0, 1]
    # 400.2 reads 400 or 401 and 419.7 reads 419 or 420, so for 411 band 0 lies 10 or 11 counts
    # off and band 1 8 or 9: band 0 is never kept
    assert lock.kept_bands(cal, 411) == [1]


def test_the_lowest_code_wins_an_exact_tie():
    assert lock.kept_bands([400.0, 420.0], 410) == [0]


def test_margin_is_the_nearer_end_of_the_kept_band():
    cal, low, high = [400.2, 420.2], [380.0, 400.0], [425.0, 445.0]
    margin, target, code, end = lock.lock_margin(cal, low, high, [405.0])
    assert (target, code, end) == (405.0, 0, "top")
    assert margin == pytest.approx(100 * (425.0 - 405.0) / 405.0)


def test_a_target_beyond_the_kept_band_gives_a_negative_margin():
    margin, _, code, end = lock.lock_margin([400.2, 440.2], [390.0, 430.0], [412.0, 452.0], [418.0])
    assert (code, end) == (0, "top") and margin < 0


def test_unreadable_maps_are_refused():
    with pytest.raises(ValueError):
        lock.lock_margin([400.0], [390.0], [])
    with pytest.raises(ValueError):
        lock.lock_margin([float("nan")], [390.0], [410.0])


def test_a_weight_on_counts_below_the_target_moves_the_choice_up():
    cal = [400.0, 420.0]
    assert lock.kept_bands(cal, 406) == [0]
    # band 0 lies 6 counts below, weighed 30 at 5:1, against band 1's 14 counts above
    assert lock.kept_bands(cal, 406, weights=(5, 1)) == [1]


def test_a_finer_count_reads_half_megahertz_steps():
    assert lock.readings(412.3, count_mhz=0.5) == [824, 825]
    assert lock.words(412.25, count_mhz=0.5) == [824, 825]


def fit_of_two_bands():
    """A fit whose run held 0.3, 0.7 and 1.5 V, with steps that the model can sweep between."""
    bands = [{"code": code, "base_hz": 400e6 + 50e6 * code, "heights_hz": [1e6] * 6,
              "run_hz": [400e6 + 50e6 * code, 410e6 + 50e6 * code, 420e6 + 50e6 * code]}
             for code in (1, 0)]
    return {"run_levels": [0.3, 0.7, 1.5], "steps_v": [0.3, 0.5, 0.7, 0.9, 1.1, 1.3], "width_v": 0.15,
            "bands": bands}


def test_band_map_takes_the_transistor_levels_by_code():
    cal, low, high = lock.band_map(fit_of_two_bands(), 0.7)
    assert cal == pytest.approx([410.0, 460.0])
    assert low == pytest.approx([400.0, 450.0]) and high == pytest.approx([420.0, 470.0])


def test_band_map_refuses_a_level_the_run_did_not_hold_unless_the_model_may_stand_in():
    with pytest.raises(vcomodel.FitError, match="no level at 0.75 V"):
        lock.band_map(fit_of_two_bands(), 0.75)
    cal, _, _ = lock.band_map(fit_of_two_bands(), 0.75, model_between=True)
    assert cal[0] == pytest.approx(vcomodel.fit_frequency(fit_of_two_bands(), 0, 0.75) / 1e6)
