#!/usr/bin/env python3
"""Model bench: fit the Verilog-A model to the transistor VCO at one corner, then hold the
compiled model to the transistors at every level of the run, the check and calibration levels
among them, which are never fit points; and the lock margin that the band calibration leaves,
from the transistor levels at 0.3 V, the calibration voltage and 1.5 V."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas import lock, vcomodel
from vcomeas.wave import MeasureError


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not os.environ.get("SIGNOFF_VDD"):
        sys.exit("model: SIGNOFF_DIR and SIGNOFF_VDD are not set; run the bench through signoff")
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        fit = vcomodel.fit_corner(run / "transistors", in_band_order=True)
        vcomodel.save(fit, run / "model_fit.json")
        print(f"fit at {fit['corner']} from the {fit['netlist']}, levels "
              f"{' '.join(f'{v:g}' for v in vcomodel.FIT_LEVELS)} V, steps at "
              f"{' '.join(f'{v:g}' for v in fit['steps_v'])} V, {fit['width_v']:g} V wide; "
              f"the compiled model runs at every level, {vcomodel.CHECK_LEVEL:g} and "
              f"{vcomodel.CAL_LEVEL:g} V never fitted")
        osdi = vcomodel.compile_model(run / "model")
        model = {level: vcomodel.run_model(fit, run / "model" / f"v{level:g}", level, vdd, osdi=osdi)
                 for level in fit["run_levels"]}
    except (MeasureError, OSError) as error:
        sys.exit(f"model: {error}")

    for band in fit["bands"]:
        code = band["code"]
        errors = [100.0 * (model[level][code][0] - f) / f for level, f in zip(fit["run_levels"], band["run_hz"])]
        f_model, amp = model[vcomodel.CHECK_LEVEL][code]
        print(f"band {code}: model against transistors at {' '.join(f'{v:g}' for v in fit['run_levels'])} V: "
              + " ".join(f"{e:+.3f}" for e in errors) + " %")
        print(f"band {code}: transistors {band['check_hz'] / 1e6:.3f} MHz, model {f_model / 1e6:.3f} MHz "
              f"at {vcomodel.CHECK_LEVEL:g} V, model amplitude {amp:.3f} V against {band['amp_v']:.3f} V fitted")
        print(f"error_pct = {100.0 * abs(f_model - band['check_hz']) / band['check_hz']:.4g}")
        print(f"level_error_pct = {max(abs(e) for e in errors):.4g}")
    for band in fit["bands"]:
        print(f"drift_max_pct = {max(abs(d) for d in band['drift_pct']):.4g}")

    # LOCK MARGIN
    # By pin code, as the counter sees the bands, from the transistor levels alone
    levels = fit["run_levels"]
    cal, bottom, top = lock.band_map(fit, vcomodel.CAL_LEVEL)
    for code, (low, centre, high) in enumerate(zip(bottom, cal, top)):
        print(f"band {code} range: {low:.2f} MHz at {min(levels):g} V, {centre:.2f} MHz at the calibration "
              f"voltage {vcomodel.CAL_LEVEL:g} V, {high:.2f} MHz at {max(levels):g} V (transistors)")
    margin, target, code, end = lock.lock_margin(cal, bottom, top)
    print(f"lock margin over {lock.TARGET_FIRST_MHZ:g} to {lock.TARGET_LAST_MHZ:g} MHz in "
          f"{lock.TARGET_STEP_MHZ:g} MHz steps: least {margin:+.3f}% at a target of {target:g} MHz, "
          f"which the counter may keep in band {code}, at its {end} "
          f"({bottom[code]:.2f} to {top[code]:.2f} MHz)")
    print(f"lock_margin_pct = {margin:.4g}")


if __name__ == "__main__":
    main()
