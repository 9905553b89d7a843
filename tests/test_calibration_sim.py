import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import calibration_sim  # noqa: E402


def test_unloaded_cosimulation_stops_the_run_at_once(tmp_path):
    # the co-simulation's own words, then a wait like the lock it hangs on
    command = [sys.executable, "-c", "import sys, time; "
               "print('Instance: adut   Message: Warning: mismatched XSPICE/co-simulator input counts: 13/0.'); "
               "sys.stdout.flush(); time.sleep(60)"]
    started = time.monotonic()
    with pytest.raises(calibration_sim.BenchError, match="13/0"):
        calibration_sim.run_tool(command, tmp_path, tmp_path / "run.log", refuse=calibration_sim.COSIM_FAILED)
    assert time.monotonic() - started < 10


def test_unopened_logic_stops_the_run(tmp_path):
    command = [sys.executable, "-c", "import time; "
               "print('calibration: Unable to open input file.', flush=True); time.sleep(60)"]
    with pytest.raises(calibration_sim.BenchError, match="Unable to open"):
        calibration_sim.run_tool(command, tmp_path, tmp_path / "run.log", refuse=calibration_sim.COSIM_FAILED)


def test_clean_run_passes_and_a_failed_one_fails(tmp_path):
    calibration_sim.run_tool([sys.executable, "-c", "print('ports 13/4')"], tmp_path, tmp_path / "ok.log",
                             refuse=calibration_sim.COSIM_FAILED)
    with pytest.raises(calibration_sim.BenchError, match="exited with 3"):
        calibration_sim.run_tool([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, tmp_path / "bad.log")


def test_logic_is_named_in_lower_case_relative_to_the_run(tmp_path):
    deck = calibration_sim.deck(412, tmp_path / "vco.osdi", tmp_path / "calibration", ".model vcomod vco_model", 1e-10)
    line = next(line for line in deck.splitlines() if "d_cosim" in line)
    assert 'sim_args=["calibration"]' in line
    assert str(tmp_path) not in line
