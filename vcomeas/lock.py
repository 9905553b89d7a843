"""The band that the calibration counter keeps for a target, and the lock margin that it leaves.

The counter (rtl/band_cal.sv) counts the divided clock over 32 cycles of the 16 MHz reference,
2 us, so its count is the frequency in MHz to within a count: the gate opens and closes on the
divided clock, so a band at f MHz reads floor(f) or ceil(f). The target is a whole number of MHz,
so a target on a half MHz may be set either way. The counter keeps the code of least distance,
the lowest code on a tie. Every band that some such reading lets it keep is judged.

The rule's resolution and a weight on each side of the target may be changed, to weigh other
counter rules against the RTL's (one count per MHz, both sides alike).
"""
import math

import numpy as np

from .vcomodel import fit_frequency, run_frequency

COUNT_MHZ = 1.0
TARGET_FIRST_MHZ = 398.0
TARGET_LAST_MHZ = 460.0
TARGET_STEP_MHZ = 0.25


def band_map(fit, vcal, model_between=False):
    """Each code's frequency in MHz at vcal and at the bottom and top of the fine range, from a
    model fit's transistor run: (at vcal, bottom, top), one list each, by pin code. A vcal that the
    run did not hold raises, unless model_between takes the fitted model there."""
    levels = fit["run_levels"]
    bands = sorted(fit["bands"], key=lambda band: band["code"])
    if model_between and not any(abs(level - vcal) < 1e-9 for level in levels):
        cal = [fit_frequency(fit, band["code"], vcal) for band in bands]
    else:
        cal = [run_frequency(fit, band, vcal) for band in bands]
    low = [run_frequency(fit, band, min(levels)) for band in bands]
    high = [run_frequency(fit, band, max(levels)) for band in bands]
    return [[f / 1e6 for f in column] for column in (cal, low, high)]


def targets():
    """Targets from 398 to 460 MHz in 0.25 MHz steps."""
    count = round((TARGET_LAST_MHZ - TARGET_FIRST_MHZ) / TARGET_STEP_MHZ) + 1
    return [TARGET_FIRST_MHZ + index * TARGET_STEP_MHZ for index in range(count)]


def readings(f_mhz, count_mhz=COUNT_MHZ):
    """The counts that a band at f_mhz may read."""
    scaled = f_mhz / count_mhz
    return sorted({math.floor(scaled), math.ceil(scaled)})


def words(target_mhz, count_mhz=COUNT_MHZ):
    """The whole-count target words that may stand for target_mhz."""
    scaled = target_mhz / count_mhz
    if abs(scaled - math.floor(scaled) - 0.5) < 1e-9:
        return [math.floor(scaled), math.ceil(scaled)]
    return [round(scaled)]


def distance(count, word, weights=(1, 1)):
    """The counter's distance of a count from the target word, (below, above) weighted."""
    below, above = weights
    return below * (word - count) if count < word else above * (count - word)


def kept_bands(cal_mhz, word, count_mhz=COUNT_MHZ, weights=(1, 1)):
    """Codes that the counter may keep for one target word, given each code's frequency at the
    calibration voltage: a code is kept where, at its nearest reading and every other code's
    furthest, it is closer than every lower code and no further than every higher one."""
    kept = []
    for code, f in enumerate(cal_mhz):
        near = min(distance(count, word, weights) for count in readings(f, count_mhz))
        wins = True
        for other, g in enumerate(cal_mhz):
            if other == code:
                continue
            far = max(distance(count, word, weights) for count in readings(g, count_mhz))
            if (other < code and not near < far) or (other > code and not near <= far):
                wins = False
                break
        if wins:
            kept.append(code)
    return kept


def lock_margin(cal_mhz, low_mhz, high_mhz, target_list=None, count_mhz=COUNT_MHZ, weights=(1, 1)):
    """Least margin, in percent of the target, of (top - target) and (target - bottom) of every band
    that the counter may keep, over the targets; each band's bottom and top are its frequencies at
    the ends of the fine range. Returns (margin_pct, target_mhz, code, end) for the worst case.
    """
    if not (len(cal_mhz) == len(low_mhz) == len(high_mhz)) or not len(cal_mhz):
        raise ValueError("lock margin: one calibration, bottom and top frequency a band")
    values = np.asarray([cal_mhz, low_mhz, high_mhz], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("lock margin: a frequency is not finite and positive")
    worst = None
    for target in targets() if target_list is None else target_list:
        for word in words(target, count_mhz):
            for code in kept_bands(cal_mhz, word, count_mhz, weights):
                top = 100.0 * (high_mhz[code] - target) / target
                bottom = 100.0 * (target - low_mhz[code]) / target
                margin, end = (top, "top") if top < bottom else (bottom, "bottom")
                if worst is None or margin < worst[0]:
                    worst = (margin, target, code, end)
    return worst
