# Datasheet

maple-gyrator is a 400 MHz LC-style VCO on SKY130 whose inductor is a differential gyrator, with
a band-calibration counter that picks its coarse band at power-up. Every figure below says which
run made it and whether it comes from the schematic (junction areas and estimated wire loads),
from the drawn core extracted with its capacitance, or from the Verilog-A model. In every
transistor run the core is the extracted one and the bias, ladder and buffer are schematic.

The sign-off run is the clean-clone check of 45a2f99, whose circuits, benches, model and logic
this revision keeps (the commit after it changes documents and plots only). The plots, the model
sweep note, the calibration sweep note and the lock margin note were made from that check's run
folders (build/signoff/vco/spec, copied out of the clone) by scripts/datasheet_plots.py,
sweeps/model_sweep.py, sweeps/calibration_sweep.py and scripts/lock_scan.py, the scripts behind
`make plots`, `make model-sweep`, `make calibration-sweep` and `make lock-scan`. The static tuning
note and its plot come from `make static` on the same circuits. The clean-clone check of the
review mends after it (ba477b4) gave the same values table row for row, and the plots made again
from its folders are unchanged.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | enable, active high; with en low every branch is off and outp and outn are low |
| band0, band1, band2 | input | coarse band code, band 0 lowest, driven by the calibration counter |
| vfine | input | fine tune, 0.3 to 1.5 V, frequency rises with it; drive it through 1 kOhm with no capacitance at the pin, as every bench does, with a loop filter's capacitors behind that resistor. The varactors' wells sit on vfine, so a capacitance at the pin raises every band's frequency, and with it the lowest band edge at ss, -10 C, 1.98 V with low poly and MIM (design notes, Crossings) misses 398 MHz. No bench varies the pin's termination |
| iref | input | 20 uA reference current into the bias mirror |
| outp, outn | output | differential rail-to-rail clock, each into the clock pin of a sky130_fd_sc_hd__dfxbp_1 |

The counter's own ports are in the band calibration note.

## Operating range

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -10 to 70 C |
| Fine tune | 0.3 to 1.5 V, held at 0.7 V during calibration; through 1 kOhm with no capacitance at the pin, which would raise every band (see Ports) |
| Reference current | 20 uA |
| Calibration reference clock | 16 MHz |

## Band map

![Band map](plots/band_map.png)

Frequency in MHz of every band at the calibration voltage of 0.7 V, where the counter measures
it, from the model bench's transistor runs on the extracted core (sign-off run). The plot shows
the model fitted at tt against the transistor points at tt, and the spread of the five corners'
fits.

| Corner | Band 0 | Band 1 | Band 2 | Band 3 | Band 4 | Band 5 | Band 6 | Band 7 |
|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 352.9 | 370.2 | 391.7 | 414.4 | 440.9 | 464.0 | 485.2 | 513.6 |
| ss, 1.62 V, -10 C | 385.8 | 406.1 | 430.4 | 456.8 | 483.3 | 510.0 | 535.3 | 567.7 |
| ss, 1.62 V, 70 C | 318.9 | 335.6 | 356.2 | 378.1 | 399.5 | 421.7 | 442.2 | 469.8 |
| ff, 1.98 V, -10 C | 389.4 | 407.2 | 429.4 | 452.6 | 484.0 | 507.7 | 529.2 | 557.6 |
| ff, 1.98 V, 70 C | 325.2 | 338.7 | 355.7 | 374.0 | 397.2 | 416.6 | 433.0 | 457.3 |

At the specification's band centre of 0.9 V, from the same runs:

| Corner | Band 0 | Band 1 | Band 2 | Band 3 | Band 4 | Band 5 | Band 6 | Band 7 |
|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 362.8 | 380.9 | 403.8 | 427.5 | 451.3 | 474.9 | 497.3 | 526.3 |
| ss, 1.62 V, -10 C | 396.0 | 417.1 | 442.8 | 470.1 | 494.1 | 521.5 | 547.9 | 581.0 |
| ss, 1.62 V, 70 C | 326.3 | 343.5 | 365.3 | 388.0 | 408.2 | 431.0 | 452.4 | 480.5 |
| ff, 1.98 V, -10 C | 400.2 | 418.8 | 442.5 | 466.7 | 495.4 | 519.9 | 542.4 | 571.8 |
| ff, 1.98 V, 70 C | 333.8 | 347.9 | 366.1 | 385.2 | 406.1 | 426.1 | 443.3 | 468.5 |

The ends of the code range at the ends of the fine range, tuning bench on the extracted core,
sign-off run:

| Corner | Band 0 at 0.3 V | Band 0 at 1.5 V | Band 7 at 0.3 V | Band 7 at 1.5 V |
|---|---|---|---|---|
| tt, 1.80 V, 27 C | 337.1 | 371.9 | 489.7 | 541.5 |
| ss, 1.62 V, -10 C | 365.8 | 404.7 | 539.9 | 595.6 |
| ss, 1.62 V, 70 C | 301.5 | 331.0 | 445.9 | 488.9 |
| ff, 1.98 V, -10 C | 377.3 | 414.3 | 537.7 | 594.0 |
| ff, 1.98 V, 70 C | 313.8 | 342.0 | 439.7 | 482.3 |

Every band overlaps the next by at least 33.7% of the wider fine range, and no fine step reverses
(tuning bench, sign-off run). Each band's fine range is 8.7 to 11.7% of its frequency. The
model's fine-tune curves in 50 mV steps keep the band order and rise at every step at every
corner, flat top included (model sweep note). The crossings of supply, temperature and poly are in the
design notes.

## Fine gain

![Fine gain](plots/fine_gain.png)

The gain between 0.8 and 1.0 V is 28.7 to 67.8 MHz/V over every band and corner (tuning bench,
extracted core, sign-off run), lowest at band 0 at ss_hot and highest at band 3 at ff_cold.
Bands 0 to 3 have section e's step near 0.7 V and bands 4 to 7 have it parked, so the lower bands
have the higher fractional gain (8.8 to 14.6%/V against 9.2 to 11.8%/V over the five corners, tuning bench).

![Settled gain against vfine](plots/static_gain.png)

The local gain against vfine, between levels 0.1 V apart from 0.3 to 1.5 V, each level run from
its own operating point (`make static`, static tuning note, extracted core, bands 0, 4 and 7 at
tt, ss_cold and ff_hot), peaks at 45 to 73 MHz/V between 0.55 and 0.75 V and falls under a tenth
of its peak above 1.24 to 1.34 V, since no varactor step lies above about 1.05 V (the top tap must
fit under 1.62 V at ss_cold). The usable range is where the gain stays above a tenth of its peak:

| Band | tt | ss_cold | ff_hot | Frequency above it |
|---|---|---|---|---|
| 0 | 0.3 to 1.28 V (peak 53.2 MHz/V) | 0.3 to 1.24 V (60.4) | 0.3 to 1.30 V (44.6) | 0.09 to 0.13% |
| 4 | 0.3 to 1.33 V (54.7) | 0.3 to 1.30 V (59.6) | 0.3 to 1.33 V (46.4) | 0.09% |
| 7 | 0.3 to 1.33 V (67.6) | 0.3 to 1.29 V (73.3) | 0.3 to 1.34 V (58.4) | 0.09 to 0.10% |

The last column is the share of the band's frequency at 1.5 V that lies above the usable range,
so a loop that tunes the VCO should treat 1.3 to 1.5 V as reserve with a gain of 1 to 7 MHz/V.
The calibration voltage of 0.7 V lies near every peak. The settled static figures agree with the
tuning bench's centre gains within 0.8%, and with the model bench's transistor levels at 0.7 and
0.9 V within 0.011%.

## Supply current

![Supply current](plots/supply_current.png)

| Corner | Supply current, bands 0 to 7 (mA) | With en low (uA) |
|---|---|---|
| tt | 2.04 to 2.50 | 0.021 |
| ss_cold | 1.72 to 2.12 | 0.003 |
| ss_hot | 1.79 to 2.21 | 0.019 |
| ff_cold | 2.41 to 2.90 | 0.038 |
| ff_hot | 2.43 to 2.90 | 1.10 |

Tuning bench on the extracted core (sign-off run), averaged over the fine sweep. It includes
the buffer and excludes the divider flip-flops, which have their own supply. The current with en
low is the standby bench at band 4 and 0.9 V, read from a transient once the operating point is
solved (extracted core, `signoff sim signoff/vco.toml standby` at the five corners on this
revision), with the bench's 20 uA reference source taken off; both outputs stay under 1 mV.

## Frequency after enable

Bands 0 and 7 at the ends of the fine range, from enable (startup bench, extracted core,
sign-off run):

| Corner | Enable to 90% amplitude (ns) | Buffer start-up (ns) | Frequency within 0.1% of final (ns) |
|---|---|---|---|
| tt | 45.5 to 71.1 | 92.9 to 101.2 | 175.2 to 195.5 |
| ss_cold | 70.7 to 98.6 | 124.0 to 137.7 | 178.8 to 238.3 |
| ss_hot | 64.2 to 88.3 | 116.8 to 126.0 | 171.2 to 225.9 |
| ff_cold | 39.9 to 59.0 | 77.1 to 81.8 | 175.3 to 184.8 |
| ff_hot | 39.1 to 48.7 | 68.6 to 73.2 | 174.1 to 174.6 |

The frequency settles last, with the ladder's control line, which starts high while the pair's
tail comes up. The calibration counter must therefore start no earlier than 300 ns after en rises,
so that its first code is counted on a settled frequency.

## Temperature drift at a fixed code

From the model bench's transistor points at the calibration voltage of 0.7 V (sign-off run), the
frequency at a fixed code falls by 0.236 to 0.239 %/K at 1.62 V (ss, -10 to 70 C) and by 0.225
to 0.251 %/K at 1.98 V (ff, -10 to 70 C); at 0.9 V the figures are 0.237 to 0.243 and 0.227 to
0.252 %/K. Over the 80 K range a fixed code therefore moves by 18 to 20%, more than one band's
fine range. After one calibration the loop holds lock while the drift stays within the lock
margin (see Calibration): 3.1 K (ff_cold) to 6.9 K (ss_cold) of temperature change either way,
after which the counter must run again. The taps follow the diodes' V_GS, which is why the drift
is larger than in the revision with a current through poly (0.18 to 0.22 %/K).

## Frequency spread

![Frequency spread](plots/spread.png)

At band 4 and 0.9 V, 30 fixed-seed mismatch samples at tt give 442.8 to 461.0 MHz with a sigma
of 0.99% of the mean (mismatch bench, extracted core, sign-off run).

## Other figures

| Figure | Value | Netlist, bench and run |
|---|---|---|
| Duty cycle | 49.0 to 50.1% | extracted core, tuning bench at band edges, five corners, sign-off run |
| Duty cycle under mismatch | 49.0 to 49.9% | extracted core, mismatch bench at band 7 and 1.5 V, 30 samples, tt, sign-off run |
| Drift of a fine level over its last 10 ns | at most 0.020% | extracted core, tuning and model benches, five corners, sign-off run |
| Divide-by-two ratio | 1.9998 to 2.0002 | extracted core, function bench, five corners, sign-off run |
| Buffer loop phase margin | 74.6 to 87.9 deg | schematic buffer, buffer_loop bench, five corners, sign-off run |
| Phase noise at 1 MHz | -98.8 to -100.7 dBc/Hz | Leeson estimate from the .ac tank Q and the .noise current of the whole IP, plus the varactor taps' FM (-117.3 to -118.8 dBc/Hz alone), band 4, 0.9 V, extracted core, five corners, sign-off run |
| Supply pushing | 31.9 to 92.2 MHz/V | extracted core, pushing bench, bands 0, 4 and 7, supply stepped 50 mV inward, five corners, sign-off run |

ngspice has no periodic noise analysis, so the phase noise is an estimate from .noise and the
tank Q, not a simulation of the running oscillator. The pushing misses the 30 MHz/V stretch
goal.

## Model

The Verilog-A model (model/vco.va, compiled by OpenVAF) gives each band a base frequency plus six
tanh steps in vfine, 0.15 V wide at 0.3 to 1.3 V in 0.2 V steps, with heights of at least zero,
and a differential sine of the tank's fitted amplitude about vdd/2. Every band's frequency
therefore rises with vfine over the whole fine range and flattens beyond it, as the transistors'
does. The model bench fits it at each corner to the transistors at 0.3, 0.6, 0.8, 1.0, 1.2 and
1.5 V and runs the compiled model at those levels and at 0.7 V (the calibration voltage) and
0.9 V, neither of which is a fit point.
The parameter defaults in the model file are placeholders, not a fit: each corner's fitted values
are the model bench's, which it gives to the model on a .model card.

| Figure | Value | Limit |
|---|---|---|
| Error at 0.9 V, 40 band centres of the five corners | 0.000 to 0.054% | 2% (specification), 0.3% (plan) |
| Error at 0.7 V, 40 bands of the five corners | at most 0.064% (ss_hot) | 0.5% (plan) |
| Largest error at any of the eight levels | 0.064% (ss_hot) | 0.5% (plan) |
| Reversals in 50 mV steps, five corners | 0 | 0 |
| Coverage of the swept model, five corners | 301.5 to 595.7 MHz, overlap at least 33.7% | 398 to 460 MHz |

The first three rows come from the model bench on the extracted core and the last two from the
model sweep of its fits (sign-off run and model sweep note). The
model's gain between levels was compared once with a 0.1 V transistor sweep of bands 0 and 7 at
ss_cold (design notes, Model): it follows the transistors' gain within 3.8 MHz/V, flat top
included, so it serves a loop simulation over the whole fine range.

## Calibration

The counter counts the divided VCO clock over 32 cycles of the 16 MHz reference (one count per
MHz of VCO frequency) for each code in turn, with vfine held at 0.7 V, and keeps the code closest
to the target. It is done 20.3 us after reset, which must come at least 300 ns after en rises.
With done it raises fail where even the kept code's count lies more than 24 counts from the
target: a stopped VCO, a target outside the band map, or a band map moved away from the target.
The system should then neither close its loop nor trust the band pins. Around the model fitted at
tt it chose the closest code with fail low at all five targets of the calibration bench (398, 412,
427, 443 and 460 MHz, sign-off run) and at all 32 targets from 398 to 460 MHz in 2 MHz steps
(calibration sweep note), both times on the model and on the transistors at 0.7 V. The reset test
finds no unknown output, and the counter's Icarus bench around a clock model of the band map keeps
the closest code and sets fail as expected in all ten of its cases, a stopped VCO and targets
past both ends of the map among them.

0.7 V is where the bands' fine ranges are centred in frequency (0.65 V at ss_hot to 0.82 V at
ff_cold). The lock margin is the least room between any target from 398 to 460 MHz in 0.25 MHz
steps and the nearer end of the band that the counter may keep for it, in percent of the target,
from the model bench's transistor levels at 0.3, 0.7 and 1.5 V (extracted core, sign-off run);
the temperature change held is the margin over the fixed-code drift at 0.7 V (see Temperature
drift at a fixed code):

| Corner | Lock margin | Temperature change held after one calibration |
|---|---|---|
| tt | 1.36% | 5.4 K |
| ss_cold | 1.64% | 6.9 K |
| ss_hot | 0.84% | 3.5 K |
| ff_cold | 0.79% | 3.1 K |
| ff_hot | 1.08% | 4.3 K |

Every kept band reaches its target, so the loop can lock right after calibration at every corner,
but the plan's margin of 1% is missed at ss_hot and ff_cold (signoff/pending). The margin counts
to 1.5 V; above 1.24 to 1.34 V, where the gain is under a tenth of its peak, lie 0.09 to 0.13% of
it (see Fine gain).

Through the stock OpenROAD flow on sky130hd (calibration_flow, sign-off run), with the divided
clock at 2.94 ns (band 7 at ss_cold, 567.7 MHz at 0.7 V, divided by two, with 20% margin):

| Figure | Value |
|---|---|
| Worst setup slack, slow corner, 5% derate | 0.369 ns |
| Worst hold slack, fast corner, 5% derate | 0.116 ns |
| Detailed-routing violations | 0 |
| Cells besides taps | 383 |
| Cell area | 3689 um2 |

## Layout

![Core layout](vco_core_layout.png)

The drawn core is 118.2 by 313.1 um with 364 extracted devices (319 MOS); its layout note has
the floorplan and matching.
