#!/usr/bin/env python3
"""Figures of the static tuning run, each fine level read from its own operating point."""
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vcomeas import tuning as tune
from vcomeas.vcomodel import netlist_kind
from vcomeas.wave import MeasureError, average, column, read_wrdata, settled_frequency

CODES = (0, 4, 7)
LEVELS = ("0.3", "0.4", "0.5", "0.6", "0.7", "0.8", "0.9", "1.0", "1.1", "1.2", "1.3", "1.4", "1.5")  # as the deck's foreach writes them
CENTRE = ("0.8", "1.0")
WINDOW_S = 50e-9
DRIFT_SPAN_S = 200e-9
DRIFT_LIMIT_PCT = 0.002
ENVELOPE_TOLERANCE = 0.01
VFINE_TOLERANCE_V = 2e-3


def setting(name):
    if not os.environ.get(name):
        sys.exit(f"static post: {name} is not set; run the bench through signoff")
    return os.environ[name]


def git(*words):
    result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def read_point(run, code, level):
    path = run / f"static_{code}_{level}.txt"
    data = read_wrdata(path)
    t = data["time"]
    held = average(t, column(data, "v(vfine)"), t[-1] - WINDOW_S)
    if abs(held - float(level)) > VFINE_TOLERANCE_V:
        raise MeasureError(f"{path}: vfine averages {held:.4f} V, not {level} V")
    tank = column(data, "v(xdut.tp)") - column(data, "v(xdut.tn)")
    try:
        point = settled_frequency(t, tank, 0.0, WINDOW_S, DRIFT_SPAN_S, DRIFT_LIMIT_PCT,
                                  ENVELOPE_TOLERANCE)
    except MeasureError as error:
        raise MeasureError(f"band {code} at {level} V ({path.name}): {error}") from None
    return {"f_mhz": point.frequency_hz / 1e6, "drift_pct": point.drift_pct,
            "amplitude_v": point.amplitude, "record_ns": t[-1] * 1e9}


def main():
    run = Path(setting("SIGNOFF_DIR"))
    corner = setting("SIGNOFF_CORNER")
    try:
        kind = netlist_kind(run / "cells.spice")
        points = {code: {level: read_point(run, code, level) for level in LEVELS} for code in CODES}
        revision = git("rev-parse", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no")
    except MeasureError as error:
        sys.exit(f"static post: {error}")

    print(f"static run at {corner} on the {kind}, tree {revision}"
          + (" with uncommitted changes" if changed else ""))
    for code in CODES:
        for level in LEVELS:
            point = points[code][level]
            print(f"band {code} at {level} V: {point['f_mhz']:.3f} MHz, drift {point['drift_pct']:+.5f}% "
                  f"per 10 ns, amplitude {point['amplitude_v']:.4f} V over {point['record_ns']:.0f} ns")
            print(f"f_mhz = {point['f_mhz']:.7g}")
            print(f"drift_pct = {point['drift_pct']:.3g}")

    # GAINS
    for code in CODES:
        band = points[code]
        for low, high in zip(LEVELS, LEVELS[1:]):
            gain = tune.fine_gain(float(low), band[low]["f_mhz"], float(high), band[high]["f_mhz"])
            print(f"band {code}, {low} to {high} V: {gain:.2f} MHz/V")
            print(f"gain_mhz_per_v = {gain:.4g}")
        centre = tune.fine_gain(float(CENTRE[0]), band[CENTRE[0]]["f_mhz"],
                                float(CENTRE[1]), band[CENTRE[1]]["f_mhz"])
        print(f"band {code} centre gain: {centre:.2f} MHz/V")
        print(f"kvco_mhz_per_v = {centre:.4g}")

    record = {"corner": corner, "netlist": kind, "revision": revision, "uncommitted": bool(changed),
              "window_ns": WINDOW_S * 1e9, "drift_span_ns": DRIFT_SPAN_S * 1e9,
              "drift_limit_pct": DRIFT_LIMIT_PCT, "envelope_tolerance": ENVELOPE_TOLERANCE,
              "points": {str(code): points[code] for code in CODES}}
    (run / "static.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
