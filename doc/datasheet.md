# Datasheet

maple-gyrator is a 400 MHz LC-style VCO on SKY130 whose inductor is a differential gyrator, with
a band-calibration counter that picks its coarse band at power-up. Every figure below says which
run made it and whether it comes from the schematic (junction areas and estimated wire loads),
from the drawn core extracted with its capacitance, or from the Verilog-A model. In every
transistor run the core is the extracted one and the bias, ladder and buffer are schematic.

The sign-off run is the clean-clone `make check` of this revision. The plots, the model sweep note
and the calibration sweep note were made from that run's own folders (build/signoff/vco/spec) by
sweeps/model_sweep.py, sweeps/calibration_sweep.py and scripts/datasheet_plots.py, the scripts
behind `make model-sweep`, `make calibration-sweep` and `make plots`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | enable, active high; with en low every branch is off and outp and outn are low |
| band0, band1, band2 | input | coarse band code, band 0 lowest, driven by the calibration counter |
| vfine | input | fine tune, 0.3 to 1.5 V, frequency rises with it |
| iref | input | 20 uA reference current into the bias mirror |
| outp, outn | output | differential rail-to-rail clock, each into the clock pin of a sky130_fd_sc_hd__dfxbp_1 |

The counter's own ports are in the band calibration note.

## Operating range

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -10 to 70 C |
| Fine tune | 0.3 to 1.5 V, 0.9 V during calibration |
| Reference current | 20 uA |
| Calibration reference clock | 16 MHz |

## Band map

![Band map](plots/band_map.png)

Frequency in MHz of every band at the calibration fine voltage of 0.9 V, from the model bench's
transistor runs on the extracted core (sign-off run). The plot shows the model fitted at tt
against the transistor points at tt, and the spread of the five corners' fits.

| Corner | Band 0 | Band 1 | Band 2 | Band 3 | Band 4 | Band 5 | Band 6 | Band 7 |
|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 352.1 | 373.1 | 392.7 | 413.0 | 433.6 | 460.1 | 483.6 | 509.0 |
| ss, 1.62 V, -10 C | 377.1 | 401.9 | 424.4 | 448.5 | 470.1 | 500.8 | 529.9 | 561.9 |
| ss, 1.62 V, 70 C | 323.1 | 343.3 | 362.2 | 381.8 | 399.8 | 425.4 | 448.7 | 474.4 |
| ff, 1.98 V, -10 C | 387.5 | 409.4 | 430.0 | 451.1 | 474.9 | 502.2 | 526.0 | 551.8 |
| ff, 1.98 V, 70 C | 329.1 | 345.4 | 361.3 | 377.4 | 396.3 | 418.2 | 436.7 | 456.8 |

The ends of the code range at the ends of the fine range, tuning bench (levels held 45 ns) on the
extracted core, sign-off run:

| Corner | Band 0 at 0.3 V | Band 0 at 1.5 V | Band 7 at 0.3 V | Band 7 at 1.5 V |
|---|---|---|---|---|
| tt, 1.80 V, 27 C | 336.0 | 375.4 | 486.0 | 544.9 |
| ss, 1.62 V, -10 C | 356.4 | 404.5 | 529.8 | 605.0 |
| ss, 1.62 V, 70 C | 305.4 | 346.5 | 447.4 | 510.5 |
| ff, 1.98 V, -10 C | 368.5 | 409.6 | 527.3 | 585.5 |
| ff, 1.98 V, 70 C | 313.9 | 347.3 | 438.6 | 483.8 |

Every band overlaps the next by at least 39.9% of the wider fine range, and no fine step reverses
(tuning bench, sign-off run). The model's fine-tune curves in 50 mV steps at every corner keep
that order and coverage (model sweep note). The five crossings of supply, temperature and poly in
the design notes stay within 300.5 and 620.2 MHz with at least 23.7% of overlap.

## Fine gain

![Fine gain](plots/fine_gain.png)

The gain between 0.8 and 1.0 V is 25.5 to 63.3 MHz/V over every band and corner (tuning bench,
extracted core, sign-off run), lowest at band 0 at ff_hot and highest at band 7 at ss_cold.

## Supply current

![Supply current](plots/supply_current.png)

| Corner | Supply current, bands 0 to 7 (mA) |
|---|---|
| tt | 1.98 to 2.45 |
| ss_cold | 1.65 to 2.06 |
| ss_hot | 1.73 to 2.16 |
| ff_cold | 2.35 to 2.85 |
| ff_hot | 2.37 to 2.87 |

Tuning bench on the extracted core (sign-off run), averaged over the fine sweep. It includes
the buffer and excludes the divider flip-flops, which have their own supply.

## Temperature drift at a fixed code

From the model bench's transistor points at 0.9 V (sign-off run), the frequency at a fixed code
falls by 0.18 to 0.20 %/K at 1.62 V (ss, -10 to 70 C) and by 0.19 to 0.22 %/K at 1.98 V (ff, -10
to 70 C), more at the upper bands. Over the 80 K range a fixed code therefore moves by 14 to 17%,
more than one band's fine range (34.0 to 75.1 MHz over the bands and corners, model bench's
transistor points).
At about 0.8 MHz/K the narrowest band's fine range spans about 40 K, so a code calibrated at one
temperature with vfine near the centre holds over roughly 20 K either way, and a larger change
needs a new calibration.

## Frequency spread

![Frequency spread](plots/spread.png)

At band 4 and 0.9 V, 30 fixed-seed mismatch samples at tt give 431.5 to 445.8 MHz with a sigma
of 0.91% of the mean (mismatch bench, extracted core, sign-off run).

## Other figures

| Figure | Value | Netlist, bench and run |
|---|---|---|
| Duty cycle | 48.9 to 50.3% | extracted core, tuning bench at band edges, five corners, sign-off run |
| Duty cycle under mismatch | 49.3 to 50.4% | extracted core, mismatch bench at band 7 and 1.5 V, 30 samples, tt, sign-off run |
| Start-up, enable to 90% amplitude | 35.6 to 112.6 ns | extracted core, startup bench, bands 0 and 7, five corners, sign-off run |
| Buffer start-up | 86.2 to 153.8 ns | extracted core, startup bench, bands 0 and 7, five corners, sign-off run |
| Divide-by-two ratio | 1.99956 to 2.00019 | extracted core, function bench, five corners, sign-off run |
| Buffer loop phase margin | 74.6 to 87.9 deg | schematic buffer, buffer_loop bench, five corners, sign-off run |
| Phase noise at 1 MHz | -99.2 to -100.9 dBc/Hz | Leeson estimate from the .ac tank Q and the .noise current of the active inductor, band 4, 0.9 V, extracted core, five corners, sign-off run |
| Supply pushing | 29.6 to 85.5 MHz/V | extracted core, pushing bench, bands 0, 4 and 7, supply stepped 50 mV inward, five corners, sign-off run |

ngspice has no periodic noise analysis, so the phase noise is an estimate from .noise and the
tank Q, not a simulation of the running oscillator. The pushing misses the 30 MHz/V stretch
goal.

## Model

The Verilog-A model (model/vco.va, compiled by OpenVAF) gives each band a cubic in vfine about
0.9 V and a differential sine of the tank's fitted amplitude about vdd/2. The model bench fits
it at each corner to the transistors at 0.3, 0.6, 0.8, 1.0, 1.2 and 1.5 V and runs the compiled
model at 0.9 V, which is never a fit point. At the 40 band centres of the five corners the model
is within 0.0025 to 0.133% of the transistors (largest at ff_cold), against the specification's
2% (model bench on the extracted core, sign-off run). Between the fit points the cubic's slope in
50 mV steps runs from 6.9 to 74.6 MHz/V, so the model is meant for frequency and band order, not
for local gain at the ends of the fine range.

## Calibration

The counter counts the divided VCO clock over 32 cycles of the 16 MHz reference (one count per
MHz of VCO frequency) for each code in turn and keeps the code closest to the target. It is done
20.3 us after reset. Around the model fitted at tt it chose the closest code at all five targets
of the calibration bench (398, 412, 427, 443 and 460 MHz, sign-off run) and at all 32 targets
from 398 to 460 MHz in 2 MHz steps (calibration sweep note), both times on the model and on
the transistors at 0.9 V. The reset test finds no unknown output, and the counter's Icarus bench
around a clock model of the band map keeps the closest code at all nine of its targets.

Through the stock OpenROAD flow on sky130hd (calibration_flow, sign-off run), with the divided
clock at 2.966 ns (band 7 at ss_cold, 561.9 MHz at 0.9 V, divided by two, with 20% margin):

| Figure | Value |
|---|---|
| Worst setup slack, slow corner, 5% derate | 0.355 ns |
| Worst hold slack, fast corner, 5% derate | 0.148 ns |
| Detailed-routing violations | 0 |
| Cells besides taps | 367 |
| Cell area | 3611 um2 |

## Layout

![Core layout](vco_core_layout.png)

The drawn core is 135.4 by 346.7 um with 355 extracted devices; its layout note has the
floorplan and matching.
