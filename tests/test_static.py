import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from vcomeas.wave import MeasureError, NotSettled, frequency_slope, settled_frequency

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import static_table  # noqa: E402

F_OSC = 433.0e6
RECORD = 300e-9


def uneven_time(stop, step=4e-12, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def chirp(t, drift_pct_per_10ns=0.0, amplitude=None):
    """Sine whose frequency moves by the given percent every 10 ns."""
    rate = drift_pct_per_10ns / 100 / 10e-9
    phase = 2 * math.pi * F_OSC * (t + rate * t ** 2 / 2)
    return (0.6 if amplitude is None else amplitude) * np.sin(phase)


# DRIFT


@pytest.mark.parametrize("drift", [0.01, -0.01, 0.002])
def test_drift_of_a_chirp(drift):
    t = uneven_time(RECORD)
    assert frequency_slope(t, chirp(t, drift), 0.0) == pytest.approx(drift, rel=0.02)


def test_drift_of_a_steady_sine():
    t = uneven_time(RECORD)
    assert abs(frequency_slope(t, chirp(t), 0.0)) < 1e-6


def test_drift_needs_periods():
    t = uneven_time(5e-9)
    with pytest.raises(MeasureError, match="rising crossing"):
        frequency_slope(t, chirp(t), 0.0)
    with pytest.raises(MeasureError, match="positive"):
        frequency_slope(t, chirp(t), 0.0, span=0.0)


# SETTLED POINT


def test_settled_point():
    t = uneven_time(RECORD)
    point = settled_frequency(t, chirp(t), 0.0)
    assert point.frequency_hz == pytest.approx(F_OSC, rel=1e-5)
    assert point.amplitude == pytest.approx(0.6, rel=1e-3)
    assert abs(point.drift_pct) < 1e-6


def test_settled_point_refuses_a_drift():
    t = uneven_time(RECORD)
    with pytest.raises(NotSettled, match="drifts by -0.00"):
        settled_frequency(t, chirp(t, -0.004), 0.0)


def test_settled_point_refuses_a_growing_envelope():
    t = uneven_time(RECORD)
    growth = 0.6 * (1 + 0.03 * np.clip((t - 100e-9) / 200e-9, 0, 1))
    with pytest.raises(NotSettled, match="moves by"):
        settled_frequency(t, chirp(t, amplitude=growth), 0.0)


def test_settled_point_refuses_garbled_input():
    t = uneven_time(RECORD)
    v = chirp(t)
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        settled_frequency(t, v, 0.0)
    with pytest.raises(MeasureError, match="shape"):
        settled_frequency(t, v[:-1], 0.0)
    with pytest.raises(MeasureError, match="rising crossing"):
        settled_frequency(t, np.zeros_like(t) + 0.1, 0.0)


# NOTE FROM RUN FOLDERS


def write_run(folder, corner, drop=None):
    points = {str(code): {level: {"f_mhz": 400.0 + 10 * code + 40 * float(level), "drift_pct": 1e-4,
                                  "amplitude_v": 0.4, "record_ns": 300.0}
                          for level in static_table.LEVELS} for code in static_table.CODES}
    if drop:
        del points[drop[0]][drop[1]]
    record = {"corner": corner, "netlist": "extracted core", "revision": "0" * 40, "uncommitted": False,
              "window_ns": 50.0, "drift_span_ns": 200.0, "drift_limit_pct": 0.002,
              "envelope_tolerance": 0.01, "points": points}
    path = Path(folder) / "spec" / "static" / corner
    path.mkdir(parents=True)
    (path / "static.json").write_text(json.dumps(record))


def test_note_gains(tmp_path):
    write_run(tmp_path, "tt")
    runs = static_table.load_static(tmp_path)
    assert static_table.centre_gain(runs["tt"], 4) == pytest.approx(40.0)
    gaps = len(static_table.LEVELS) - 1
    assert [gain for _, gain in static_table.local_gains(runs["tt"], 7)] == pytest.approx([40.0] * gaps)
    text = static_table.note(runs, str(tmp_path), "make static", None, None)
    assert "| tt | 4 | " + " | ".join(["40.00"] * (gaps + 1)) + " |" in text
    assert "were not compared" in text


def test_note_refuses_a_missing_point(tmp_path):
    write_run(tmp_path, "tt", drop=("4", "0.9"))
    with pytest.raises(static_table.TableError, match="band 4 at 0.9 V"):
        static_table.load_static(tmp_path)


def test_note_refuses_a_missing_bench_corner(tmp_path):
    write_run(tmp_path / "static", "ss_cold")
    runs = static_table.load_static(tmp_path / "static")
    with pytest.raises(static_table.TableError, match="no tuning run at ss_cold"):
        static_table.note(runs, "static", "make static", str(tmp_path / "tuning"), None)


def test_note_compares_the_benches(tmp_path):
    write_run(tmp_path / "static", "tt")
    tuning = tmp_path / "tuning" / "spec" / "tuning" / "tt"
    tuning.mkdir(parents=True)
    gains = [40.0, 0, 0, 0, 41.6, 0, 0, 38.0]
    (tuning / "run.log").write_text("".join(f"kvco_mhz_per_v = {gain}\nidd_ma = 2.5\n" for gain in gains))
    (tuning / "cells.spice").write_text("* vco_core, extracted by Magic\n")
    model = tmp_path / "model" / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    bands = [{"code": code, "run_hz": [(428.0 + 10 * code) * 1e6,
                                       (436.0 + 10 * code) * 1e6 * (1.002 if code == 7 else 1.0)]}
             for code in range(8)]
    (model / "model_fit.json").write_text(json.dumps({"netlist": "extracted core", "run_levels": [0.7, 0.9],
                                                      "bands": bands}))
    runs = static_table.load_static(tmp_path / "static")
    text = static_table.note(runs, "static", "make static", str(tmp_path / "tuning"), str(tmp_path / "model"))
    assert "tuning, extracted core) is held" in text
    assert "| tt | 0 | 40.00 | 40.00 | +0.00 | within |" in text
    assert "| tt | 4 | 40.00 | 41.60 | +4.00 | outside |" in text
    assert "| tt | 7 | 40.00 | 38.00 | -5.00 | outside |" in text
    assert "| tt, 0.9 V | 4 | 476.000 | 476.000 | +0.000 | within |" in text
    assert "| tt, 0.9 V | 7 | 506.000 | 507.012 | +0.200 | outside |" in text
    assert "| tt, 0.7 V | 7 | 498.000 | 498.000 | +0.000 | within |" in text
    assert ("2 of 3 centre gains are outside the budget: band 4 at tt (41.60 against 40.00 MHz/V, +4.00%) "
            "and band 7 at tt (38.00 against 40.00 MHz/V, -5.00%).") in text
    assert ("One transistor point is outside the budget: band 7 at tt, 0.9 V (507.012 against 506.000 MHz, "
            "+0.200%).") in text

    text = static_table.note(runs, "static", "make static", str(tmp_path / "tuning"), None)
    assert "The model bench was not compared" in text
    assert "The tuning bench was not compared" not in text

    (tuning / "run.log").write_text("kvco_mhz_per_v = 40.0\n")
    with pytest.raises(static_table.TableError, match="1 kvco_mhz_per_v"):
        static_table.note(runs, "static", "make static", str(tmp_path / "tuning"), None)


def test_note_refuses_a_tuning_run_without_its_cells(tmp_path):
    write_run(tmp_path / "static", "tt")
    tuning = tmp_path / "tuning" / "spec" / "tuning" / "tt"
    tuning.mkdir(parents=True)
    (tuning / "post.log").write_text("kvco_mhz_per_v = 40.0\n" * static_table.TUNING_BANDS)
    runs = static_table.load_static(tmp_path / "static")
    with pytest.raises(static_table.TableError, match="cells of the run"):
        static_table.note(runs, "static", "make static", str(tmp_path / "tuning"), None)


def test_usable_range_ends_where_the_gain_falls_under_a_tenth_of_its_peak(tmp_path):
    write_run(tmp_path, "tt")
    runs = static_table.load_static(tmp_path)
    levels = [float(level) for level in static_table.LEVELS]
    # a peak of 55 MHz/V from 0.4 to 0.5 V, 10 MHz/V from 1.1 to 1.3 V, then 4 and 2 MHz/V
    gains = [40.0, 55.0] + [50.0] * 6 + [10.0, 10.0, 4.0, 2.0]
    freqs = np.concatenate(([400.0], 400.0 + np.cumsum(np.array(gains) * np.diff(levels))))
    for level, f in zip(static_table.LEVELS, freqs):
        runs["tt"]["points"]["4"][level]["f_mhz"] = float(f)
    peak, peak_at, top = static_table.usable_range(runs["tt"], 4)
    assert peak == pytest.approx(55.0) and peak_at == pytest.approx(0.45)
    # a tenth of the peak, 5.5 MHz/V, lies between 10 at 1.25 V and 4 at 1.35 V
    assert top == pytest.approx(1.25 + 0.1 * 4.5 / 6.0)
