# maple-gyrator: 400 MHz active-inductor VCO on SKY130

maple-gyrator is a voltage-controlled oscillator for the 401 to 406 MHz MedRadio band of a
wearable and implantable patient monitor, designed at transistor level on SKY130 for 1.62 to
1.98 V and -10 to 70 C. Its inductor is a differential tunable active inductor (a gyrator whose
triode PMOS control devices set the inductance), not a spiral. A 3-bit band code selects the
inductance, a 0.3 to 1.5 V fine-tune voltage drives AC-coupled MOS varactors, and a self-biased
buffer turns the tank swing into a differential rail-to-rail clock for a divide-by-two flip-flop.
At power-up a band-calibration counter (synthesisable SystemVerilog) counts the divided clock
against a 16 MHz reference for every code and keeps the one closest to the target frequency.

```
 iref 20 uA --> vco_bias --- vbn, vbc, vbvar --------------------------------+
 en ---------->    |                                                          v
 band[2:0] --> vco_band_ladder -- vctrl, vctrlb..d, taila..c, park --> vco_core -- tp, tn --> vco_buffer --> outp, outn
                   ^ tank common mode <------------------------------- (active_inductor,
                                                                         negative_gm,
 vfine ---------------------------------------------------------------> varactor_pair)

 ref_clk 16 MHz, target[9:0] --> band_cal --> band[2:0], done        outp / 2 (divider) --> div_clk
```

## Results

The core (vco_core) is drawn, and the main configuration simulates it extracted (capacitance
only); the bias, ladder and buffer stay schematic. Figures are the worst case over the five
corners (tt 1.80 V 27 C, ss 1.62 V -10 C and 70 C, ff 1.98 V -10 C and 70 C) from the clean-clone
`make check` of this revision, and the band map and varactors were set on the extracted core.

| Row | Limit | Worst | Netlist, bench | Status |
|---|---|---|---|---|
| Coverage, lowest band edge | at most 398 MHz | 368.5 MHz (ff_cold) | extracted, tuning | met |
| Coverage, highest band edge | at least 460 MHz | 483.8 MHz (ff_hot) | extracted, tuning | met |
| Fine-tune reversals | 0 | 0 | extracted, tuning | met |
| Band overlap | at least 15% | 39.9% (ff_hot) | extracted, tuning | met |
| Fine-tune gain at band centre | 25 to 70 MHz/V | 25.5 to 63.3 MHz/V | extracted, tuning | met |
| Duty cycle at band edges | 47 to 53% | 48.9 to 50.3% | extracted, tuning | met |
| Supply current at tt | at most 3.5 mA | 2.45 mA | extracted, tuning | met |
| Start-up, enable to 90% amplitude | at most 250 ns | 112.6 ns (ss_cold) | extracted, startup | met |
| Buffer start-up | at most 250 ns | 153.8 ns (ss_cold) | extracted, startup | met |
| Frequency spread at band 4 | sigma at most 1.5% | 0.91% (30 samples) | extracted, mismatch | met |
| Duty cycle under mismatch | 47 to 53% | 49.3 to 50.4% | extracted, mismatch | met |
| Divide-by-two clock | 1.99 to 2.01 | 1.99956 to 2.00019 | extracted, function | met |
| Output swing | at least 90% of vdd | 101.3% | extracted, function | met |
| Buffer loop phase margin | at least 60 deg | 74.6 deg (ss_cold) | schematic buffer, buffer_loop | met |
| Model against transistors at band centres (0.9 V) | at most 2% | 0.133% (ff_cold) | extracted, model | met |
| Calibration bench, failed checks | 0 | 0 (five targets) | model and transistors, calibration_sim | met |
| Calibration counter, unknown outputs after reset | 0 | 0 | RTL, calibration_reset | met |
| Counter setup slack, slow corner, 5% derate | at least 0 | 0.355 ns at 2.966 ns | routed, calibration_flow | met |
| Counter hold slack, fast corner, 5% derate | at least 0 | 0.148 ns | routed, calibration_flow | met |
| Counter routing violations | 0 | 0 | routed, calibration_flow | met |
| Counter bench around a clock model, failed checks | 0 | 0 (nine targets) | RTL, calibration_logic | met |
| Phase noise at 1 MHz, Leeson estimate (stretch) | at most -95 dBc/Hz | -99.2 dBc/Hz (ss_cold) | extracted, phase_noise | met |
| Supply pushing (stretch) | at most 30 MHz/V | 85.5 MHz/V (ss_cold) | extracted, pushing | missed |

The five once-only crossings of supply, temperature and poly (`make crossings`, run once on this
revision) meet every tuning and start-up row as well (see the design notes). The drawn core's own
row (its configuration, signoff/vco_core.toml) is the pair's tail node over
its tail unit's saturation voltage at every band, 92.7 mV at ss_cold against the plan's 50 mV. The
pair's small-signal margin is 1.42 to 2.78, under the three that the sizing rule asks, and stands
in the pending list with the other open items. The drawn core still costs 15 to 20% of frequency
against the schematic, far over the plan's 3% allowance, so the map was set on the extracted
netlist.

The clean-clone `make check` of this revision (empty HOME, 24.5 minutes and 170 CPU minutes on 8
cores) passed all 22 rows of the main configuration and caught its three planted faults there, so
it ended SIGNOFF PASS: the buffer fault stops the clock (clock_typical), band0 and band1 crossed at
the ladder make the codes kept for 398 and 460 MHz select the neighbouring band on the transistors
(calibration_bench, two failed checks), and the counter that keeps its last code fails seven of
the nine checks of its Icarus bench (calibration_logic). The core's configuration ended SIGNOFF
OPEN: LVS, extraction, its headroom row and its layout fault (a well on the wrong tank node, caught
by LVS) pass, and licon.16 stands in the pending list as a fault of the kit's Magic rules.
signoff's own values table (build/signoff/vco/spec/values.csv) labels the runs "schematic", since
the bias, ladder and buffer in them are schematic; the core in them is the extracted one.

## Using it

The machine needs ngspice, Magic (for the core's device cells), OpenVAF, Icarus Verilog, Yosys
and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`,
Python 3 with venv, and the `signoff` command, which is the project's sign-off tool:
only its last line SIGNOFF PASS is signed off. Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | builds the Python environment and runs the whole VCO at typical (the function bench through `signoff sim`) |
| `make check` | runs the tests, then `signoff run` whole on both configurations in signoff/, one after the other, then prints the pending list |

`make tables` rebuilds the gm/ID tables and doc/gmid_tables.md, `make layout` draws the core
into build/layout/vco_core.gds (`make layout-plot` renders doc/vco_core_layout.png from it), and
`make crossings` runs the once-only supply and passive crossings of sweeps/crossings.toml.
`make model` compiles the Verilog-A model into build/model/vco.osdi and `make flow` runs the
counter through the stock flow. `make datasheet-runs` runs the model and tuning benches at the
five corners and the mismatch bench, after which `make model-sweep`, `make calibration-sweep`
and `make plots` write doc/model_sweep.md, doc/calibration_sweep.md and doc/plots/. `.ci/run`
installs what is missing and calls `make check`.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: vco (top), vco_bias, vco_band_ladder, vco_core with active_inductor, negative_gm and varactor_pair, vco_buffer |
| benches/ | ngspice decks for signoff, the fixture they share (supplies, reference source, VCO and divider loads), post.py, which prints their figures, the model bench, the calibration bench and its wrapper, the counter's reset test, its Icarus bench around a clock model and its flow script |
| vcomeas/ | the measurement module: frequency, duty cycle, envelope, start-up, tuning figures, tank Q, the Leeson estimate and the model fit |
| model/ | the VCO's Verilog-A model for OpenVAF |
| rtl/ | the band-calibration counter |
| flow/ | the counter's stock-flow configuration, constraints and final timing script |
| sweeps/ | once-only crossings and the long model and calibration sweeps |
| scripts/ | the datasheet plot generator and the run cost table of the design notes |
| sizing/ | gm/ID table generator and lookup, junction-area check |
| layout/ | the core's layout script and its plot script |
| signoff/ | the main configuration, the drawn core's configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet and its plots, design notes, band calibration, model and calibration sweeps, design review, design failures, core layout, gm/ID tables, buffer notes |
