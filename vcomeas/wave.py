import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or figure that cannot be measured."""


class NotSettled(MeasureError):
    """An envelope that still moves at the end of its record."""


# READING


class Waveforms(dict):
    """Columns of one wrdata file by vector name, with the file kept for messages."""

    def __init__(self, columns, path):
        super().__init__(columns)
        self.path = str(path)


def read_wrdata(path, scale="time", rows_needed=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    scale names the column that must rise row by row ("time", or "frequency" for .ac data);
    None skips that check, for the one-row files of an operating point.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header_line, names = lines[0]
    if scale is not None and scale not in names:
        raise MeasureError(f"{path}: no '{scale}' column in the header on line {header_line} ({' '.join(names)})")
    # wrdata of a whole plot writes its scale twice, once as the scale and once as a vector
    repeated = scale is not None and len(names) > 1 and names[0] == names[1] == scale
    for name in names[repeated:]:
        if names[repeated:].count(name) > 1:
            raise MeasureError(f"{path}: column '{name}' appears twice in the header")

    rows = lines[1:]
    if len(rows) < rows_needed:
        raise MeasureError(f"{path}: {len(rows)} data row(s), at least {rows_needed} are needed")
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} values, the header names {len(names)} columns")

    try:
        values = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        values = None
    if values is None or not np.all(np.isfinite(values)):
        _raise_garbled(path, names, rows)

    if repeated:
        if np.any(values[:, 0] != values[:, 1]):
            raise MeasureError(f"{path}: the two '{scale}' columns differ")
        names, values = names[1:], values[:, 1:]
    columns = {name: values[:, index].copy() for index, name in enumerate(names)}
    if scale is not None:
        steps = np.diff(columns[scale])
        if np.any(steps < 0):
            row = int(np.flatnonzero(steps < 0)[0]) + 1
            raise MeasureError(f"{path}: {scale} does not increase at line {rows[row][0]}")
        # wrdata prints 8 significant digits, so sub-femtosecond steps after a breakpoint
        # print as repeated times; the last row of each repeat is kept
        keep = np.append(steps > 0, True)
        columns = {name: values[keep] for name, values in columns.items()}
        if len(columns[scale]) < rows_needed:
            raise MeasureError(f"{path}: {len(columns[scale])} distinct {scale} value(s), at least {rows_needed} are needed")
    return Waveforms(columns, path)


def _raise_garbled(path, names, rows):
    for number, fields in rows:
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                value = None
            if value is None or not math.isfinite(value):
                raise MeasureError(f"{path}: line {number}, column '{name}' holds '{field}', not a finite number")
    raise MeasureError(f"{path}: garbled data")


def column(data, name):
    """One column by vector name; ngspice lower-cases names, so case is ignored as a fallback."""
    if name in data:
        return data[name]
    matches = [key for key in data if key.lower() == name.lower()]
    if len(matches) == 1:
        return data[matches[0]]
    source = getattr(data, "path", "waveform data")
    raise MeasureError(f"{source}: no column '{name}' (columns: {', '.join(data)})")


# WINDOWS AND CROSSINGS


def _describe(start, stop):
    begin = "start" if start is None else f"{start * 1e9:g} ns"
    end = "end" if stop is None else f"{stop * 1e9:g} ns"
    return f"window {begin} to {end}"


def _pair(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal differ in shape ({t.shape} and {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time or signal holds a value that is not finite")
    return t, v


def window(t, v, start=None, stop=None):
    """The samples of t and v that lie inside [start, stop]."""
    t, v = _pair(t, v)
    if start is not None and stop is not None and stop <= start:
        raise MeasureError(f"{_describe(start, stop)} is empty")
    inside = np.ones(t.shape, dtype=bool)
    if start is not None:
        inside &= t >= start
    if stop is not None:
        inside &= t <= stop
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{_describe(start, stop)} holds {np.count_nonzero(inside)} sample(s)")
    return t[inside], v[inside]


def _transitions(t, v, level):
    above = v >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    rising = above[index + 1]
    return times, index, rising


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, interpolated linearly between samples."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not '{edge}'")
    t, v = _pair(t, v)
    times, _, rising = _transitions(t, v, level)
    return times[rising] if edge == "rise" else times[~rising]


def _fine_crossings(t, v, level):
    """Crossings of level from a cubic through the two samples either side, with rising flags.

    A straight line between samples left 0.07% of cycle-to-cycle spread at 60 ps steps on a
    550 MHz tank, close to freq_settle's 0.1% tolerance and enough to reach the level drift's
    0.05% in a 20 ns fit (frequency_slope), and the cubic cuts it to under 0.02%. A crossing next
    to either end of the record, or one whose cubic root leaves its interval, keeps the
    straight-line time.
    """
    times, index, rising = _transitions(t, v, level)
    inner = (index >= 1) & (index + 2 < len(t))
    i = index[inner]
    if len(i) == 0:
        return times, rising

    step = t[i + 1] - t[i]
    x = np.stack([(t[i + k] - t[i]) / step for k in (-1, 0, 1, 2)], axis=1)
    y = np.stack([v[i + k] - level for k in (-1, 0, 1, 2)], axis=1)
    try:
        coefficients = np.linalg.solve(x[:, :, None] ** np.arange(4), y[..., None])[..., 0]
    except np.linalg.LinAlgError:
        return times, rising

    # Newton from the straight-line time
    slope = coefficients[:, 1:] * np.arange(1, 4)
    root = (times[inner] - t[i]) / step
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        for _ in range(6):
            value = np.sum(coefficients * root[:, None] ** np.arange(4), axis=1)
            gradient = np.sum(slope * root[:, None] ** np.arange(3), axis=1)
            root = root - value / gradient
    good = np.isfinite(root) & (root >= 0) & (root <= 1)
    refined = times[inner]
    refined[good] = t[i][good] + root[good] * step[good]
    times = times.copy()
    times[inner] = refined
    return times, rising


@dataclass
class _Cycles:
    t: np.ndarray
    v: np.ndarray
    level: float
    rises: np.ndarray  # first to last rising crossing
    falls: np.ndarray  # the fall that follows each rise
    first_sample: np.ndarray  # first sample after each rise


def _cycles(t, v, level, start, stop, minimum=3):
    t, v = window(t, v, start, stop)
    if level is None:
        level = 0.5 * (v.min() + v.max())
    times, index, rising = _transitions(t, v, level)

    # Drop a fall that comes before the first rise, so that falls[k] pairs with rises[k]
    if len(rising) and not rising[0]:
        times, index, rising = times[1:], index[1:], rising[1:]
    rises = times[rising]
    if len(rises) < minimum:
        raise MeasureError(
            f"{_describe(start, stop)} holds {len(rises)} rising crossing(s) of {level:.6g}, "
            f"at least {minimum} ({minimum - 1} whole periods) are needed")
    return _Cycles(t, v, level, rises, times[~rising], index[rising] + 1)


def _extremes(cycles):
    # Samples of period k are first_sample[k] up to first_sample[k + 1] - 1
    bounds = cycles.first_sample
    segment = cycles.v[bounds[0]:bounds[-1]]
    offsets = bounds[:-1] - bounds[0]
    return np.maximum.reduceat(segment, offsets), np.minimum.reduceat(segment, offsets)


# FREQUENCY AND DUTY CYCLE


def frequency(t, v, level=None, start=None, stop=None):
    """Frequency in Hz over the whole periods in the window."""
    cycles = _cycles(t, v, level, start, stop)
    rises = cycles.rises
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty_cycle(t, v, level=None, start=None, stop=None):
    """High time over period in percent, summed over the whole periods in the window."""
    cycles = _cycles(t, v, level, start, stop)
    periods = len(cycles.rises) - 1
    high = np.sum(cycles.falls[:periods] - cycles.rises[:periods])
    return 100.0 * high / (cycles.rises[-1] - cycles.rises[0])


def cycle_duties(t, v, level=None, start=None, stop=None):
    """Rising edge times and the duty in percent of the period that each one starts."""
    cycles = _cycles(t, v, level, start, stop, minimum=2)
    periods = len(cycles.rises) - 1
    edges = cycles.rises[:periods]
    duties = 100.0 * (cycles.falls[:periods] - edges) / np.diff(cycles.rises)
    return edges, duties


def frequency_ratio(t, v_fast, v_slow, start=None, stop=None, level=None):
    """Frequency of v_fast over that of v_slow in the same window."""
    return frequency(t, v_fast, level, start, stop) / frequency(t, v_slow, level, start, stop)


def edge_ratio(t, v_fast, v_slow, level, start=None, stop=None):
    """Rising edges of v_fast per rising edge of v_slow in the window, as a counter would give.

    A slow clock with no edge counts as one, so a dead divider reads as the fast clock's own
    edge count and a dead fast clock reads 0; either fails a ratio row near 2.
    """
    fast = crossings(*window(t, v_fast, start, stop), level, "rise")
    slow = crossings(*window(t, v_slow, start, stop), level, "rise")
    return len(fast) / max(len(slow), 1)


def clock_settle(t, vp, vn, level, t_enable, low=47.0, high=53.0):
    """Time from enable to the edge after which both outputs keep every duty within [low, high]."""
    settled = []
    for name, v in (("vp", vp), ("vn", vn)):
        edges, duties = cycle_duties(t, v, level)
        outside = np.flatnonzero((duties < low) | (duties > high))
        first = 0 if len(outside) == 0 else int(outside[-1]) + 1
        if len(duties) - first < 3:
            raise MeasureError(
                f"{name}: {len(duties) - first} whole period(s) with duty within {low:g} to {high:g}% "
                f"at the end of the record, at least 3 are needed")
        settled.append(edges[first])
    return max(settled) - t_enable


# ENVELOPE AND START-UP


def average(t, v, start=None, stop=None):
    """Time-weighted mean over the window (trapezoid rule)."""
    t, v = window(t, v, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def envelope(t, v, start=None, stop=None):
    """Half the peak-to-peak of every whole period, at the period's mid time."""
    level = average(t, v, start, stop)
    cycles = _cycles(t, v, level, start, stop, minimum=2)
    highs, lows = _extremes(cycles)
    t_mid = 0.5 * (cycles.rises[1:] + cycles.rises[:-1])
    return t_mid, 0.5 * (highs - lows)


def settled_amplitude(t_mid, amplitude, t_end, span=100e-9, tolerance=0.02):
    """Mean envelope over the last span of the record, which must have settled there."""
    t_mid, amplitude = _pair(t_mid, amplitude)
    last = amplitude[(t_mid >= t_end - span) & (t_mid <= t_end)]
    if len(last) < 3:
        raise NotSettled(f"the last {span * 1e9:g} ns before {t_end * 1e9:g} ns hold {len(last)} period(s), at least 3 are needed")
    mean = float(np.mean(last))
    if mean <= 0:
        raise NotSettled(f"the envelope is zero over the last {span * 1e9:g} ns")
    spread = (last.max() - last.min()) / mean
    if spread > tolerance:
        raise NotSettled(
            f"the envelope moves by {100 * spread:.2f}% over the last {span * 1e9:g} ns, "
            f"more than {100 * tolerance:g}%")
    return mean


def t90(t, v, t_enable, span=100e-9, tolerance=0.02):
    """Time from enable until the envelope reaches 0.9 of its final amplitude for good."""
    t, v = _pair(t, v)
    t_mid, amplitude = envelope(t, v)
    final = settled_amplitude(t_mid, amplitude, t[-1], span, tolerance)
    threshold = 0.9 * final

    # Interpolate between the last period below threshold and the next one
    below = np.flatnonzero(amplitude < threshold)
    if len(below) == 0:
        crossing = t_mid[0]
    else:
        k = int(below[-1])
        crossing = t_mid[k] + (threshold - amplitude[k]) * (t_mid[k + 1] - t_mid[k]) / (amplitude[k + 1] - amplitude[k])
    if crossing < t_enable:
        raise MeasureError(
            f"the envelope reaches 90% at {crossing * 1e9:g} ns, before the enable at {t_enable * 1e9:g} ns")
    return crossing - t_enable


# SETTLING


def frequency_slope(t, v, level=None, span=200e-9, per=10e-9, stop=None):
    """Change of frequency over `per` in percent, from the least-squares line through the
    cycle-by-cycle frequencies over the span that ends at stop (the record's end by default).

    A fit over many periods is used because single periods of a transient carry the time
    step's jitter, which hides a slow drift when two short windows are compared. The periods
    run between rising crossings found by the cubic of _fine_crossings: straight-line crossings
    at 60 ps steps gave a 20 ns fit up to 0.06% per 10 ns on a level that had settled.
    """
    t, v = _pair(t, v)
    if not (span > 0 and per > 0):
        raise MeasureError(f"drift span {span} s and interval {per} s must be positive")
    stop = t[-1] if stop is None else stop
    t, v = window(t, v, stop - span, stop)
    if level is None:
        level = 0.5 * (v.min() + v.max())
    times, rising = _fine_crossings(t, v, level)
    rises = times[rising]
    if len(rises) < 4:
        raise MeasureError(
            f"{_describe(stop - span, stop)} holds {len(rises)} rising crossing(s) of {level:.6g}, "
            f"at least 4 (3 whole periods) are needed")
    periods = np.diff(rises)
    t_mid = 0.5 * (rises[1:] + rises[:-1])
    slope, mean = np.polyfit(t_mid - t_mid.mean(), 1.0 / periods, 1)
    return 100.0 * slope * per / mean


# The drift of a held fine level, as the tuning and model benches print it: the change of
# frequency over its last 10 ns, from the line fitted over its last 20 ns
LEVEL_DRIFT_PER_S = 10e-9
LEVEL_DRIFT_FIT_S = 20e-9


def level_drift(t, v, stop, level=0.0):
    """Drift in percent of the fine level that ends at stop (see LEVEL_DRIFT_PER_S)."""
    return frequency_slope(t, v, level, LEVEL_DRIFT_FIT_S, LEVEL_DRIFT_PER_S, stop)


@dataclass
class SettledPoint:
    frequency_hz: float  # over the last window
    drift_pct: float  # per 10 ns, from the fit over the drift span
    amplitude: float  # mean envelope over the drift span


def settled_frequency(t, v, level=None, window_s=50e-9, span=200e-9, drift_limit_pct=0.002,
                      envelope_tolerance=0.01):
    """Frequency over the last window_s of a record whose envelope and frequency have settled.

    Raises NotSettled when the envelope moves by more than envelope_tolerance over the last
    span, or the frequency drifts by more than drift_limit_pct per 10 ns there.
    """
    t, v = _pair(t, v)
    t_mid, amplitude = envelope(t, v, start=t[-1] - span)
    mean = settled_amplitude(t_mid, amplitude, t[-1], span, envelope_tolerance)
    drift = frequency_slope(t, v, level, span)
    if not abs(drift) <= drift_limit_pct:
        raise NotSettled(
            f"the frequency drifts by {drift:+.4f}% per 10 ns over the last {span * 1e9:g} ns, "
            f"more than {drift_limit_pct:g}%")
    return SettledPoint(frequency(t, v, level, t[-1] - window_s), drift, mean)


# SWING


def swing_pct(t, v, vdd, start=None, stop=None):
    """Lowest high level less highest low level over the whole periods, in percent of vdd."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    cycles = _cycles(t, v, None, start, stop)
    highs, lows = _extremes(cycles)
    return 100.0 * (highs.min() - lows.max()) / vdd


# FREQUENCY SETTLING


def cycle_frequencies(t, v, level=0.0):
    """Frequency of every whole period between like crossings of level, at the period's mid time.

    Periods from rise to rise and from fall to fall are merged, so a swapped polarity gives the
    same cycles.
    """
    t, v = _pair(t, v)
    times, rising = _fine_crossings(t, v, level)
    mids, freqs = [], []
    for edge, selected in (("rise", rising), ("fall", ~rising)):
        times_edge = times[selected]
        periods = np.diff(times_edge)
        if np.any(periods <= 0):
            raise MeasureError(f"two {edge} crossings of {level:g} fall at one time")
        mids.append(0.5 * (times_edge[1:] + times_edge[:-1]))
        freqs.append(1.0 / periods)
    mids, freqs = np.concatenate(mids), np.concatenate(freqs)
    order = np.argsort(mids, kind="stable")
    return mids[order], freqs[order]


def final_frequency(t_mid, freqs, t_end, span=60e-9, tolerance=1e-3, periods=10):
    """Mean cycle frequency over the last span of the record, which must have settled there.

    The window fails when its fitted drift from start to end exceeds half the tolerance, or when
    any one cycle inside it lies more than tolerance from the mean. An exponential that is within
    tolerance 20 ns before a 60 ns window drifts by under 0.048% across it, whatever its time
    constant, and a slower drift would leave the mean too far from the end value to judge by.
    """
    t_mid, freqs = _pair(t_mid, freqs)
    inside = (t_mid >= t_end - span) & (t_mid <= t_end)
    last_t, last_f = t_mid[inside], freqs[inside]
    # rise and fall periods are both counted, so a window holds about two cycles a period
    if len(last_f) < 2 * periods:
        raise MeasureError(
            f"the last {span * 1e9:g} ns before {t_end * 1e9:g} ns hold {len(last_f)} cycle(s), "
            f"at least {2 * periods} ({periods} periods of each edge) are needed")
    mean = float(np.mean(last_f))
    slope = np.polyfit(last_t - last_t[0], last_f, 1)[0]
    drift = abs(slope) * span / mean
    if drift > tolerance / 2:
        raise MeasureError(
            f"the frequency drifts by {100 * drift:.3g}% across the last {span * 1e9:g} ns, "
            f"more than {100 * tolerance / 2:g}%")
    worst = float(np.max(np.abs(last_f / mean - 1)))
    if worst > tolerance:
        raise MeasureError(
            f"a cycle in the last {span * 1e9:g} ns lies {100 * worst:.3g}% from their mean, "
            f"more than {100 * tolerance:g}%")
    return mean


def freq_settle(t, v, t_enable, span=60e-9, tolerance=1e-3, level=0.0):
    """Time from enable to the last moment the cycle frequency lies over tolerance from its final value."""
    t, v = _pair(t, v)
    t_mid, freqs = cycle_frequencies(t, v, level)
    final = final_frequency(t_mid, freqs, t[-1], span, tolerance)
    error = np.abs(freqs / final - 1)

    # Interpolate between the last cycle outside and the next one
    outside = np.flatnonzero(error > tolerance)
    if len(outside) == 0:
        moment = t_mid[0]
    else:
        k = int(outside[-1])
        moment = t_mid[k] + (error[k] - tolerance) * (t_mid[k + 1] - t_mid[k]) / (error[k] - error[k + 1])
    if moment < t_enable:
        raise MeasureError(
            f"the frequency settles at {moment * 1e9:g} ns, before the enable at {t_enable * 1e9:g} ns")
    return moment - t_enable
