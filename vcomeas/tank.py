"""Small-signal tank figures from .ac and .noise data across the two tank nodes."""
import numpy as np

from .wave import MeasureError


def zero_reactance(freq, impedance, near_hz):
    """Frequency and resistance where the reactance crosses zero, the crossing nearest near_hz."""
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    reactance = impedance.imag
    turns = np.flatnonzero(np.sign(reactance[:-1]) * np.sign(reactance[1:]) < 0)
    if not len(turns):
        raise MeasureError("the reactance never crosses zero in the swept band")
    index = int(turns[np.argmin(abs(freq[turns] - near_hz))])
    share = reactance[index] / (reactance[index] - reactance[index + 1])
    f_zero = freq[index] + share * (freq[index + 1] - freq[index])
    resistance = impedance.real[index] + share * (impedance.real[index + 1] - impedance.real[index])
    return f_zero, resistance


def tank_admittance(impedance, gm):
    """The tank's own admittance: the measured one with the pair's -gm/2 taken back out."""
    return 1 / np.asarray(impedance, dtype=complex) + gm / 2


def pair_margin(freq, impedance, gm, near_hz):
    """Small-signal gm/2 of the cross-coupled pair over the tank's own differential loss."""
    _, resistance = zero_reactance(freq, impedance, near_hz)
    loss = 1 / resistance + gm / 2
    if loss <= 0:
        raise MeasureError("no tank loss is left once gm/2 is added back")
    return gm / 2 / loss


def tank_q(freq, admittance, near_hz):
    """Resonance, conductance and Q = f dB/df / (2 G) of a tank admittance."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    f_res, resistance = zero_reactance(freq, 1 / admittance, near_hz)
    conductance = 1 / resistance
    if conductance <= 0:
        raise MeasureError("the tank conductance at resonance is not positive")
    slope = np.gradient(admittance.imag, freq)
    q = abs(f_res * np.interp(f_res, freq, slope)) / (2 * conductance)
    return f_res, conductance, q


def leeson_dbc(noise_current, conductance, amplitude, f0, q, offset):
    """Leeson: L = (i_n R / V0)^2 (f0 / (2 Q offset))^2, in dBc/Hz.

    noise_current is the single-sided current noise density across the tank (A per root Hz),
    conductance the tank's own differential loss and amplitude the differential peak.
    """
    for name, value in (("noise current", noise_current), ("conductance", conductance),
                        ("amplitude", amplitude), ("f0", f0), ("Q", q), ("offset", offset)):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} must be positive, got {value}")
    ratio = (noise_current / conductance / amplitude) ** 2 * (f0 / (2 * q * offset)) ** 2
    return 10 * np.log10(ratio)


def without_parts(total, parts):
    """Noise density left once uncorrelated parts are taken out: sqrt(total^2 - sum of parts^2)."""
    total = float(total)
    parts = np.asarray(parts, dtype=float)
    if not np.isfinite(total) or total <= 0:
        raise MeasureError(f"total noise density must be positive, got {total}")
    if parts.ndim != 1 or len(parts) == 0:
        raise MeasureError("no noise parts to take out")
    if not np.all(np.isfinite(parts)) or np.any(parts < 0):
        raise MeasureError(f"noise parts must be finite and not negative, got {parts.tolist()}")
    left = total ** 2 - float(np.sum(parts ** 2))
    if left < -1e-9 * total ** 2:
        raise MeasureError(f"noise parts ({np.sqrt(np.sum(parts ** 2)):.4g}) exceed the total ({total:.4g})")
    return float(np.sqrt(max(left, 0.0)))
