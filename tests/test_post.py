"""The bench post script on synthetic waveforms written in ngspice's wrdata form."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post.py"


def write_function_record(folder, running=True):
    t = np.linspace(0, 400e-9, 160001)
    if running:
        outp = np.where(np.sin(2 * np.pi * 450e6 * t) > 0, 1.8, 0.0)
        outn = 1.8 - outp
        qp = np.where(np.sin(2 * np.pi * 225e6 * t + 0.2) > 0, 1.8, 0.0)
        qn = qp.copy()
    else:
        outp = outn = qp = qn = np.zeros_like(t)
    idd = np.full_like(t, -1.5e-3)
    rows = np.column_stack([t, outp, outn, qp, qn, idd])
    header = " time v(outp) v(outn) v(qp) v(qn) i(vdd)"
    np.savetxt(folder / "function.txt", rows, fmt="%.9e", header=header, comments="")


def run_post(folder, bench, **extra):
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", **extra}
    return subprocess.run([sys.executable, str(POST), bench], capture_output=True, text=True, env=env)


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def test_function_divide_by_two(tmp_path):
    write_function_record(tmp_path)
    run = run_post(tmp_path, "function")
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["div_ratio"] == pytest.approx([2.0, 2.0], abs=1e-3)
    assert values["f_mhz"] == pytest.approx([450.0], rel=1e-4)
    assert values["idd_ma"] == pytest.approx([1.5], rel=1e-6)
    assert min(values["swing_pct"]) == pytest.approx(100.0, abs=0.1)


def test_function_dead_oscillator_gives_failing_figures(tmp_path):
    write_function_record(tmp_path, running=False)
    run = run_post(tmp_path, "function")
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["div_ratio"] == [0.0, 0.0]
    assert max(values["swing_pct"]) < 1.0


def test_missing_record_fails(tmp_path):
    run = run_post(tmp_path, "function")
    assert run.returncode != 0
    assert "function.txt" in run.stderr


def test_missing_setting_fails(tmp_path):
    write_function_record(tmp_path)
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(POST), "function"], capture_output=True, text=True,
                         env={**env, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert "SIGNOFF_VDD" in run.stderr


def write_pushing_records(folder, rails, freqs):
    (folder / "pushing_rails.txt").write_text(
        " yes rail_low rail_high\n 1.0 %.6e %.6e\n" % rails)
    t = np.linspace(0, 100e-9, 50001)
    for run in range(3):
        for side in (0, 1):
            tp = 0.05 * np.sin(2 * np.pi * freqs[side] * t)
            rows = np.column_stack([t, tp, -tp])
            np.savetxt(folder / f"pushing_{run}_{side}.txt", rows, fmt="%.9e",
                       header=" time v(xdut.tp) v(xdut.tn)", comments="")


def test_pushing_over_the_inward_step(tmp_path):
    write_pushing_records(tmp_path, (1.93, 1.98), (450e6, 451e6))
    run = run_post(tmp_path, "pushing", SIGNOFF_VDD="1.98")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["pushing_mhz_per_v"] == pytest.approx([20.0] * 3, rel=1e-3)


def test_pushing_outside_the_supply_range_fails(tmp_path):
    write_pushing_records(tmp_path, (1.98, 2.03), (450e6, 451e6))
    run = run_post(tmp_path, "pushing", SIGNOFF_VDD="1.98")
    assert run.returncode != 0
    assert "2.03" in run.stderr
