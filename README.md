# maple-gyrator: 400 MHz active-inductor VCO on SKY130

maple-gyrator is a voltage-controlled oscillator for the 401 to 406 MHz MedRadio band of a
wearable and implantable patient monitor, designed at transistor level on SKY130 for 1.62 to
1.98 V and -10 to 70 C. Its inductor is a differential tunable active inductor (a gyrator whose
triode PMOS control devices set the inductance), not a spiral. A 3-bit band code selects the
inductance, a 0.3 to 1.5 V fine-tune voltage drives AC-coupled MOS varactors, and a self-biased
buffer turns the tank swing into a differential rail-to-rail clock for a divide-by-two flip-flop.
At power-up a band-calibration counter (synthesisable SystemVerilog) counts the divided clock
against a 16 MHz reference for every code, with the fine-tune voltage held at 0.7 V, keeps the
one closest to the target frequency, and flags a calibration that found no band near it.

```
 iref 20 uA --> vco_bias --- vbn, vbc, vbvar --------------------------------+
 en ---------->    |                                                          v
 band[2:0] --> vco_band_ladder -- vctrl, vctrlb..d, taila..c, park --> vco_core -- tp, tn --> vco_buffer --> outp, outn
                   ^ tank common mode <------------------------------- (active_inductor,
                                                                         negative_gm,
 vfine ---------------------------------------------------------------> varactor_pair)

 ref_clk 16 MHz, target[9:0] --> band_cal --> band[2:0], done, fail  outp / 2 (divider) --> div_clk
```

## Results

The core (vco_core) is drawn, and the main configuration simulates it extracted (capacitance
only); the bias, ladder and buffer stay schematic. Figures are the worst case over the five
corners (tt 1.80 V 27 C, ss 1.62 V -10 C and 70 C, ff 1.98 V -10 C and 70 C) from the clean-clone
`make check` of 45a2f99, and the band map and varactors were set on the extracted core.

| Row | Limit | Worst | Netlist, bench | Status |
|---|---|---|---|---|
| Coverage, lowest band edge | at most 398 MHz | 377.3 MHz (ff_cold) | extracted, tuning | met |
| Coverage, highest band edge | at least 460 MHz | 482.3 MHz (ff_hot) | extracted, tuning | met |
| Fine-tune reversals | 0 | 0 | extracted, tuning | met |
| Band overlap | at least 15% | 33.7% (ss_hot) | extracted, tuning | met |
| Fine-tune gain at band centre, settled levels | 25 to 70 MHz/V | 28.7 to 67.8 MHz/V | extracted, tuning | met |
| Duty cycle at band edges | 47 to 53% | 49.0 to 50.1% | extracted, tuning | met |
| Supply current at tt | at most 3.5 mA | 2.50 mA | extracted, tuning | met |
| Start-up, enable to 90% amplitude | at most 250 ns | 98.6 ns (ss_cold) | extracted, startup | met |
| Buffer start-up | at most 250 ns | 137.7 ns (ss_cold) | extracted, startup | met |
| Frequency within 0.1% of its final value after enable (plan) | at most 300 ns | 238.3 ns (ss_cold) | extracted, startup | met |
| Drift of a tuning bench level over its last 10 ns (plan) | at most 0.05% | 0.020% (tt) | extracted, tuning | met |
| Drift of a model bench level over its last 10 ns (plan) | at most 0.05% | 0.030% (ff_cold) | extracted, model | met |
| Frequency spread at band 4 | sigma at most 1.5% | 0.99% (30 samples) | extracted, mismatch | met |
| Duty cycle under mismatch | 47 to 53% | 49.0 to 49.9% | extracted, mismatch | met |
| Divide-by-two clock | 1.99 to 2.01 | 1.9998 to 2.0002 | extracted, function | met |
| Output swing | at least 90% of vdd | 101.3% | extracted, function | met |
| Buffer loop phase margin | at least 60 deg | 74.6 deg (ss_cold) | schematic buffer, buffer_loop | met |
| Model against transistors at band centres (0.9 V) | at most 2% | 0.054% (ff_hot) | extracted, model | met |
| Model against transistors at 0.9 V (plan) | at most 0.3% | 0.054% (ff_hot) | extracted, model | met |
| Model against transistors at every level, 0.3 to 1.5 V (plan) | at most 0.5% | 0.064% (ss_hot) | extracted, model | met |
| Lock margin after calibration at 0.7 V, 398 to 460 MHz targets (plan) | at least 1% | 0.79% (ff_cold) | extracted, model | missed, pending |
| Calibration bench, failed checks | 0 | 0 (five targets) | model and transistors, calibration_sim | met |
| Calibration counter, unknown outputs after reset | 0 | 0 | RTL, calibration_reset | met |
| Counter setup slack, slow corner, 5% derate | at least 0 | 0.369 ns at 2.94 ns | routed, calibration_flow | met |
| Counter hold slack, fast corner, 5% derate | at least 0 | 0.116 ns | routed, calibration_flow | met |
| Counter routing violations | 0 | 0 | routed, calibration_flow | met |
| Counter bench around a clock model, failed checks | 0 | 0 (ten cases) | RTL, calibration_logic | met |
| Phase noise at 1 MHz, Leeson estimate with the taps' FM (stretch) | at most -95 dBc/Hz | -98.8 dBc/Hz (ss_cold) | extracted, phase_noise | met |
| Supply pushing (stretch) | at most 30 MHz/V | 92.2 MHz/V (ss_cold) | extracted, pushing | missed |

The varactors' gate bias hangs on a diode stack fed with 70 uA, so no section or bias follows the
supply, and each fine level is read once it has settled (the tuning bench holds 120 ns for the
first, 60 ns after the steps to 0.6 and 0.8 V and 45 ns for the rest; the model bench, which adds
0.7 and 0.9 V, 120, 60, 50, 45, 45, 45, 40 and 40 ns). A once-only run at 0.1 V steps from each
level's own operating point (`make static`, the static tuning note) agrees with the tuning bench's
centre gains within 0.8% and with the model bench's transistor points at 0.7 and 0.9 V within
0.011%, and gives the usable fine range, where the local gain stays above a tenth of its peak:
0.3 to 1.24-1.34 V. All five once-only crossings of supply,
temperature and poly (`make crossings`, run once on 2507b92, whose circuits this revision
keeps) meet every tuning and startup row; the tightest are the lowest edge at ss, -10 C, 1.98 V
with low poly (396.8 MHz against 398) and the highest at ff, 70 C, 1.62 V with low poly
(465.9 MHz against 460) (design notes, Crossings). The drawn core's own row (its configuration,
signoff/vco_core.toml) is the pair's tail node over its tail unit's saturation voltage at every
band, 92.4 mV at ss_cold against the plan's 50 mV.

The counter runs with vfine at 0.7 V, where the bands' fine ranges are centred, and every band it
keeps reaches its target at every corner, but with 0.79% (ff_cold) to 1.64% of the target to
spare, not the plan's 1% everywhere: 3.1 to 6.9 K of temperature change after one calibration at
the fixed-code drift of 0.24 to 0.25%/K (band calibration note, lock margin note).

Open items stand in the pending list with their figures: the lock margin (0.79%, with three
recorded attempts), the pair's small-signal margin (1.49 to
3.12, under the three that the sizing rule asks, with three recorded attempts and the analysis of
why three is out of reach), the drawn core's cost in frequency (15 to 20% against the plan's 3%),
the swing across M5, the plan's fine-gain budget of 30 to 62 MHz/V (28.7 to 67.8 MHz/V), its
fine-range budget of 10% (8.7 to 11.7%) and the kit's licon.16 rule. Supply pushing, a stretch
row, has three recorded attempts in the design failures note.

The clean-clone check of 45a2f99, whose circuits, benches, model and logic this revision keeps
(`.ci/run` with an empty HOME, which runs `make sim` and then `make check`, 29.2 minutes and
189.4 CPU minutes on 8 cores), passed 27 of the 28 rows of the main configuration, the 22 locked
ones and the project's rows for the calibration logic, the frequency after enable, the level
drift and the model's error at every level and at 0.9 V, and caught its four planted faults
there: the buffer fault stops the clock (clock_typical), band0 and band1 crossed at the ladder
make the codes kept for 398 and 460 MHz select the neighbouring band on the transistors
(calibration_bench), the counter that keeps its last code and the counter that judges fail on
its last code's count fail its Icarus bench (calibration_logic). The lock margin row is missed
and stands in the pending list, so the main configuration ended SIGNOFF OPEN, not signed off.
The core's configuration ended SIGNOFF OPEN too: LVS, extraction, its headroom row and its layout
fault (a well on the wrong tank node, caught by LVS) pass, and licon.16 stands in the pending
list as a fault of the kit's Magic rules. signoff's own values table
(build/signoff/vco/spec/values.csv) labels the runs "schematic", since the bias, ladder and
buffer in them are schematic; the core in them is the extracted one. The clean-clone check of
the review mends after it (ba477b4, 27.7 minutes, 175.6 CPU minutes) and that of ab48e86, which
changed documents only (35.5 minutes, 230.0 CPU minutes), gave the same values table row for row
and the same verdicts. At 230 CPU minutes the sign-off is over the plan's budget (signoff/pending).

## Using it

The machine needs ngspice, Magic (for the core's device cells), OpenVAF, Icarus Verilog, Yosys
and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`,
Python 3 with venv, and the `signoff` command, which is the project's sign-off tool:
only its last line SIGNOFF PASS is signed off. Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | builds the Python environment, draws the core and runs the whole VCO at typical (the function bench through `signoff sim`) |
| `make check` | runs the tests, then `signoff run` whole on both configurations in signoff/, one after the other, then prints the pending list |

`make tables` rebuilds the gm/ID tables and doc/gmid_tables.md, `make layout` draws the core
into build/layout/vco_core.gds (`make layout-plot` renders doc/vco_core_layout.png from it), and
`make crossings` runs the once-only supply and passive crossings of sweeps/crossings.toml.
`make static` runs bands 0, 4 and 7 at thirteen fine levels 0.1 V apart, each from its own
operating point, at tt, ss_cold and ff_hot, and writes doc/static_tuning.md and
doc/plots/static_gain.png.
`make model` compiles the Verilog-A model into build/model/vco.osdi and `make flow` runs the
counter through the stock flow. `make datasheet-runs` runs the model and tuning benches at the
five corners and the mismatch bench, after which `make model-sweep`, `make calibration-sweep`,
`make lock-scan` and `make plots` write doc/model_sweep.md, doc/calibration_sweep.md,
doc/lock_margin.md and doc/plots/. `.ci/run`
installs what is missing and calls `make sim` and then `make check`, so both set-up commands run
on every clean clone.

| Folder | Contents |
|---|---|
| spice/ | one block a file: vco (top), vco_bias, vco_band_ladder, vco_core with active_inductor, negative_gm and varactor_pair (whose sections, varactor_sections, the phase-noise bench also places), vco_buffer |
| benches/ | ngspice decks for signoff, the fixture they share (supplies, reference source, VCO and divider loads), post.py, which prints their figures, the model bench, the calibration bench and its wrapper, the counter's reset test, its Icarus bench around a clock model and its flow script |
| vcomeas/ | the measurement module: frequency, drift, duty cycle, envelope, start-up and frequency settling, tuning figures, tank Q, the Leeson estimate, the varactor taps' FM, the model fit and the counter's lock margin |
| model/ | the VCO's Verilog-A model for OpenVAF |
| rtl/ | the band-calibration counter |
| flow/ | the counter's stock-flow configuration, constraints and final timing script |
| sweeps/ | once-only crossings, the static tuning run and the long model and calibration sweeps |
| scripts/ | the datasheet plot generator, the static tuning note and plot, the lock margin scan and the run cost table of the design notes |
| sizing/ | gm/ID table generator and lookup, junction-area check |
| layout/ | the core's layout script and its plot script |
| signoff/ | the main configuration, the drawn core's configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet and its plots, design notes, static tuning, band calibration, lock margin, model and calibration sweeps, design review, design failures, core layout, gm/ID tables, buffer notes |
