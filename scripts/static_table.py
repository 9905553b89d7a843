#!/usr/bin/env python3
"""Engineering note of the static tuning run, with the tuning and model benches held to it."""
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vcomeas import tuning as tune
from vcomeas import vcomodel
from vcomeas.vcomodel import netlist_kind
from vcomeas.wave import MeasureError

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CODES = (0, 4, 7)
LEVELS = ("0.3", "0.4", "0.5", "0.6", "0.7", "0.8", "0.9", "1.0", "1.1", "1.2", "1.3", "1.4", "1.5")
CENTRE = ("0.8", "1.0")
# the model bench's transistor levels that are never fitted: the check level and the calibration voltage
MODEL_LEVELS = ((vcomodel.CHECK_LEVEL, "check level"), (vcomodel.CAL_LEVEL, "calibration voltage"))
# the usable fine range ends where the local gain falls under this share of its peak
USABLE_SHARE = 0.1
TUNING_BANDS = 8
GAIN_BUDGET_PCT = 3.0
FREQUENCY_BUDGET_PCT = 0.1
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class TableError(Exception):
    pass


# STATIC RUN


def load_static(folder):
    """{corner: record} from the static.json of every corner under FOLDER/spec/static."""
    base = Path(folder) / "spec" / "static"
    if not base.is_dir():
        raise TableError(f"no static run in {base}")
    found = {path.name for path in base.iterdir() if path.is_dir()}
    unknown = found - set(CORNERS)
    if unknown:
        raise TableError(f"{base}: corner folders {', '.join(sorted(unknown))} are not among {', '.join(CORNERS)}")
    runs = {}
    for corner in [name for name in CORNERS if name in found]:
        path = base / corner / "static.json"
        try:
            record = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise TableError(f"{path}: {error}") from None
        if record.get("corner") != corner:
            raise TableError(f"{path}: written at corner {record.get('corner')}, found under {corner}")
        for code in CODES:
            for level in LEVELS:
                try:
                    point = record["points"][str(code)][level]
                    float(point["f_mhz"]), float(point["drift_pct"])
                except (KeyError, TypeError, ValueError):
                    raise TableError(f"{path}: no figures for band {code} at {level} V") from None
        runs[corner] = record
    if not runs:
        raise TableError(f"{base}: no corner folders")
    return runs


def frequency(record, code, level):
    return float(record["points"][str(code)][level]["f_mhz"])


def local_gains(record, code):
    """Midpoint level and MHz/V between each pair of adjacent levels."""
    gains = []
    for low, high in zip(LEVELS, LEVELS[1:]):
        gain = tune.fine_gain(float(low), frequency(record, code, low), float(high), frequency(record, code, high))
        gains.append((0.5 * (float(low) + float(high)), gain))
    return gains


def usable_range(record, code):
    """Peak local gain, the midpoint where it lies, and the fine voltage above which the local
    gain stays under USABLE_SHARE of the peak, interpolated between midpoints."""
    gains = local_gains(record, code)
    peak_at, peak = max(gains, key=lambda point: point[1])
    floor = USABLE_SHARE * peak
    top = gains[-1][0]
    for (v0, g0), (v1, g1) in zip(gains, gains[1:]):
        if v0 >= peak_at and g0 >= floor > g1:
            top = v0 + (g0 - floor) / (g0 - g1) * (v1 - v0)
            break
    return peak, peak_at, top


def centre_gain(record, code):
    low, high = CENTRE
    return tune.fine_gain(float(low), frequency(record, code, low), float(high), frequency(record, code, high))


def single(values, what):
    distinct = sorted(set(values))
    if len(distinct) != 1:
        raise TableError(f"the corners disagree on {what} ({', '.join(map(str, distinct))})")
    return distinct[0]


# BENCH RUNS


def bench_folder(folder, bench, corner):
    path = Path(folder) / "spec" / bench / corner
    if not path.is_dir():
        raise TableError(f"no {bench} run at {corner} in {path}")
    return path


def bench_netlist(path):
    try:
        return netlist_kind(path / "cells.spice")
    except MeasureError as error:
        raise TableError(f"{path}: {error}") from None


def tuning_centre_gains(folder, corner):
    """kvco_mhz_per_v of every band, in band order, and the netlist, from one corner's tuning bench."""
    path = bench_folder(folder, "tuning", corner)
    logs = sorted(path.glob("*.log"))
    if not logs:
        raise TableError(f"no log in {path}")
    values = [float(m.group(2)) for log in logs for line in log.read_text(errors="replace").splitlines()
              if (m := FIGURE.match(line)) and m.group(1).split(".")[-1] == "kvco_mhz_per_v"]
    if len(values) != TUNING_BANDS:
        raise TableError(f"{path}: {len(values)} kvco_mhz_per_v figures, expected {TUNING_BANDS}")
    return values, bench_netlist(path)


def model_check_points(folder, corner, level):
    """Transistor frequency at a level of the model bench's run, in MHz by code, from one
    corner's model fit."""
    path = bench_folder(folder, "model", corner) / "model_fit.json"
    try:
        fit = json.loads(path.read_text())
        points = {int(band["code"]): vcomodel.run_frequency(fit, band, level) / 1e6 for band in fit["bands"]}
    except (OSError, ValueError, KeyError, TypeError, MeasureError) as error:
        raise TableError(f"{path}: {error}") from None
    missing = [code for code in CODES if code not in points]
    if missing:
        raise TableError(f"{path}: no check point for band {', '.join(map(str, missing))}")
    return points, fit.get("netlist", "netlist not recorded")


def percent(bench, static, digits):
    # adding zero turns a rounded -0.0 into 0.0
    return round(100.0 * (bench - static) / static, digits) + 0.0


# NOTE


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def words(items):
    items = [str(item) for item in items]
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else items[0]


def verdict(value, budget):
    return "within" if abs(value) <= budget else "outside"


def outcome(rows, what, unit):
    """One sentence on the rows of a comparison table, naming every point outside its budget."""
    misses = [row for row in rows if row[-1] == "outside"]
    if not misses:
        return f"Every {what} is within the budget."
    points = [f"band {row[1]} at {row[0]} ({row[3]} against {row[2]} {unit}, {row[4]}%)" for row in misses]
    count = "One" if len(misses) == 1 else f"{len(misses)} of {len(rows)}"
    return f"{count} {what}{'' if len(misses) == 1 else 's'} {'is' if len(misses) == 1 else 'are'} outside the budget: {words(points)}."


def comparison(runs, tuning, model):
    if tuning is None and model is None:
        return ["## Agreement with the benches", "",
                "The tuning and model benches were not compared in this note, since no run of "
                "either was given to it."]
    lines = ["## Agreement with the benches", ""]
    if tuning is not None:
        rows, netlists = [], set()
        for corner, record in runs.items():
            gains, netlist = tuning_centre_gains(tuning, corner)
            netlists.add(netlist)
            for code in CODES:
                static = centre_gain(record, code)
                error = percent(gains[code], static, 2)
                rows.append([corner, str(code), f"{static:.2f}", f"{gains[code]:.2f}", f"{error:+.2f}",
                             verdict(error, GAIN_BUDGET_PCT)])
        lines += [f"The tuning bench's centre gain (0.8 to 1.0 V, read {tuning}, "
                  f"{', '.join(sorted(netlists))}) is held to the static "
                  f"centre gain within {GAIN_BUDGET_PCT:g}%.", "",
                  table(["Corner", "Band", "Static (MHz/V)", "Tuning bench (MHz/V)", "Difference (%)", "Budget"], rows), "",
                  outcome(rows, "centre gain", "MHz/V"), ""]
    else:
        lines += ["The tuning bench was not compared in this note, since no run of it was given.", ""]
    if model is not None:
        rows, netlists = [], set()
        for level, _ in MODEL_LEVELS:
            for corner, record in runs.items():
                points, netlist = model_check_points(model, corner, level)
                netlists.add(netlist)
                for code in CODES:
                    static = frequency(record, code, f"{level:.1f}")
                    error = percent(points[code], static, 3)
                    rows.append([f"{corner}, {level:g} V", str(code), f"{static:.3f}", f"{points[code]:.3f}",
                                 f"{error:+.3f}", verdict(error, FREQUENCY_BUDGET_PCT)])
        named = " and ".join(f"{level:g} V (its {what})" for level, what in MODEL_LEVELS)
        lines += [f"The model bench's transistor points at {named}, read {model} "
                  f"({', '.join(sorted(netlists))}), are held to the static frequency at the same "
                  f"level within {FREQUENCY_BUDGET_PCT:g}%.", "",
                  table(["Corner, level", "Band", "Static (MHz)", "Model bench (MHz)", "Difference (%)", "Budget"], rows), "",
                  outcome(rows, "transistor point", "MHz"), ""]
    else:
        lines += ["The model bench was not compared in this note, since no run of it was given.", ""]
    return lines


def note(runs, static_folder, command, tuning, model):
    revision = single([record["revision"] for record in runs.values()], "the tree's revision")
    uncommitted = any(record["uncommitted"] for record in runs.values())
    netlist = single([record["netlist"] for record in runs.values()], "the netlist")
    if netlist != "extracted core":
        raise TableError(f"the static run simulated the {netlist}; this note covers the extracted core only")
    first = next(iter(runs.values()))
    settings = {key: single([record[key] for record in runs.values()], key)
                for key in ("window_ns", "drift_span_ns", "drift_limit_pct", "envelope_tolerance")}
    records = single([round(point["record_ns"]) for record in runs.values()
                      for band in record["points"].values() for point in band.values()], "the record length")
    corners = list(runs)

    drifts = [(abs(point["drift_pct"]), point["drift_pct"], corner, code, level)
              for corner, record in runs.items() for code, band in record["points"].items()
              for level, point in band.items()]
    largest = max(drifts)

    lines = ["# Static tuning run", "",
             f"Bands {words(CODES)} were run at vfine {words(LEVELS)} V on the extracted core "
             "(vco_core from its layout with extracted capacitance, the other blocks from their schematics). "
             "Each level starts from its own operating point. vfine is held at that DC value, the operating "
             "point is solved with the transient fallback off, and a transient of "
             f"{records} ns follows from that point with the tuning bench's 1 ns, 20 uA differential kick "
             "across the tank. Every level therefore sees the varactor bias network at its settled value. "
             "The tuning and model benches step vfine through one record, so they are held to this run.", "",
             f"The frequency is read from v(xdut.tp) - v(xdut.tn) over the last {settings['window_ns']:g} ns. "
             "The drift is the slope of a least-squares line through the cycle-by-cycle frequencies over the "
             f"last {settings['drift_span_ns']:g} ns, given as the change over 10 ns in percent. A fit is used "
             "because single periods carry the time step's jitter of a few hundred ppm, which hides a slow drift "
             "when two 10 ns windows are compared. A level is read only if its drift stays within "
             f"{settings['drift_limit_pct']:g}% per 10 ns and its envelope moves by under "
             f"{100 * settings['envelope_tolerance']:g}% over the same span; otherwise the run fails.", "",
             "## Run", "",
             f"- Command: `{command}`",
             f"- Tree: {revision}" + (" with uncommitted changes" if uncommitted else ""),
             f"- Corners: {words(corners)}",
             f"- Run folders: {static_folder}/spec/static/CORNER", "",
             "## Frequency", "",
             "Frequencies are in MHz.", ""]
    rows = [[corner, str(code)] + [f"{frequency(record, code, level):.3f}" for level in LEVELS]
            for code in CODES for corner, record in runs.items()]
    lines += [table(["Corner", "Band"] + [f"{level} V" for level in LEVELS], rows), ""]

    lines += ["## Fine gain", "",
              "The local gain is taken between adjacent levels and the centre gain from 0.8 to 1.0 V, "
              "all in MHz/V.", ""]
    spans = [f"{low} to {high} V" for low, high in zip(LEVELS, LEVELS[1:])]
    rows = [[corner, str(code)] + [f"{gain:.2f}" for _, gain in local_gains(record, code)]
            + [f"{centre_gain(record, code):.2f}"] for code in CODES for corner, record in runs.items()]
    lines += [table(["Corner", "Band"] + spans + ["Centre"], rows), ""]

    lines += ["## Usable fine range", "",
              f"The usable range ends where the local gain falls under {USABLE_SHARE:g} of its peak, "
              "interpolated between the midpoints of adjacent levels; the frequency between that "
              "voltage and 1.5 V is the share of the band's frequency at 1.5 V that lies above it, "
              "interpolated between levels.", ""]
    rows = []
    for code in CODES:
        for corner, record in runs.items():
            peak, peak_at, top = usable_range(record, code)
            volts = [float(level) for level in LEVELS]
            freqs = [frequency(record, code, level) for level in LEVELS]
            above = 100.0 * (freqs[-1] - float(np.interp(top, volts, freqs))) / freqs[-1]
            rows.append([corner, str(code), f"{peak:.1f}", f"{peak_at:.2f}", f"0.3 to {top:.2f}", f"{above:.2f}"])
    lines += [table(["Corner", "Band", "Peak gain (MHz/V)", "At (V)", "Usable range (V)",
                     "Frequency above it (%)"], rows), ""]

    lines += ["## Settling", "",
              f"The largest drift is {largest[1]:+.5f}% per 10 ns (band {largest[3]} at {largest[4]} V, "
              f"{largest[2]}). The largest drift at each corner is listed below.", ""]
    rows = []
    for corner, record in runs.items():
        worst = max((abs(point["drift_pct"]), point["drift_pct"], code, level)
                    for code, band in record["points"].items() for level, point in band.items())
        amplitudes = [point["amplitude_v"] for band in record["points"].values() for point in band.values()]
        rows.append([corner, f"{worst[1]:+.5f}", f"band {worst[2]} at {worst[3]} V",
                     f"{min(amplitudes):.3f} to {max(amplitudes):.3f}"])
    lines += [table(["Corner", "Largest drift (% per 10 ns)", "Where", "Differential amplitude (V)"], rows), ""]

    lines += comparison(runs, tuning, model)
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("static", help="folder given to signoff sim --out for the static run")
    parser.add_argument("--command", required=True, help="the command that made the static run")
    parser.add_argument("--tuning", help="folder given to signoff sim --out for a tuning bench run")
    parser.add_argument("--model", help="folder given to signoff sim --out for a model bench run")
    parser.add_argument("--out", default="doc/static_tuning.md")
    args = parser.parse_args()
    try:
        runs = load_static(args.static)
        text = note(runs, args.static, args.command, args.tuning, args.model)
    except (TableError, MeasureError) as error:
        sys.exit(f"static table: {error}")
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
