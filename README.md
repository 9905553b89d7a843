# maple-gyrator: 400 MHz active-inductor VCO on SKY130

maple-gyrator is a voltage-controlled oscillator for the 401 to 406 MHz MedRadio band of a
wearable and implantable patient monitor, designed at transistor level on SKY130 for 1.62 to
1.98 V and -10 to 70 C. Its inductor is a differential tunable active inductor (a gyrator whose
triode PMOS control devices set the inductance), not a spiral. A 3-bit band code selects the
inductance, a 0.3 to 1.5 V fine-tune voltage drives AC-coupled MOS varactors, and a self-biased
buffer turns the tank swing into a differential rail-to-rail clock for a divide-by-two flip-flop.

```
 iref 20 uA --> vco_bias --- vbn, vbc, vbvar -------------------------+
 en ---------->    |                                                   v
 band[2:0] --> vco_band_ladder -- vctrl, vctrl2 --> vco_core -- tp, tn --> vco_buffer --> outp, outn
                   ^ tank common mode <------------ (active_inductor,
                                                     negative_gm,
 vfine ---------------------------------------->    varactor_pair)
```

## Results

Worst case over the five corners (tt 1.80 V 27 C, ss 1.62 V -10 C and 70 C, ff 1.98 V -10 C and
70 C) from the whole `signoff run` of signoff/vco.toml. Every figure is from the schematic with
junction areas and estimated wire loads; no layout is drawn yet and the model is not built yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Coverage, lowest band edge | at most 398 MHz | 387.8 MHz | ss_cold | met |
| Coverage, highest band edge | at least 460 MHz | 443.7 MHz | ff_hot | missed, pending |
| Fine-tune reversals | 0 | 0 | all | met |
| Band overlap | at least 15% | -2.8% | ss_cold | missed, pending |
| Fine-tune gain at band centre | 25 to 70 MHz/V | 26.3 to 54.7 MHz/V | ss_hot, ff_cold | met |
| Duty cycle at band edges | 47 to 53% | 49.7 to 50.8% | ss_cold, ss_hot | met |
| Supply current at tt, buffer included | at most 3.5 mA | 1.755 mA | tt | met |
| Start-up, enable to 90% amplitude | at most 250 ns | 142 to 186 ns at four corners | ss_cold gives no figure | pending |
| Buffer start-up | at most 250 ns | 130 to 184 ns at four corners | ss_cold gives no figure | pending |
| Frequency spread at band 4, 30 samples | sigma at most 1.5% | 0.87% | tt | met |
| Duty cycle under mismatch | 47 to 53% | 49.9 to 51.3% | tt | met |
| Divide-by-two clock at tt | 1.99 to 2.01 | 2.0002 | tt | met |
| Divide-by-two clock | 1.99 to 2.01 | 1.9995 to 2.001 | all | met |
| Output swing | at least 90% of vdd | 102.4% | ff_hot | met |
| Buffer loop phase margin | at least 60 deg | 74.6 deg | ss_cold | met |
| Model agreement | at most 2% | not built | | pending |
| Calibration logic (five rows) | | not built | | pending |
| Supply pushing (stretch) | at most 30 MHz/V | 369.5 MHz/V | ss_cold | missed |
| Phase noise at 1 MHz, Leeson estimate (stretch) | at most -95 dBc/Hz | -92.2 dBc/Hz | ss_hot | missed |

The verdict of that run is SIGNOFF OPEN: every failing item stands in signoff/pending, with its
best figure and reason. The two stretch rows (supply pushing and the Leeson phase-noise estimate)
gate nothing and are missed. The phase noise is an estimate from the tank Q of an .ac run and the
current noise of a .noise run, since ngspice has no periodic noise analysis.

## Using it

The machine needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with venv, and the
`signoff` command, which is the project's sign-off tool: only its last line SIGNOFF PASS is
signed off. Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | builds the Python environment and runs the whole VCO at typical (the function bench through `signoff sim`) |
| `make check` | runs the tests, then `signoff run` whole on every configuration in signoff/, then prints the pending list |

`make tables` rebuilds the gm/ID tables and doc/gmid_tables.md, and `make crossings` runs the
once-only supply and passive crossings of sweeps/crossings.toml. `.ci/run` installs what is
missing and calls `make check`.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: vco (top), vco_bias, vco_band_ladder, vco_core with active_inductor, negative_gm and varactor_pair, vco_buffer |
| benches/ | ngspice decks for signoff, the fixture they share (supplies, reference source, VCO and divider loads) and post.py, which prints their figures |
| vcomeas/ | the measurement module: frequency, duty cycle, envelope, start-up, tuning figures, tank Q and the Leeson estimate |
| sizing/ | gm/ID table generator and lookup, junction-area check |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | design notes, design review, design failures, gm/ID tables, buffer notes |
