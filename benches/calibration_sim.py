import contextlib
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vcomeas import vcomodel
from vcomeas.wave import MeasureError

WRAPPER = ROOT / "benches" / "calibration_top.sv"
LOGIC = ROOT / "rtl" / "band_cal.sv"

TARGETS_MHZ = [398, 412, 427, 443, 460]
# a sweep over more targets names them here, comma-separated
TARGETS_ENV = "CALIBRATION_TARGETS_MHZ"
VDD = 1.8
# vfine held at the calibration voltage, a transistor level of the fit's runs that is never fitted
VFINE = vcomodel.CAL_LEVEL
REF_PERIOD = 62.5e-9
RESET_RELEASE = 4 * REF_PERIOD
STOP = 22.5e-6  # reset, 2 synchroniser cycles and 8 codes of 40 cycles end near 20.4 us
READ = STOP - 2e-9  # ngspice finds no value at exactly the stop time
STEPS_PER_PERIOD = 20
BIT_LOW = 0.1 * VDD
BIT_HIGH = 0.9 * VDD

# A code is accepted if it is the closest to the target by its model frequency at the calibration
# voltage, and again by the transistors' frequency there at the same code, so that the code kept
# around the model also serves the circuit. Where the two closest codes' distances differ by less
# than 2 MHz (the count's 1 MHz resolution plus one count), either code is accepted. The fail flag
# must stay low, since every target lies within the band map.
TIE_MHZ = 2.0


class BenchError(Exception):
    pass


def setting(name):
    if name not in os.environ:
        raise BenchError(f"{name} is not set; run the bench through signoff, or set it by hand")
    return os.environ[name]


def run_tool(command, workdir, log, refuse=()):
    """Run a tool in workdir with its output in log; a line of the log that holds one of the
    refuse strings stops the tool at once and fails the bench."""
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(command, cwd=workdir, stdout=stream, stderr=subprocess.STDOUT,
                                       env={**os.environ, "SPICE_USERINIT_DIR": str(workdir)})
        except OSError as error:
            raise BenchError(f"{command[0]} cannot be run ({error})") from None
        while refuse and process.poll() is None:
            time.sleep(0.2)
            text = Path(log).read_text(errors="replace")
            found = [line.strip() for line in text.splitlines() if any(word in line for word in refuse)]
            if found:
                process.kill()
                process.wait()
                raise BenchError(f"{command[0]} stopped: {found[0]} (see {log})")
        process.wait()
    if process.returncode != 0:
        raise BenchError(f"{command[0]} exited with {process.returncode}, see {log}")


# BAND MAP
def load_fit(workdir):
    source = os.environ.get("CALIBRATION_FIT_JSON")
    if source:
        try:
            fit = json.loads(Path(source).read_text())
        except (OSError, ValueError) as error:
            raise BenchError(f"fit {source} cannot be read ({error})") from None
        return fit, f"fit read from {source}"

    # The fit's own report goes to stderr, so only this bench's figure reaches signoff. The model
    # takes the bands in the documented order, as the model bench does, and each band keeps the
    # transistors' frequency at its own code.
    with contextlib.redirect_stdout(sys.stderr):
        fit = vcomodel.fit_corner(workdir, in_band_order=True)
    return fit, "fit from the transistor runs of this corner"


def check_fit(fit):
    try:
        centres = [float(value) for value in fit["steps_v"]]
        width = float(fit["width_v"])
        bands = sorted(fit["bands"], key=lambda band: band["code"])
        codes = [band["code"] for band in bands]
        bases = [float(band["base_hz"]) for band in bands]
        heights = [[float(value) for value in band["heights_hz"]] for band in bands]
        amps = [float(band["amp_v"]) for band in bands]
        circuit = [vcomodel.run_frequency(fit, band, VFINE) / 1e6 for band in bands]
    except (KeyError, TypeError, ValueError, vcomodel.FitError) as error:
        raise BenchError(f"the fit is malformed ({error!r})") from None
    if codes != list(range(8)):
        raise BenchError(f"the fit holds codes {codes}, not 0 to 7")
    if len(centres) != 6 or not all(math.isfinite(value) for value in centres):
        raise BenchError(f"the fit's step centres are {centres}, not six finite voltages")
    if not (math.isfinite(width) and width > 0):
        raise BenchError(f"the fit's step width is {width} V")
    for code, (base, values, amp) in enumerate(zip(bases, heights, amps)):
        if not (math.isfinite(base) and base > 0):
            raise BenchError(f"band {code} has a base frequency of {base} Hz")
        if len(values) != len(centres) or not all(math.isfinite(value) and value >= 0 for value in values):
            raise BenchError(f"band {code} has step heights {values}, not six finite heights of at least 0")
        if not (math.isfinite(amp) and amp > 0):
            raise BenchError(f"band {code} has amplitude {amp} V")
        if not (math.isfinite(circuit[code]) and circuit[code] > 0):
            raise BenchError(f"band {code} has a transistor frequency of {circuit[code]} MHz")
    return [vcomodel.fit_frequency(fit, code, VFINE) / 1e6 for code in range(8)], circuit


def expected_codes(frequencies_mhz, target):
    distance = sorted((abs(frequency - target), code) for code, frequency in enumerate(frequencies_mhz))
    accepted = [distance[0][1]]
    if distance[1][0] - distance[0][0] < TIE_MHZ:
        accepted.append(distance[1][1])
    return sorted(accepted)


# BUILD
# ngspice lowercases sim_args, so the compiled logic is named by a lower-case path relative to the
# run folder, where ngspice runs. A co-simulation that loads nothing reports its port counts as
# n/0 and then waits on a lock for ever, so those lines stop the run.
COSIM_FAILED = ("mismatched XSPICE/co-simulator", "Unable to open input file")


def compile_logic(workdir):
    if not LOGIC.is_file():
        raise BenchError(f"no calibration RTL at {LOGIC}")
    vvp = workdir / "calibration"
    run_tool(["iverilog", "-g2012", "-o", str(vvp), str(WRAPPER), str(LOGIC)], workdir,
             workdir / "iverilog.log")
    if not vvp.is_file():
        raise BenchError(f"iverilog wrote no {vvp}")
    return vvp


# DECK
def target_sources(target):
    lines = []
    for bit in range(10):
        level = "high" if target >> bit & 1 else "low"
        lines.append(f"atarget{bit} target{bit} {level}")
    return "\n".join(lines)


def deck(target, osdi, vvp, card, step_max):
    ref_high = REF_PERIOD / 2 - 1e-9
    target_bits = " ".join(f"target{bit}" for bit in reversed(range(10)))
    return f"""* band calibration around vco_model, target {target} MHz
vdd vdd 0 {VDD}
vfine_set fine_source 0 {VFINE}
rfine fine_source vfine 10k

Nvco outp outn vfine band0 band1 band2 vdd 0 vcomod
{card}

* VCO CLOCK
avco [%vd(outp outn)] [vco_clk] slicer_vco
.model slicer_vco adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p

* REFERENCE CLOCK AND RESET
vref ref_source 0 pulse(0 {VDD} 10n 1n 1n {ref_high:.6g} {REF_PERIOD:.6g})
rref ref_source ref_pin 50
cref ref_pin 0 50f
vrst rst_source 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 1e-9:.6g} {VDD})
rrst rst_source rst_pin 50
crst rst_pin 0 50f
apins [ref_pin rst_pin] [ref_clk rst_n] slicer_pin
.model slicer_pin adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=10p fall_delay=10p

* TARGET CODE
{target_sources(target)}
.model high d_pullup load=1f
.model low d_pulldown load=1f

* CALIBRATION LOGIC
adut [rst_n ref_clk vco_clk {target_bits}] [fail_d done_d band2_d band1_d band0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=50p

* BAND DRIVERS
adac [fail_d done_d band2_d band1_d band0_d] [fail done band2_out band1_out band0_out] driver
.model driver dac_bridge out_low=0 out_high={VDD} out_undef={VDD / 2} input_load=1f t_rise=200p t_fall=200p
rband0 band0_out band0 1k
cband0 band0 0 100f
rband1 band1_out band1 1k
cband1 band1 0 100f
rband2 band2_out band2 1k
cband2 band2 0 100f

.control
pre_osdi {osdi}
set num_threads=1
set norefvalue
save v(fail) v(done) v(band0) v(band1) v(band2)
tran 1n {STOP:.6g} 0 {step_max:.4g}
meas tran fail_end find v(fail) at={READ:.6g}
meas tran done_end find v(done) at={READ:.6g}
meas tran band0_end find v(band0) at={READ:.6g}
meas tran band1_end find v(band1) at={READ:.6g}
meas tran band2_end find v(band2) at={READ:.6g}
meas tran done_at when v(done)={VDD / 2} rise=1
.endc
.end
"""


# RUNS
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)
NEEDED = ["fail_end", "done_end", "band0_end", "band1_end", "band2_end"]


def simulate(workdir, target, osdi, vvp, card, step_max):
    path = workdir / f"calibration_{target}.sp"
    log = workdir / f"calibration_{target}.log"
    path.write_text(deck(target, osdi, vvp, card, step_max))
    run_tool(["ngspice", "-b", str(path)], workdir, log, refuse=COSIM_FAILED)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")
              and "done_at" not in line]
    if errors:
        raise BenchError(f"ngspice reported errors for target {target} MHz: {errors[0]} (see {log})")
    if "No. of Data Rows" not in text:
        raise BenchError(f"no transient for target {target} MHz (see {log})")
    values = {}
    for name, value in MEASURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    missing = [name for name in NEEDED if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"target {target} MHz: no {', '.join(missing)} in {log}")
    return values


def logic_level(volts):
    if volts >= BIT_HIGH:
        return 1
    if volts <= BIT_LOW:
        return 0
    return None


def main():
    workdir = Path(setting("SIGNOFF_DIR")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "unset")

    fit, source = load_fit(workdir)
    frequencies, circuit = check_fit(fit)
    card = vcomodel.model_card(fit)
    step_max = 1 / (max(frequencies) * 1e6 * STEPS_PER_PERIOD)
    band_list = ", ".join(f"{frequency:.1f}" for frequency in frequencies)
    print(f"model: {fit.get('netlist', 'unknown')} netlist at {fit.get('corner', 'unknown')}, "
          f"{source}, signoff corner {corner}")
    print(f"model frequency at {VFINE} V for codes 0 to 7: {band_list} MHz")
    print(f"transistor frequency at {VFINE} V for codes 0 to 7: "
          f"{', '.join(f'{frequency:.1f}' for frequency in circuit)} MHz")
    print(f"each run: {STOP * 1e6:g} us transient, step at most {step_max * 1e12:.0f} ps, "
          f"reset released at {RESET_RELEASE * 1e9:g} ns")

    osdi = vcomodel.compile_model(workdir)
    vvp = compile_logic(workdir)

    targets = TARGETS_MHZ
    if os.environ.get(TARGETS_ENV):
        try:
            targets = [int(word) for word in os.environ[TARGETS_ENV].split(",")]
        except ValueError:
            raise BenchError(f"{TARGETS_ENV} must list whole MHz, not {os.environ[TARGETS_ENV]!r}") from None
        print(f"targets from {TARGETS_ENV}: {', '.join(map(str, targets))} MHz")

    failures = 0
    for target in targets:
        started = time.monotonic()
        values = simulate(workdir, target, osdi, vvp, card, step_max)
        seconds = time.monotonic() - started

        accepted = expected_codes(frequencies, target)
        on_circuit = expected_codes(circuit, target)
        done = logic_level(values["done_end"])
        fail = logic_level(values["fail_end"])
        bits = [logic_level(values[f"band{bit}_end"]) for bit in range(3)]
        chosen = None if None in bits else bits[0] + 2 * bits[1] + 4 * bits[2]
        passed = done == 1 and fail == 0 and chosen in accepted and chosen in on_circuit

        state = "done high" if done == 1 else "done not high"
        if "done_at" in values:
            state += f" after {values['done_at'] * 1e6:.2f} us"
        state += {0: ", fail low", 1: ", fail HIGH"}.get(fail, ", fail undefined")
        picked = ("band pins undefined" if chosen is None
                  else f"chose code {chosen} ({frequencies[chosen]:.1f} MHz)")
        wanted = " or ".join(f"{code} ({frequencies[code]:.1f} MHz)" for code in accepted)
        wanted_circuit = " or ".join(f"{code} ({circuit[code]:.1f} MHz)" for code in on_circuit)
        print(f"target {target} MHz: {state}, {picked}, expected code {wanted} on the model and "
              f"{wanted_circuit} on the transistors, {'pass' if passed else 'FAIL'} "
              f"(ngspice {seconds:.1f} s)")
        failures += not passed

    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        sys.exit(f"calibration_sim: {error}")
