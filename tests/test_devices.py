"""Every MOS in the schematics carries its junctions and sits in a model bin that passes the
kit's own parameter checks. signoff runs ngspice with those checks off, so they are run here."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from sizing import junctions

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = sorted((ROOT / "spice").glob("*.spice"))
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CORNERS = {"tt": ("tt", "nom", "typical", 27), "ss_cold": ("ss", "high", "high", -10),
           "ff_hot": ("ff", "low", "low", 70)}


def devices():
    found = {}
    for path in SCHEMATICS:
        for _, _, match, params in junctions.instances(path.read_text()):
            key = (match.group(3), params["w"], params["l"], params.get("nf", "1"))
            found.setdefault(key, f"{path.name} {match.group(1)}")
    return found


def header(corner):
    fet, rc, rescap, temp = CORNERS[corner]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {KIT}/continuous/{name}.spice" for name in (
        f"parameters_fet_{fet}", f"parameters_res_{rc}", f"parameters_cap_{rc}", "models_global",
        "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f".include {KIT}/corners/{fet}.spice", f".include {KIT}/corners/{fet}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {KIT}/rescap/res_{rescap}__cap_{rescap}__lin.spice", f".temp {temp}"]
    return "\n".join(lines)


@pytest.mark.parametrize("path", SCHEMATICS, ids=lambda p: p.name)
def test_junctions_on_every_mos(path):
    assert junctions.problems(path) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_model_bins_pass_kit_checks(corner, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not KIT.is_dir():
        pytest.fail(f"no kit models at {KIT}")
    found = devices()
    assert found, "no MOS instances found in spice/"
    body = [header(corner), "Vd d 0 0.6"]
    for index, (model, width, length, fingers) in enumerate(found):
        body.append(f"X{index} d d 0 0 {model} w={width} l={length} nf={fingers}"
                    if model.split("__")[1].startswith("n") else
                    f"X{index} 0 0 d d {model} w={width} l={length} nf={fingers}")
    deck = tmp_path / "bins.sp"
    deck.write_text("* model bins\n" + "\n".join(body) + "\n.control\nop\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                         cwd=tmp_path, env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    log = run.stdout + run.stderr
    fatal = [line for line in log.splitlines() if "Fatal" in line]
    assert not fatal, "\n".join(fatal)
    assert "No. of Data Rows" in log, log[-2000:]
