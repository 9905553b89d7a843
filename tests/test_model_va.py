import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from vcomeas.wave import average, column, crossings, frequency, read_wrdata, window

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "vco.va"
VDD = 1.8
STOP = 200e-9
SETTLE = 20e-9
CENTRES = [0.25, 0.45, 0.7, 0.9, 1.15, 1.3]
WIDTH = 0.12

# Every band gets its own base and heights, so a wrong code shows as a wrong frequency
BASES = {code: 330e6 + 23e6 * code for code in range(8)}
HEIGHTS = {code: [3e6 + 0.5e6 * code, 9e6, 7e6 - 0.4e6 * code, 5e6, 2e6 + 0.3e6 * code, 0.1e6 * code]
           for code in range(8)}
AMPS = {code: 0.2 + 0.05 * code for code in range(8)}


def model_card():
    values = [f"vwidth={WIDTH:g}"] + [f"vstep{index}={v:g}" for index, v in enumerate(CENTRES, start=1)]
    for code in range(8):
        values.append(f"f0_{code}={BASES[code]:.6g}")
        values += [f"h{index}_{code}={h:.6g}" for index, h in enumerate(HEIGHTS[code], start=1)]
        values.append(f"amp_{code}={AMPS[code]:g}")
    return ".model vcomod vco_model\n" + "\n".join(f"+ {value}" for value in values)


def expected_frequency(code, vfine):
    steps = [0.5 * (1 + math.tanh((vfine - centre) / WIDTH)) for centre in CENTRES]
    return BASES[code] + sum(h * s for h, s in zip(HEIGHTS[code], steps))


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    target = tmp_path_factory.mktemp("model") / "vco.osdi"
    run = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    assert run.returncode == 0 and target.is_file(), run.stdout + run.stderr
    return target


def run_ngspice(tmp_path, name, text):
    """ngspice in batch mode on one deck in tmp_path; returns its log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / name
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                         env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    return run.returncode, run.stdout + run.stderr


def simulate(osdi, tmp_path, code, vfine):
    bits = [VDD if code >> bit & 1 else 0.0 for bit in range(3)]
    period = 1 / expected_frequency(code, vfine)
    returncode, log = run_ngspice(tmp_path, "model.sp", f"""* vco_model at code {code}, vfine {vfine} V
vdd vdd 0 {VDD}
vfine vfine 0 {vfine}
vband0 b0 0 {bits[0]}
vband1 b1 0 {bits[1]}
vband2 b2 0 {bits[2]}
Nvco outp outn vfine b0 b1 b2 vdd 0 vcomod
{model_card()}
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) i(vdd) i(vfine) i(vband0) i(vband1) i(vband2)
tran 10p {STOP:g} 0 {period / 200:.4g}
wrdata {tmp_path}/model.dat v(outp) v(outn) i(vdd) i(vfine) i(vband0) i(vband1) i(vband2)
.endc
.end
""")
    assert returncode == 0, log[-2000:]
    assert "rror" not in log, log[-2000:]
    return read_wrdata(tmp_path / "model.dat")


@pytest.mark.parametrize("code", [3, 6])
@pytest.mark.parametrize("vfine", [0.3, 0.9, 1.5])
def test_frequency_and_amplitude_follow_the_band_steps(osdi, tmp_path, code, vfine):
    data = simulate(osdi, tmp_path, code, vfine)
    t = column(data, "time")
    outp = column(data, "v(outp)")
    outn = column(data, "v(outn)")
    differential = outp - outn

    assert frequency(t, differential, level=0.0, start=SETTLE) == pytest.approx(
        expected_frequency(code, vfine), rel=1e-3)

    t_window, v_window = window(t, differential, SETTLE)
    assert v_window.max() == pytest.approx(AMPS[code], rel=1e-3)
    assert v_window.min() == pytest.approx(-AMPS[code], rel=1e-3)

    # Common mode at half the supply
    rises = crossings(t_window, v_window, 0.0, "rise")
    common = average(t, 0.5 * (outp + outn), rises[0], rises[-1])
    assert common == pytest.approx(VDD / 2, abs=1e-6)


def test_inputs_draw_no_current(osdi, tmp_path):
    data = simulate(osdi, tmp_path, 5, 0.9)
    for name in ("i(vdd)", "i(vfine)", "i(vband0)", "i(vband1)", "i(vband2)"):
        assert np.max(np.abs(column(data, name))) < 1e-15, name


def test_negative_step_height_is_refused(osdi, tmp_path):
    _, log = run_ngspice(tmp_path, "negative.sp", f"""* vco_model with a negative step height
vdd vdd 0 {VDD}
vfine vfine 0 0.9
vband b0 0 0
Nvco outp outn vfine b0 b0 b0 vdd 0 vcomod
.model vcomod vco_model h2_0=-5e6
.control
pre_osdi {osdi}
tran 1n 20n
.endc
.end
""")
    assert "h2_0 is out of bounds" in log, log[-2000:]
    assert "simulation(s) aborted" in log, log[-2000:]
