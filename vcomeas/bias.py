"""Operating-point figures: device headroom and the shift between two solutions."""
from pathlib import Path

import numpy as np

from .wave import MeasureError


def headroom(nodes, saturations):
    """Least node voltage less its own device's saturation voltage, and that device.

    Both are dictionaries by device name, in volts, read from one operating point.
    """
    if not nodes:
        raise MeasureError("headroom: no devices")
    if set(nodes) != set(saturations):
        raise MeasureError(f"headroom: node voltages for {sorted(nodes)} but saturation voltages for {sorted(saturations)}")
    margins = {}
    for device, node in nodes.items():
        saturation = saturations[device]
        if not (np.isfinite(node) and np.isfinite(saturation)):
            raise MeasureError(f"headroom: {device} has node {node} V and saturation {saturation} V")
        if saturation <= 0:
            raise MeasureError(f"headroom: {device} reports a saturation voltage of {saturation} V")
        margins[device] = node - saturation
    device = min(margins, key=margins.get)
    return float(margins[device]), device


def read_operating_point(path, voltages_only=True):
    """Named values of one operating point written by wrdata with wr_singlescale and wr_vecnames.

    The first column is the plot's scale (the op plot's first vector, or a stray one) and is
    dropped. Branch currents are dropped too unless voltages_only is False.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    if len(lines) != 2:
        raise MeasureError(f"{path}: {max(len(lines) - 1, 0)} data rows, an operating point has exactly 1")
    names, fields = lines
    if len(names) != len(fields):
        raise MeasureError(f"{path}: {len(fields)} values under {len(names)} names")
    if len(names) < 2:
        raise MeasureError(f"{path}: no values after the scale column")

    point = {}
    for name, field in zip(names[1:], fields[1:]):
        try:
            value = float(field)
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise MeasureError(f"{path}: '{name}' holds '{field}', not a finite number")
        if name in point:
            raise MeasureError(f"{path}: '{name}' appears twice")
        if voltages_only and name.lower().endswith("#branch"):
            continue
        point[name] = value
    if not point:
        raise MeasureError(f"{path}: no node voltages")
    return point


def largest_shift(first, later):
    """Largest absolute difference from the first operating point over its names, and that name.

    The later point may hold more names (a noise run adds internal device nodes), never fewer.
    """
    if not first:
        raise MeasureError("operating-point shift: the first point is empty")
    missing = sorted(set(first) - set(later))
    if missing:
        raise MeasureError(f"operating-point shift: the later point lacks {len(missing)} name(s) ({', '.join(missing[:5])})")
    name = max(first, key=lambda key: abs(later[key] - first[key]))
    return float(abs(later[name] - first[name])), name
