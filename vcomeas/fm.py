"""Frequency modulation of the tank by noise on the varactor gates."""
import numpy as np

from .wave import MeasureError


def _finite(name, values, complex_ok=False):
    values = np.asarray(values, dtype=complex if complex_ok else float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError(f"{name}: no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} must be finite, got {values.tolist()}")
    return values


def value_at(freq, values, f_hz):
    """A complex .ac trace interpolated at f_hz, which must lie inside the sweep."""
    freq = _finite("frequency", freq)
    values = _finite("trace", values, complex_ok=True)
    if len(freq) != len(values):
        raise MeasureError(f"{len(values)} values on {len(freq)} frequencies")
    if not freq[0] <= f_hz <= freq[-1]:
        raise MeasureError(f"{f_hz:.4g} Hz lies outside the sweep ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")
    return complex(np.interp(f_hz, freq, values.real) + 1j * np.interp(f_hz, freq, values.imag))


def embedded_step(replica_low, replica_high, replica_ratios, ip_ratios):
    """A replica section's admittance step as the IP's own section makes it.

    Only the varactor changes over the step, and the MIM carries it to the tank node scaled by
    the gate-to-tank voltage ratio at each end of the step. The IP's gate node carries wiring
    capacitance that the replica lacks, so the step is scaled by the IP's ratios over the
    replica's. Each ratios argument holds the ratio at the low and the high end.
    """
    replica_ratios = _finite("replica ratios", replica_ratios, complex_ok=True)
    ip_ratios = _finite("IP ratios", ip_ratios, complex_ok=True)
    if len(replica_ratios) != 2 or len(ip_ratios) != 2:
        raise MeasureError("a gate-to-tank ratio is needed at both ends of the step")
    if np.any(abs(replica_ratios) == 0):
        raise MeasureError("the replica's gate does not follow its tank node")
    step = _finite("replica admittance", [replica_high - replica_low], complex_ok=True)[0]
    return complex(step * np.prod(ip_ratios) / np.prod(replica_ratios))


def split_fine_gain(frequency_step, tank_step, section_steps, gate_well_steps, tolerance=0.03):
    """Each section's gain in Hz per volt of its own gate-to-well voltage, and the split's sum.

    frequency_step is the tank's shift over the fine step and tank_step the change of its
    differential capacitance at f0 over the same step. section_steps holds the capacitance step
    of every section from either tank node to ground, each of which adds a quarter of its own
    step to the differential capacitance. The sections' frequency shares must add up to the
    whole shift within the tolerance, or the replicas do not stand for the IP.
    """
    section_steps = _finite("section steps", section_steps)
    gate_well_steps = _finite("gate-to-well steps", gate_well_steps)
    if len(section_steps) != len(gate_well_steps):
        raise MeasureError(f"{len(section_steps)} section steps for {len(gate_well_steps)} gate-to-well steps")
    for name, value in (("frequency step", frequency_step), ("tank capacitance step", tank_step)):
        if not np.isfinite(value) or value == 0:
            raise MeasureError(f"{name} must be finite and not zero, got {value}")
    if np.any(gate_well_steps == 0):
        raise MeasureError("a section's gate-to-well voltage did not move over the step")
    shares = frequency_step * section_steps / 4 / tank_step
    total = float(np.sum(shares) / frequency_step)
    if abs(total - 1) > tolerance:
        raise MeasureError(f"the sections' shares add up to {100 * total:.4g}% of the fine gain")
    return shares / gate_well_steps, total


def tap_noise_dbc(gains, densities, offset):
    """Phase noise at offset from gate noise summed as fully correlated.

    The amplitude sum of |K_k| v_k gives the single-sided frequency noise density in Hz per
    root Hz, and L = S_f / (2 offset^2).
    """
    gains = _finite("gains", gains)
    densities = _finite("noise densities", densities)
    if len(gains) != len(densities):
        raise MeasureError(f"{len(gains)} gains for {len(densities)} noise densities")
    if np.any(densities < 0):
        raise MeasureError(f"noise densities must not be negative, got {densities.tolist()}")
    if not np.isfinite(offset) or offset <= 0:
        raise MeasureError(f"offset must be positive, got {offset}")
    frequency_noise = float(np.sum(abs(gains) * densities))
    if frequency_noise <= 0:
        raise MeasureError("the gates carry no frequency noise")
    return float(10 * np.log10(frequency_noise ** 2 / (2 * offset ** 2)))


def power_sum_dbc(levels):
    """Uncorrelated noise levels in dBc/Hz added as powers."""
    levels = _finite("levels", levels)
    return float(10 * np.log10(np.sum(10 ** (levels / 10))))
