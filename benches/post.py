#!/usr/bin/env python3
"""Figures of the VCO benches from the waveforms that their decks write."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from vcomeas import bias, fm, tank
from vcomeas import tuning as tune
from vcomeas.wave import (LEVEL_DRIFT_PER_S, MeasureError, average, clock_settle, column,
                          duty_cycle, edge_ratio, envelope, freq_settle, frequency,
                          frequency_ratio, level_drift, read_wrdata, swing_pct, t90, window)


def setting(name):
    """A run setting that signoff passes in the environment; a post without it must not guess."""
    if name not in os.environ:
        sys.exit(f"post: {name} is not set; run the bench through signoff, or set it by hand")
    return os.environ[name]


RUN = Path(setting("SIGNOFF_DIR"))
VDD = float(setting("SIGNOFF_VDD"))
TEMP = float(setting("SIGNOFF_TEMP"))
OP_SHIFT_LIMIT_V = 1e-3
FINE_LEVELS = [0.3, 0.6, 0.8, 1.0, 1.2, 1.5]
LEVEL_END_NS = [120.0, 180.0, 240.0, 285.0, 330.0, 375.0]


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
    end = LEVEL_END_NS[index] * 1e-9
    return end - 15e-9, end


def in_ip(name):
    return name.startswith("xdut.")


def converged(first, later, what, counts=in_ip):
    """Print how far a later operating point lies from the first converged one; stop above 1 mV.

    Only the IP's nodes count, since the divider flip-flops of the fixture latch either way.
    """
    points = [{name: value for name, value in bias.read_operating_point(RUN / path).items()
               if counts(name)} for path in (first, later)]
    shift, node = bias.largest_shift(*points)
    figure("op_shift_mv", shift * 1e3)
    if shift > OP_SHIFT_LIMIT_V:
        raise MeasureError(f"{what}: the operating point lies {shift * 1e3:.3g} mV from the first converged one at {node}")


def pair_gm(point, what):
    """gm of the cross-coupled pair at its balanced point."""
    gm = point["gm7"]
    if not gm > 0:
        raise MeasureError(f"{what}: pair gm {gm:.4g} S")
    return gm


def margins(point):
    """Headroom of the ladder sinks and of the pair's tail at one operating point."""
    control = bias.headroom({"XMsa": point["ra"], "XMsb": point["rb"]},
                            {"XMsa": point["sat_sa"], "XMsb": point["sat_sb"]})
    tail = bias.headroom({"tail": point["s7"]}, {"tail": point["sat_t"]})
    return control, tail


def driver_margin(point):
    """Headroom of the varactor bias source over the tap stack."""
    return bias.headroom({"XMpv": point["drv"]}, {"XMpv": point["sat_v"]})


def band_point(code):
    """Headroom and pair gm at one band's operating point; the ac run must have kept that point."""
    point = bias.read_operating_point(RUN / f"op_{code}.txt", voltages_only=False)
    converged(f"opall_{code}.txt", f"acop_{code}.txt", f"band {code}, .ac")
    return (*margins(point), driver_margin(point), pair_gm(point, f"band {code}"))


def tank_margin(code, gm, f_hz):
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
        freqs, duties, drifts = [], [], []
        for index, level in enumerate(FINE_LEVELS):
            start, stop = level_window(index)
            freqs.append(frequency(t, tp - tn, 0.0, start, stop) / 1e6)
            drifts.append(level_drift(t, tp - tn, stop))
            if level in (FINE_LEVELS[0], FINE_LEVELS[-1]):
                duties += [duty_cycle(t, out, VDD / 2, start, stop) for out in (outp, outn)]
        sweep_start = level_window(0)[0]
        control, tail, driver, gm = band_point(code)
        bands.append({
            "freqs": freqs,
            "drifts": drifts,
            "duties": duties,
            "idd": -average(t, column(data, "i(vdd)"), sweep_start) * 1e3,
            "cm": average(t, (tp + tn) / 2, sweep_start),
            "m5": max(abs(tp - column(data, "v(xdut.xcore.xind_gp)"))[t >= sweep_start]) * 1e3,
            "margin": tank_margin(code, gm, freqs[0] * 1e6),
            "control": control,
            "tail": tail,
            "driver": driver,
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
    for code, band in enumerate(bands):
        print(f"band {code} drift over the last {LEVEL_DRIFT_PER_S * 1e9:g} ns of each level: "
              + " ".join(f"{d:+.3f}" for d in band["drifts"]) + " %")
    for band in bands:
        figure("drift_max_pct", max(abs(d) for d in band["drifts"]))
    for band in bands:
        figure("tank_cm_v", band["cm"])
    for band in bands:
        figure("swing_m5_mv", band["m5"])
    for band in bands:
        figure("gm_margin", band["margin"])
    for band in bands:
        figure("ctrl_margin_mv", band["control"][0] * 1e3)
    for band in bands:
        figure("tail_margin_mv", band["tail"][0] * 1e3)
    for band in bands:
        figure("varactor_bias_margin_mv", band["driver"][0] * 1e3)
    for code, band in enumerate(bands):
        print(f"band {code}: control headroom set by {band['control'][1]}, tail by {band['tail'][1]}")


# STARTUP
ENABLE_S = 20.15e-9


def startup():
    """t90, the clock and the frequency settling are rows. A run whose record cannot decide the
    frequency settling says why instead of giving a number, so that row has no figure for it and
    fails, while t90 and the clock are still judged."""
    for run in (0, 1):
        data = load(f"startup_{run}.txt")
        t = data["time"]
        tank = column(data, "v(xdut.tp)") - column(data, "v(xdut.tn)")
        figure("t90_ns", t90(t, tank, ENABLE_S) * 1e9)
        outp, outn = column(data, "v(outp)"), column(data, "v(outn)")
        figure("clock_ns", clock_settle(t, outp, outn, VDD / 2, ENABLE_S) * 1e9)
        try:
            figure("freq_settle_ns", freq_settle(t, tank, ENABLE_S) * 1e9)
        except MeasureError as error:
            print(f"run {run}: freq_settle_ns not decided in {t[-1] * 1e9:.0f} ns: {error}")


# MISMATCH
BAND7_S = 120e-9


def mismatch():
    """Band 4 over the 60 ns before the ramp to band 7, band 7 over the last 60 ns."""
    data = load("mismatch.txt")
    t = data["time"]
    tank = column(data, "v(xdut.tp)") - column(data, "v(xdut.tn)")
    figure("f_mhz", frequency(t, tank, 0.0, BAND7_S - 60e-9, BAND7_S) / 1e6, 6)
    for name in ("v(outp)", "v(outn)"):
        figure("duty_pct", duty_cycle(t, column(data, name), VDD / 2, start=t[-1] - 60e-9))


# PUSHING
def pushing():
    rails = bias.read_operating_point(RUN / "pushing_rails.txt")
    supplies = rails["rail_low"], rails["rail_high"]
    print(f"supply stepped from {supplies[0]:.4g} to {supplies[1]:.4g} V")
    for run in range(3):
        freqs = []
        for side in (0, 1):
            data = load(f"pushing_{run}_{side}.txt")
            t = data["time"]
            swing = column(data, "v(xdut.tp)") - column(data, "v(xdut.tn)")
            freqs.append(frequency(t, swing, 0.0, start=t[-1] - 50e-9) / 1e6)
        figure("pushing_mhz_per_v", tune.pushing(supplies[0], freqs[0], supplies[1], freqs[1]))


# PHASE NOISE
BOLTZMANN = 1.380649e-23
PHASE_NOISE_CODE = 4
# the kit's res_high_po is a head and a body resistor inside its subcircuit
POLY_PART = re.compile(r"^onoise_r\.xdut\..*\.(rhead|rbody)$", re.IGNORECASE)
OFFSET_HZ = 1e6
SECTIONS = "abcde"
GATE = "xdut.xcore.xvar_gate{side}{section}"


def phase_noise():
    """Leeson estimate at 1 MHz offset; ngspice has no periodic noise analysis.

    The tank's R and Q come from the .ac admittance with the pair's -gm/2 added back, the
    current noise from .noise of the whole IP across the tank, and the amplitude and
    frequency from a short transient. The poly resistors' share of the noise at f0 is taken
    from the noise run's per-device parts, and the estimate is printed with and without it.
    The varactor taps' low-frequency noise moves the frequency, which a noise run at f0 misses,
    so that FM term is added as a power to the Leeson figure.
    """
    point = bias.read_operating_point(RUN / "pn_op.txt", voltages_only=False)
    gm = pair_gm(point, f"band {PHASE_NOISE_CODE}")
    converged("pn_opall.txt", "pn_acop.txt", ".ac")
    converged("pn_opall.txt", "pn_noiseop.txt", ".noise")
    response = read_wrdata(RUN / "pn_ac.txt", scale="frequency")
    admittance = tank.tank_admittance(column(response, "zr") + 1j * column(response, "zi"), gm)

    data = load("pn_tran.txt")
    t = data["time"]
    swing = column(data, "v(xdut.tp)") - column(data, "v(xdut.tn)")
    f0 = frequency(t, swing, 0.0, start=t[-1] - 60e-9)
    amplitude = float(np.mean(envelope(t, swing, start=t[-1] - 60e-9)[1]))

    _, conductance, q = tank.tank_q(response["frequency"], admittance, f0)
    noise = read_wrdata(RUN / "pn_noise.txt", scale="frequency")

    def at_f0(values):
        return float(np.interp(f0, noise["frequency"], values))

    current = at_f0(column(noise, "inoise_spectrum"))
    total = at_f0(column(noise, "onoise_spectrum"))
    poly = [at_f0(values) for name, values in noise.items() if POLY_PART.match(name)]
    if not poly:
        raise MeasureError("the noise run lists no poly resistor parts")
    if not max(poly) > 0:
        raise MeasureError("the poly resistors make no noise in .noise, so the estimate would leave them out")
    current_no_poly = current * tank.without_parts(total, poly) / total
    print(f"{len(poly) // 2} poly resistors counted in the noise run")

    leeson = tank.leeson_dbc(current, conductance, amplitude, f0, q, OFFSET_HZ)
    taps = tap_fm_noise(f0)
    figure("pn_1mhz_dbc_hz", fm.power_sum_dbc([leeson, taps]))
    figure("pn_1mhz_leeson_dbc_hz", leeson)
    figure("pn_taps_1mhz_dbc_hz", taps)
    figure("pn_1mhz_no_poly_dbc_hz", tank.leeson_dbc(current_no_poly, conductance, amplitude, f0, q, OFFSET_HZ))
    figure("poly_noise_pct", 100 * (1 - (current_no_poly / current) ** 2))
    figure("tank_q", q)
    figure("tank_r_diff_kohm", 1e-3 / conductance)
    figure("noise_current_pa_rthz", current * 1e12)
    figure("noise_factor", current ** 2 / conductance / (4 * BOLTZMANN * (273.15 + TEMP)))
    figure("amplitude_diff_mv", amplitude * 1e3)
    figure("f0_mhz", f0 / 1e6)


def held_alike(point, pairs, what):
    """Every pair of nodes within the shift limit at one operating point."""
    for first, second in pairs:
        missing = [name for name in (first, second) if name not in point]
        if missing:
            raise MeasureError(f"{what}: the operating point lacks {', '.join(missing)}")
        if abs(point[first] - point[second]) > OP_SHIFT_LIMIT_V:
            raise MeasureError(f"{what}: {first} at {point[first]:.6g} V and {second} at {point[second]:.6g} V")


def gate_noise(gate):
    """Gate node noise at the offset, from that gate's own noise run."""
    converged("pn_opall.txt", f"pn_gateop_{gate}.txt", f"gate {gate} .noise")
    noise = read_wrdata(RUN / f"pn_gate_{gate}.txt", scale="frequency")
    freq = noise["frequency"]
    if not freq[0] <= OFFSET_HZ <= freq[-1]:
        raise MeasureError(f"gate {gate}: the noise run does not span {OFFSET_HZ:.4g} Hz")
    density = column(noise, "onoise_spectrum")
    if not np.all(density > 0):
        raise MeasureError(f"gate {gate}: the noise density is not positive")
    return float(np.exp(np.interp(np.log(OFFSET_HZ), np.log(freq), np.log(density))))


def tap_fm_noise(f_near):
    """Phase noise at the offset from every varactor gate's noise times its section's gain.

    The fine gain comes from the tank's zero-reactance shift over a 20 mV step of vfine, and is
    split among the sections by their capacitance steps, read on tp-side replicas and carried
    onto each IP gate by that gate's own gate-to-tank ratio. The tn sections use the tp
    replicas, so both tank nodes and all gates must sit at the same DC voltages as their tp
    counterparts.
    """
    converged("pn_opall_step.txt", "pn_acop_step.txt", "fine step .ac")
    points = [bias.read_operating_point(RUN / name) for name in ("pn_opall.txt", "pn_opall_step.txt")]
    for point in points:
        held_alike(point, [("xdut.tn", "xdut.tp"), ("reptp", "xdut.tp"), ("repvf", "vfine")]
                   + [(GATE.format(side="n", section=k), GATE.format(side="p", section=k)) for k in SECTIONS]
                   + [(f"repgate{k}", GATE.format(side="p", section=k)) for k in SECTIONS],
                   "replicas and tank sides")

    traces = [read_wrdata(RUN / name, scale="frequency") for name in ("pn_ac.txt", "pn_ac_step.txt")]
    freq = traces[0]["frequency"]
    if not np.array_equal(freq, traces[1]["frequency"]):
        raise MeasureError("the two .ac runs are not on the same frequencies")
    impedances = [column(trace, "zr") + 1j * column(trace, "zi") for trace in traces]
    f_low, f_high = (tank.zero_reactance(freq, impedance, f_near)[0] for impedance in impedances)
    fine_low, fine_high = (point["vfine"] for point in points)
    omega = 2 * np.pi * f_low
    tank_step = fm.value_at(freq, 1 / impedances[1] - 1 / impedances[0], f_low).imag / omega

    steps, gate_well, names = [], [], []
    replica_sum = 0.0
    for k in SECTIONS:
        low, high = (read_wrdata(RUN / name, scale="frequency") for name in (f"pn_rep_{k}.txt", f"pn_rep_step_{k}.txt"))
        for data in (low, high):
            if not np.array_equal(data["frequency"], freq):
                raise MeasureError(f"section {k}: the replica trace is not on the tank's frequencies")

        def at_f0(data, name):
            return fm.value_at(freq, column(data, f"{name}r") + 1j * column(data, f"{name}i"), f_low)

        replica = [at_f0(data, "rep_y") for data in (low, high)]
        replica_ratios = [at_f0(data, "rep_g") for data in (low, high)]
        if not replica[0].imag > 0:
            raise MeasureError(f"section {k}: the replica's capacitance is {replica[0].imag / omega:.4g} F")
        replica_sum += 2 * (replica[1] - replica[0]).imag / omega / 4
        for side in ("p", "n"):
            ip_ratios = [at_f0(data, f"t{side}_g") for data in (low, high)]
            steps.append(fm.embedded_step(*replica, replica_ratios, ip_ratios).imag / omega)
            gate = GATE.format(side=side, section=k)
            gate_well.append((points[1][gate] - fine_high) - (points[0][gate] - fine_low))
            names.append(f"{side}{k}")

    gains, split = fm.split_fine_gain(f_high - f_low, tank_step, steps, gate_well)
    noise = [gate_noise(name) for name in names]
    for name, gain, density in zip(names, gains, noise):
        print(f"gate {name}: {gain / 1e6:.4g} MHz/V, {density * 1e9:.4g} nV/rtHz, {abs(gain) * density:.4g} Hz/rtHz")
    figure("fine_gain_mhz_per_v", (f_high - f_low) / (fine_high - fine_low) / 1e6)
    figure("split_sum_pct", 100 * split, 6)
    print(f"replicas alone, without the IP's gate ratios, add up to {100 * replica_sum / tank_step:.4g}%")
    return fm.tap_noise_dbc(gains, noise, OFFSET_HZ)


# CORE MARGIN
CORE_CODES = (0, 7)


def core_margin():
    """Pair margin at the resonance of each band, the peak of the tank's impedance."""
    for run, code in enumerate(CORE_CODES):
        point = bias.read_operating_point(RUN / f"core_op_{run}.txt", voltages_only=False)
        gm = pair_gm(point, f"band {code}")
        converged(f"core_opall_{run}.txt", f"core_acop_{run}.txt", f"band {code}, .ac")
        response = read_wrdata(RUN / f"core_ac_{run}.txt", scale="frequency")
        impedance = column(response, "zr") + 1j * column(response, "zi")
        peak = response["frequency"][int(np.argmax(abs(impedance)))]
        figure("gm_margin", tank.pair_margin(response["frequency"], impedance, gm, peak))


# CORE HEADROOM
def core_headroom():
    """Tail margin of the drawn core at every band; the ladder sinks' margin is printed beside it."""
    for code in range(8):
        control, tail = margins(bias.read_operating_point(RUN / f"headroom_{code}.txt"))
        figure("tail_margin_mv", tail[0] * 1e3)
        print(f"band {code}: ladder sink margin {control[0] * 1e3:.1f} mV ({control[1]})")


# BUFFER LOOP
FLIP_FLOP_NETS = {"d", "q", "dp", "dn", "qp", "qn"}


def buffer_loop():
    """The buffer loop's .ac point, every node but the flip-flop loads' own."""
    converged("loop_opall.txt", "loop_acop.txt", ".ac",
              counts=lambda name: not name.startswith("xff") and name not in FLIP_FLOP_NETS)


def main():
    benches = {"function": function, "tuning": tuning, "startup": startup, "mismatch": mismatch,
               "pushing": pushing, "phase_noise": phase_noise, "core_margin": core_margin,
               "core_headroom": core_headroom, "buffer_loop": buffer_loop}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: post.py {'|'.join(benches)}")
    try:
        benches[sys.argv[1]]()
    except MeasureError as error:
        sys.exit(f"post {sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
