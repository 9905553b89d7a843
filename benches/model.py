#!/usr/bin/env python3
"""Model bench: fit the Verilog-A model to the transistor VCO at one corner, then hold the
compiled model to the transistors at the check level, which is never a fit point."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas import vcomodel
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
              f"{' '.join(f'{v:g}' for v in vcomodel.FIT_LEVELS)} V; checked at "
              f"{vcomodel.CHECK_LEVEL:g} V against the compiled model")
        model = vcomodel.run_model(fit, run / "model", vcomodel.CHECK_LEVEL, vdd)
    except (MeasureError, OSError) as error:
        sys.exit(f"model: {error}")

    for band in fit["bands"]:
        code = band["code"]
        f_model, amp = model[code]
        error_pct = 100.0 * abs(f_model - band["check_hz"]) / band["check_hz"]
        print(f"band {code}: transistors {band['check_hz'] / 1e6:.3f} MHz, model {f_model / 1e6:.3f} MHz, "
              f"model amplitude {amp:.3f} V against {band['amp_v']:.3f} V fitted")
        print(f"error_pct = {error_pct:.4g}")
    for band in fit["bands"]:
        print(f"drift_max_pct = {max(abs(d) for d in band['drift_pct']):.4g}")


if __name__ == "__main__":
    main()
