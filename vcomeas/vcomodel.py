"""Fit of the VCO's Verilog-A model to transistor runs, and runs of the compiled model."""
import json
import os
import subprocess
import time
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from .wave import (LEVEL_DRIFT_PER_S, MeasureError, column, envelope, frequency, level_drift,
                   read_wrdata)

ROOT = Path(__file__).resolve().parent.parent
CODES = range(8)
FIT_LEVELS = [0.3, 0.6, 0.8, 1.0, 1.2, 1.5]
CHECK_LEVEL = 0.9
# The counter runs with vfine held here, where the bands' fine ranges are centred in frequency
# over the five corners (0.65 V at ss_hot to 0.82 V at ff_cold on the settled curves). It is a
# transistor level of the run and a check point of the model, never a fit point.
CAL_LEVEL = 0.7

# Each band is a base frequency plus tanh steps of one width at fixed centres, 0.2 V apart from
# the bottom of the fine range to past the top varactor section's step, with heights that may not
# be negative, so no band can turn back. Over the five corners of the extracted core the compiled
# model holds every transistor level of the model bench within 0.05%.
STEP_LEVELS = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3]
STEP_WIDTH = 0.15
MIN_LEVELS = 5

# Six levels leave the base and six heights one unknown short, and a plain fit put all of the
# rise from 0.3 to 0.6 V into one step, 0.47% off a 0.1 V transistor sweep at 0.4 V (band 7,
# ss_cold). A small penalty on the difference of neighbouring heights, in percent of the band's
# mean frequency, picks the smoothest gain among the fits: 0.07% off the same sweep.
SMOOTHING = 1e-3

# the transistor run steps vfine through the fit levels with the calibration and check levels in
# their places. The first level holds the start-up, 0.6 V (after the 0.3 V step) 60 ns and 0.7 V
# (after 0.1 V where the gain is highest) 50 ns; at 40 ns the last 10 ns of 0.7 V drifted up to
# 0.039% and of 0.9 V 0.044% (band 6, ff_hot), against 0.05% allowed. 1.2 and 1.5 V, where the
# gain is a quarter of its peak, hold 40 ns.
RUN_LEVELS = sorted(FIT_LEVELS + [CAL_LEVEL, CHECK_LEVEL])
HOLD_NS = [120.0, 60.0, 50.0, 45.0, 45.0, 45.0, 40.0, 40.0]
WINDOW_NS = 15.0

# settings the kit's models need in ngspice, as signoff gives its own decks
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"


class FitError(MeasureError):
    """Transistor points that no model should be fitted to."""


# FIT


def steps(vfine, centres=STEP_LEVELS, width=STEP_WIDTH):
    """0-to-1 tanh steps, one column a centre, one row a fine voltage."""
    v = np.atleast_1d(np.asarray(vfine, dtype=float))
    return 0.5 * (1.0 + np.tanh((v[:, None] - np.asarray(centres, dtype=float)[None, :]) / width))


def fit_band(levels, freqs_hz, centres=STEP_LEVELS, width=STEP_WIDTH, smoothing=SMOOTHING):
    """Base frequency and step heights in Hz, by non-negative least squares.

    The frequency must rise at every level, or the band map is not a VCO's.
    """
    levels = np.asarray(levels, dtype=float)
    freqs = np.asarray(freqs_hz, dtype=float)
    if levels.shape != freqs.shape or levels.ndim != 1:
        raise FitError(f"fit: {levels.size} levels against {freqs.size} frequencies")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(freqs))):
        raise FitError("fit: a level or frequency is not finite")
    distinct = np.unique(levels)
    if len(distinct) < MIN_LEVELS:
        raise FitError(f"fit: {len(distinct)} distinct levels, the step model needs at least {MIN_LEVELS}")
    if len(distinct) != len(levels):
        raise FitError("fit: a level appears twice")
    ordered = np.argsort(levels)
    rises = np.diff(freqs[ordered])
    if np.any(rises <= 0):
        at = levels[ordered][1:][rises <= 0]
        raise FitError(f"fit: frequency does not rise at {', '.join(f'{v:g} V' for v in at)}")

    # solved in percent of the band's mean frequency, so the penalty weighs every band alike
    unit = float(np.mean(freqs)) / 100.0
    count = len(centres)
    basis = np.hstack([np.ones((levels.size, 1)), steps(levels, centres, width)])
    penalty = np.zeros((count - 1, count + 1))
    for index in range(count - 1):
        penalty[index, index + 1:index + 3] = [-1.0, 1.0]
    system = np.vstack([basis, np.sqrt(smoothing) * penalty])
    target = np.concatenate([freqs / unit, np.zeros(count - 1)])
    solution, _ = nnls(system, target)
    return {"base_hz": float(solution[0] * unit), "heights_hz": [float(h * unit) for h in solution[1:]]}


def band_frequency(band, vfine, centres=STEP_LEVELS, width=STEP_WIDTH):
    """Frequency in Hz of one fitted band, a scalar or an array as vfine is."""
    f = band["base_hz"] + steps(vfine, centres, width) @ np.asarray(band["heights_hz"], dtype=float)
    return f if np.ndim(vfine) else float(f[0])


def fit_frequency(fit, code, vfine):
    """Frequency in Hz of code `code` of a whole fit, at the fit's own step centres and width."""
    band = next(band for band in fit["bands"] if band["code"] == code)
    return band_frequency(band, vfine, fit["steps_v"], fit["width_v"])


def run_frequency(fit, band, level):
    """The transistors' frequency in Hz of one band of a fit at a level of its run; a level that
    the run did not hold raises."""
    for run_level, f in zip(fit["run_levels"], band["run_hz"]):
        if abs(run_level - level) < 1e-9:
            return float(f)
    raise FitError(f"the run holds no level at {level:g} V")


def fit_bands(points, netlist, corner):
    """Model fit of every band from {code: {"levels", "freqs_hz", "amp_v"}}.

    The codes must be 0 to 7, and the bands must rise with the code at the check level: a band
    map out of order is a fault of the circuit, not something to fit.
    """
    if sorted(points) != list(CODES):
        raise FitError(f"fit: codes {sorted(points)}, expected 0 to 7")
    bands = []
    for code in CODES:
        point = points[code]
        amp = float(point["amp_v"])
        if not (np.isfinite(amp) and amp > 0):
            raise FitError(f"fit: band {code} amplitude {amp} V")
        bands.append({"code": code, **fit_band(point["levels"], point["freqs_hz"]), "amp_v": amp})
    check_order([band_frequency(band, CHECK_LEVEL) for band in bands])
    return {"netlist": netlist, "corner": corner, "steps_v": list(STEP_LEVELS), "width_v": STEP_WIDTH,
            "bands": bands}


def check_order(centres_hz, first_code=0):
    """Band centre frequencies, from first_code on, must rise with the code."""
    for index in range(1, len(centres_hz)):
        code = first_code + index
        if not centres_hz[index] > centres_hz[index - 1]:
            raise FitError(f"band order: code {code} ({centres_hz[index] / 1e6:.1f} MHz) is not above "
                           f"code {code - 1} ({centres_hz[index - 1] / 1e6:.1f} MHz)")


def model_card(fit, name="vcomod"):
    """The .model line of vco_model with the fitted parameters."""
    words = [f".model {name} vco_model vwidth={fit['width_v']:.6g}"]
    words += [f"vstep{index}={v:.6g}" for index, v in enumerate(fit["steps_v"], start=1)]
    for band in fit["bands"]:
        code = band["code"]
        words.append(f"f0_{code}={band['base_hz']:.10g}")
        words += [f"h{index}_{code}={h:.10g}" for index, h in enumerate(band["heights_hz"], start=1)]
        words.append(f"amp_{code}={band['amp_v']:.6g}")
    return "\n+ ".join(words)


def save(fit, path):
    Path(path).write_text(json.dumps(fit, indent=1) + "\n")


def load(path):
    return json.loads(Path(path).read_text())


# TRANSISTOR RUNS


def level_window(index):
    """Last WINDOW_NS of run level `index`, in seconds."""
    end = sum(HOLD_NS[:index + 1]) * 1e-9
    return end - WINDOW_NS * 1e-9, end


def fine_pwl():
    """vfine steps through RUN_LEVELS with 0.5 ns ramps."""
    points = [(0.0, RUN_LEVELS[0])]
    for index, level in enumerate(RUN_LEVELS[1:]):
        start = sum(HOLD_NS[:index + 1])
        points += [(start, RUN_LEVELS[index]), (start + 0.5, level)]
    points.append((sum(HOLD_NS), RUN_LEVELS[-1]))
    return " ".join(f"{t:g}n {v:g}" for t, v in points)


def kit_cell(name, workdir):
    """One standard cell's subcircuit out of the kit's SPICE library, written into workdir."""
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise MeasureError(f"standard cells: {error}") from None
    start = text.find(f".subckt {name} ")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise MeasureError(f"standard cells: no subcircuit {name} in {library}")
    path = Path(workdir) / f"{name}.spice"
    path.write_text(text[start:end] + ".ends\n")
    return path


def transistor_deck(code, header, netlist, cells):
    bits = [(code >> bit) & 1 for bit in range(3)]
    stop = sum(HOLD_NS)
    return f"""* model fit: band {code}, vfine stepped through {' '.join(f'{v:g}' for v in RUN_LEVELS)} V
.include {header}
.include {netlist}
.include {cells}
.include {ROOT}/spice/vco.spice
.include {ROOT}/benches/fixture.spice

* CONTROLS
Ven ens 0 {{vdd}}
Ren ens en 1k
Vb0 b0s 0 {{{bits[0]}*vdd}}
Rb0 b0s band0 1k
Vb1 b1s 0 {{{bits[1]}*vdd}}
Rb1 b1s band1 1k
Vb2 b2s 0 {{{bits[2]}*vdd}}
Rb2 b2s band2 1k
* levels held {' '.join(f'{hold:g}' for hold in HOLD_NS)} ns, the first for the start-up
Vf vfs 0 pwl({fine_pwl()})
Rf vfs vfine 1k

* KICK
Ikick xdut.tp xdut.tn pulse(0 20u 0.2n 0.1n 0.1n 1n 1)

.control
set wr_singlescale
set wr_vecnames
optran 0 1 1 100n 10u 0
save v(xdut.tp) v(xdut.tn)
tran 60p {stop:g}n
wrdata band_{code}.txt v(xdut.tp) v(xdut.tn)
quit
.endc
.end
"""


def start_ngspice(deck, workdir, name):
    """Start one deck in batch mode in workdir; finish_ngspice waits for it."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=workdir, stdout=out,
                                   stderr=subprocess.STDOUT)
    return {"process": process, "path": path, "log": log, "started": time.monotonic()}


def finish_ngspice(run, timeout_s=3600):
    """Wait for a started run; a failed run, a time-out or a missing output raises."""
    left = max(1.0, timeout_s - (time.monotonic() - run["started"]))
    try:
        returncode = run["process"].wait(timeout=left)
    except subprocess.TimeoutExpired:
        run["process"].kill()
        run["process"].wait()
        raise MeasureError(f"ngspice {run['path']} took over {timeout_s:g} s") from None
    text = run["log"].read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().startswith("Error")]
    if returncode != 0 or "simulation(s) aborted" in text or errors:
        tail = "\n".join(text.splitlines()[-15:])
        raise MeasureError(f"ngspice {run['path']} failed (exit {returncode}):\n{tail}")
    return text


def run_ngspice(deck, workdir, name, timeout_s=3600):
    """Run one deck in batch mode in workdir; a failed run or a missing output raises."""
    return finish_ngspice(start_ngspice(deck, workdir, name), timeout_s)


def idle_cpus():
    """Logical CPUs that no runnable process holds at this instant (/proc/loadavg's fourth field)."""
    try:
        runnable = int(Path("/proc/loadavg").read_text().split()[3].split("/")[0])
    except (OSError, IndexError, ValueError):
        return 0
    # the process that reads the file counts itself
    return len(os.sched_getaffinity(0)) - (runnable - 1)


def band_points(data):
    """Frequency and drift (wave.level_drift, in percent) at every run level, and the tank's mean
    differential amplitude over the fit levels."""
    t = data["time"]
    tank = column(data, "v(xdut.tp)") - column(data, "v(xdut.tn)")
    freqs, drifts, amps = {}, {}, []
    for index, level in enumerate(RUN_LEVELS):
        start, stop = level_window(index)
        freqs[level] = frequency(t, tank, 0.0, start, stop)
        drifts[level] = level_drift(t, tank, stop)
        if level in FIT_LEVELS:
            amps.append(float(np.mean(envelope(t, tank, start, stop)[1])))
    return freqs, drifts, float(np.mean(amps))


def run_transistors(workdir, header, netlist, codes=CODES, report=print, timeout_s=3600):
    """Every band through the transistor netlist, one ngspice run a band.

    The runs are independent decks, so they are started side by side while the machine has
    idle CPUs, and one at a time when it has none; the result does not depend on how many ran
    together. Returns {code: {"levels", "freqs_hz", "amp_v", "check_hz", "run_hz", "drift_pct"}}.
    """
    Path(workdir).mkdir(parents=True, exist_ok=True)
    cells = kit_cell("sky130_fd_sc_hd__dfxbp_1", workdir)
    waiting, running, points = list(codes), {}, {}
    try:
        while waiting or running:
            while waiting and (not running or idle_cpus() > 0):
                code = waiting.pop(0)
                running[code] = start_ngspice(transistor_deck(code, header, netlist, cells),
                                              workdir, f"band_{code}")
                # a new run must be on a CPU before the next look at the idle ones
                time.sleep(2.0)
            for code in [code for code, run in running.items() if run["process"].poll() is not None]:
                finish_ngspice(running.pop(code), timeout_s)
                freqs, drifts, amp = band_points(read_wrdata(Path(workdir) / f"band_{code}.txt"))
                points[code] = {"levels": FIT_LEVELS, "freqs_hz": [freqs[v] for v in FIT_LEVELS],
                                "amp_v": amp, "check_hz": freqs[CHECK_LEVEL],
                                "run_hz": [freqs[v] for v in RUN_LEVELS],
                                "drift_pct": [drifts[v] for v in RUN_LEVELS]}
            overdue = [code for code, run in running.items() if time.monotonic() - run["started"] > timeout_s]
            if overdue:
                raise MeasureError(f"ngspice band_{overdue[0]} took over {timeout_s:g} s")
            time.sleep(1.0)
    finally:
        for run in running.values():
            run["process"].kill()
            run["process"].wait()

    for code in codes:
        freqs = dict(zip(RUN_LEVELS, points[code]["run_hz"]))
        report(f"band {code}: " + " ".join(f"{freqs[v] / 1e6:.2f}" for v in RUN_LEVELS)
               + f" MHz at {' '.join(f'{v:g}' for v in RUN_LEVELS)} V, amplitude {points[code]['amp_v']:.3f} V")
        report(f"band {code} drift over the last {LEVEL_DRIFT_PER_S * 1e9:g} ns of each level: "
               + " ".join(f"{d:+.3f}" for d in points[code]["drift_pct"]) + " %")
    return points


def netlist_kind(netlist):
    """Which netlist the core came from, as the cells file says; an unreadable file raises."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cells of the run: {error}") from None
    if "extracted by Magic" in text:
        return "extracted core"
    return "schematic"


def documented_order(points):
    """Transistor codes sorted by their frequency at the check level, lowest first."""
    return sorted(points, key=lambda code: points[code]["check_hz"])


def fit_corner(workdir, report=print, in_band_order=False):
    """Transistor runs and fit at the corner that signoff sets in the environment.

    By default a band map out of order is refused. With in_band_order the model takes the
    bands in the documented order, frequency rising with the code, so that code k
    of the model is the k-th band however the circuit decodes its pins; each band's check_hz stays
    that of the transistors at the same code, against which the model is then held.
    """
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set; run the bench through signoff")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    points = run_transistors(workdir, header, netlist, report=report)
    order = documented_order(points) if in_band_order else list(CODES)
    if order != list(CODES):
        report("band order: the transistor codes in rising frequency are "
               + " ".join(map(str, order)) + "; the model keeps the documented order")
    fit = fit_bands({code: points[source] for code, source in enumerate(order)},
                    netlist_kind(netlist), os.environ["SIGNOFF_CORNER"])
    fit["run_levels"] = RUN_LEVELS
    for band in fit["bands"]:
        for key in ("check_hz", "run_hz", "drift_pct"):
            band[key] = points[band["code"]][key]
    return fit


# MODEL RUNS


def compile_model(workdir):
    """model/vco.va compiled by OpenVAF into workdir; returns the OSDI file."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    osdi = workdir / "vco.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "vco.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.exists():
        raise MeasureError(f"openvaf failed (exit {result.returncode}): {result.stderr.strip()}")
    return osdi


def model_deck(fit, osdi, vfine, vdd, codes=CODES, stop_ns=100.0):
    """One model instance a code, each on its own band pins, vfine through 1 kOhm."""
    lines = [f"* model at vfine = {vfine:g} V, codes {' '.join(str(c) for c in codes)}",
             "Vdd vdd 0 {:g}".format(vdd),
             f"Vf vfs 0 {vfine:g}", "Rf vfs vfine 1k"]
    for code in codes:
        for bit in range(3):
            level = vdd if (code >> bit) & 1 else 0.0
            lines.append(f"Vb{bit}_{code} b{bit}_{code} 0 {level:g}")
        lines.append(f"Nvco{code} outp{code} outn{code} vfine b0_{code} b1_{code} b2_{code} vdd 0 vcomod")
    lines.append(model_card(fit))
    fastest = max(fit_frequency(fit, code, vfine) for code in CODES)
    step = 1.0 / (40.0 * fastest)
    saved = " ".join(f"v(outp{c}) v(outn{c})" for c in codes)
    lines += [".control", f"pre_osdi {osdi}", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.4g} {stop_ns:g}n 0 {step:.4g}",
              f"wrdata model.txt {saved}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_model(fit, workdir, vfine=CHECK_LEVEL, vdd=1.8, codes=CODES, stop_ns=100.0, osdi=None):
    """Frequency and differential amplitude of the compiled model at one fine voltage, by code.

    The model is compiled into workdir unless a compiled one is given.
    """
    if osdi is None:
        osdi = compile_model(workdir)
    run_ngspice(model_deck(fit, osdi, vfine, vdd, codes, stop_ns), workdir, "model")
    data = read_wrdata(Path(workdir) / "model.txt")
    t = data["time"]
    start = t[-1] / 2
    result = {}
    for code in codes:
        diff = column(data, f"v(outp{code})") - column(data, f"v(outn{code})")
        amp = float(np.mean(envelope(t, diff, start)[1]))
        result[code] = (frequency(t, diff, 0.0, start), amp)
    return result
