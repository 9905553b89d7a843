import numpy as np

from .wave import MeasureError


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError(f"{what}: no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: a value is not finite ({values.tolist()})")
    return values


def fine_gain(v_low, f_low, v_high, f_high):
    """Slope in MHz/V between two points of a fine sweep."""
    _finite([v_low, f_low, v_high, f_high], "fine gain")
    if v_high == v_low:
        raise MeasureError(f"fine gain: both points are at {v_low} V")
    return (f_high - f_low) / (v_high - v_low)


def fine_range(freqs):
    """Lowest and highest frequency of one band's fine sweep."""
    freqs = _finite(freqs, "fine range")
    return float(freqs.min()), float(freqs.max())


def overlap_pct(range_a, range_b):
    """Common width of two (low, high) ranges over the wider width, in percent; a gap is negative."""
    low_a, high_a = sorted(_finite(range_a, "overlap, first range"))
    low_b, high_b = sorted(_finite(range_b, "overlap, second range"))
    wider = max(high_a - low_a, high_b - low_b)
    if wider <= 0:
        raise MeasureError(f"overlap: both ranges have zero width ({low_a}, {low_b})")
    common = min(high_a, high_b) - max(low_a, low_b)
    return 100.0 * common / wider


def reversals(levels, freqs, direction=+1):
    """Fine-tune steps, levels ascending, whose frequency does not move in direction (+1 or -1)."""
    if direction not in (1, -1):
        raise MeasureError(f"reversals: direction must be +1 or -1, not {direction}")
    levels = _finite(levels, "reversals, levels")
    freqs = _finite(freqs, "reversals, frequencies")
    if len(levels) != len(freqs):
        raise MeasureError(f"reversals: {len(levels)} levels against {len(freqs)} frequencies")
    if len(levels) < 2:
        raise MeasureError("reversals: a sweep needs at least 2 levels")
    order = np.argsort(levels, kind="stable")
    if np.any(np.diff(levels[order]) == 0):
        raise MeasureError(f"reversals: a level appears twice ({levels.tolist()})")

    # A flat step counts, because fine tuning must be strictly monotonic
    steps = np.diff(freqs[order]) * direction
    return int(np.count_nonzero(steps <= 0))


def worst(values, kind="min"):
    """The lowest (kind "min") or highest (kind "max") value and its index."""
    if kind not in ("min", "max"):
        raise MeasureError(f"worst: kind must be 'min' or 'max', not '{kind}'")
    values = _finite(values, "worst")
    index = int(np.argmin(values) if kind == "min" else np.argmax(values))
    return float(values[index]), index


def pushing(v_low, f_low, v_high, f_high, supply_range=(1.62, 1.98)):
    """Magnitude of the frequency change per volt of supply between two supplies in the operating range."""
    _finite([v_low, f_low, v_high, f_high], "pushing")
    low, high = supply_range
    for volts in (v_low, v_high):
        if not low - 1e-6 <= volts <= high + 1e-6:
            raise MeasureError(f"pushing: supply {volts:.4g} V lies outside {low} to {high} V")
    if not v_high > v_low:
        raise MeasureError(f"pushing: the supplies {v_low:.4g} and {v_high:.4g} V do not rise")
    return abs(fine_gain(v_low, f_low, v_high, f_high))
