#!/usr/bin/env python3
"""Figures of the VCO benches from the waveforms that their decks write."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from vcomeas import tank
from vcomeas import tuning as tune
from vcomeas.wave import (MeasureError, average, clock_settle, column, duty_cycle, edge_ratio,
                          envelope, frequency, frequency_ratio, read_wrdata, swing_pct, t90,
                          window)


def setting(name):
    """A run setting that signoff passes in the environment; a post without it must not guess."""
    if name not in os.environ:
        sys.exit(f"post: {name} is not set; run the bench through signoff, or set it by hand")
    return os.environ[name]


RUN = Path(setting("SIGNOFF_DIR"))
VDD = float(setting("SIGNOFF_VDD"))
TEMP = float(setting("SIGNOFF_TEMP"))
THERMAL_VOLTAGE_27C = 0.02587
FINE_LEVELS = [0.3, 0.6, 0.8, 1.0, 1.2, 1.5]
LEVEL_NS = 25.0
SETTLE_NS = 40.0


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def load(name):
    return read_wrdata(RUN / name)


# FUNCTION
def function():
    """Divide ratio from the periods of both clocks; a clock with under three edges in the window
    is counted instead, so a dead oscillator still gives a figure that fails the row."""
    data = load("function.txt")
    t = data["time"]
    start = t[-1] - 150e-9
    level = VDD / 2
    for side in ("p", "n"):
        out, divided = column(data, f"v(out{side})"), column(data, f"v(q{side})")
        try:
            ratio = frequency_ratio(t, out, divided, start=start, level=level)
        except MeasureError as error:
            print(f"outputs out{side} and q{side} counted, not timed: {error}")
            ratio = edge_ratio(t, out, divided, level, start=start)
        figure("div_ratio", ratio, 6)
    for side in ("p", "n"):
        out = column(data, f"v(out{side})")
        try:
            figure("swing_pct", swing_pct(t, out, VDD, start=start))
        except MeasureError as error:
            # a stuck output swings by its whole excursion in the window, which is near zero
            print(f"out{side} swing taken over the window, not per cycle: {error}")
            _, held = window(t, out, start)
            figure("swing_pct", (held.max() - held.min()) / VDD * 100)
    try:
        figure("f_mhz", frequency(t, column(data, "v(outp)"), level, start=start) / 1e6)
    except MeasureError as error:
        print(f"no output frequency: {error}")
    figure("idd_ma", -average(t, column(data, "i(vdd)"), start=start) * 1e3)


# TUNING
def level_window(index):
    """Last 15 ns of fine level `index`, in seconds."""
    end = (SETTLE_NS + LEVEL_NS * (index + 1)) * 1e-9
    return end - 15e-9, end


def tank_margin(code, f_hz):
    gm = float(column(read_wrdata(RUN / f"op_{code}.txt", scale=None, rows_needed=1), "gm7")[0])
    response = read_wrdata(RUN / f"ac_{code}.txt", scale="frequency")
    impedance = column(response, "zr") + 1j * column(response, "zi")
    return tank.pair_margin(response["frequency"], impedance, gm, f_hz)


def tuning():
    bands = []
    for code in range(8):
        data = load(f"tuning_{code}.txt")
        t = data["time"]
        tp, tn = column(data, "v(xdut.tp)"), column(data, "v(xdut.tn)")
        outp, outn = column(data, "v(outp)"), column(data, "v(outn)")
        freqs, duties = [], []
        for index, level in enumerate(FINE_LEVELS):
            start, stop = level_window(index)
            freqs.append(frequency(t, tp - tn, 0.0, start, stop) / 1e6)
            if level in (FINE_LEVELS[0], FINE_LEVELS[-1]):
                duties += [duty_cycle(t, out, VDD / 2, start, stop) for out in (outp, outn)]
        sweep_start = level_window(0)[0]
        bands.append({
            "freqs": freqs,
            "duties": duties,
            "idd": -average(t, column(data, "i(vdd)"), sweep_start) * 1e3,
            "cm": average(t, (tp + tn) / 2, sweep_start),
            "m5": max(abs(tp - column(data, "v(xdut.xcore.xind.gp)"))[t >= sweep_start]) * 1e3,
            "margin": tank_margin(code, freqs[0] * 1e6),
        })

    edges = [f for band in bands for f in (band["freqs"][0], band["freqs"][-1])]
    figure("f_low_mhz", min(edges))
    figure("f_high_mhz", max(edges))
    figure("reversals", sum(tune.reversals(FINE_LEVELS, b["freqs"]) for b in bands))
    for low, high in zip(bands, bands[1:]):
        figure("overlap_pct", tune.overlap_pct(tune.fine_range(low["freqs"]),
                                                 tune.fine_range(high["freqs"])))
    centre = FINE_LEVELS.index(0.8), FINE_LEVELS.index(1.0)
    for band in bands:
        figure("kvco_mhz_per_v", tune.fine_gain(0.8, band["freqs"][centre[0]],
                                                  1.0, band["freqs"][centre[1]]))
    for band in bands:
        for duty in band["duties"]:
            figure("duty_pct", duty)
    for band in bands:
        figure("idd_ma", band["idd"])

    # printed only
    for code, band in enumerate(bands):
        print(f"band {code}: " + " ".join(f"{f:.1f}" for f in band["freqs"]) + " MHz")
    for band in bands:
        figure("tank_cm_v", band["cm"])
    for band in bands:
        figure("swing_m5_mv", band["m5"])
    for band in bands:
        figure("gm_margin", band["margin"])
    floor = float(column(read_wrdata(RUN / "op_0.txt", scale=None, rows_needed=1), "floor")[0])
    figure("ctrl_margin_mv", (floor - 4 * THERMAL_VOLTAGE_27C * (273.15 + TEMP) / 300.15) * 1e3)


# STARTUP
ENABLE_S = 20.15e-9


def startup():
    for run in (0, 1):
        data = load(f"startup_{run}.txt")
        t = data["time"]
        tank = column(data, "v(xdut.tp)") - column(data, "v(xdut.tn)")
        figure("t90_ns", t90(t, tank, ENABLE_S) * 1e9)
        outp, outn = column(data, "v(outp)"), column(data, "v(outn)")
        figure("clock_ns", clock_settle(t, outp, outn, VDD / 2, ENABLE_S) * 1e9)


# MISMATCH
def mismatch():
    data = load("mismatch_band4.txt")
    t = data["time"]
    tank = column(data, "v(xdut.tp)") - column(data, "v(xdut.tn)")
    figure("f_mhz", frequency(t, tank, 0.0, start=t[-1] - 60e-9) / 1e6, 6)
    data = load("mismatch_band7.txt")
    t = data["time"]
    for name in ("v(outp)", "v(outn)"):
        figure("duty_pct", duty_cycle(t, column(data, name), VDD / 2, start=t[-1] - 60e-9))


# PUSHING
def pushing():
    for run in range(3):
        freqs = []
        for side in (0, 1):
            data = load(f"pushing_{run}_{side}.txt")
            t = data["time"]
            tank = column(data, "v(xdut.tp)") - column(data, "v(xdut.tn)")
            freqs.append(frequency(t, tank, 0.0, start=t[-1] - 50e-9) / 1e6)
        figure("pushing_mhz_per_v", abs(freqs[1] - freqs[0]) / 0.1)


# PHASE NOISE
BOLTZMANN = 1.380649e-23


def phase_noise():
    """Leeson estimate at 1 MHz offset; ngspice has no periodic noise analysis.

    The tank's R and Q come from the .ac admittance with the pair's -gm/2 added back, the
    current noise from .noise of the whole IP across the tank, and the amplitude and
    frequency from a short transient.
    """
    gm = float(column(read_wrdata(RUN / "pn_op.txt", scale=None, rows_needed=1), "gm7")[0])
    response = read_wrdata(RUN / "pn_ac.txt", scale="frequency")
    admittance = tank.tank_admittance(column(response, "zr") + 1j * column(response, "zi"), gm)

    data = load("pn_tran.txt")
    t = data["time"]
    swing = column(data, "v(xdut.tp)") - column(data, "v(xdut.tn)")
    f0 = frequency(t, swing, 0.0, start=t[-1] - 60e-9)
    amplitude = float(np.mean(envelope(t, swing, start=t[-1] - 60e-9)[1]))

    _, conductance, q = tank.tank_q(response["frequency"], admittance, f0)
    noise = read_wrdata(RUN / "pn_noise.txt", scale="frequency")
    current = float(np.interp(f0, noise["frequency"], column(noise, "inoise")))

    figure("pn_1mhz_dbc_hz", tank.leeson_dbc(current, conductance, amplitude, f0, q, 1e6))
    figure("tank_q", q)
    figure("tank_r_diff_kohm", 1e-3 / conductance)
    figure("noise_current_pa_rthz", current * 1e12)
    figure("noise_factor", current ** 2 / conductance / (4 * BOLTZMANN * (273.15 + TEMP)))
    figure("amplitude_diff_mv", amplitude * 1e3)
    figure("f0_mhz", f0 / 1e6)


def main():
    benches = {"function": function, "tuning": tuning, "startup": startup, "mismatch": mismatch,
               "pushing": pushing, "phase_noise": phase_noise}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: post.py {'|'.join(benches)}")
    try:
        benches[sys.argv[1]]()
    except MeasureError as error:
        sys.exit(f"post {sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
