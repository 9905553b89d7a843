# Datasheet

maple-gyrator is a 400 MHz LC-style VCO on SKY130 whose inductor is a differential gyrator. Each
figure below says whether it comes from the schematic (junction areas and estimated wire loads)
or from the drawn core, extracted with its capacitance, and every figure is from `signoff sim`
runs of the benches named. No figure comes from a model yet, since none exists.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | enable, active high; with en low every branch is off and outp and outn are low |
| band0, band1, band2 | input | static coarse band code, band 0 lowest |
| vfine | input | fine tune, 0.3 to 1.5 V, frequency rises with it |
| iref | input | 20 uA reference current into the bias mirror |
| outp, outn | output | differential rail-to-rail clock, each into the clock pin of a sky130_fd_sc_hd__dfxbp_1 |

## Band edges over corners

Tank frequency in MHz at the two ends of the code range, tuning bench (levels held 45 ns) on the
extracted core, clean-clone sign-off run of this revision.

| Corner | Band 0 at 0.3 V | Band 0 at 1.5 V | Band 7 at 0.3 V | Band 7 at 1.5 V | Fine gain at band centres (MHz/V) |
|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 333.0 | 371.7 | 483.9 | 541.9 | 31.8 to 49.3 |
| ss, 1.62 V, -10 C | 350.2 | 397.1 | 524.7 | 598.2 | 38.8 to 61.9 |
| ss, 1.62 V, 70 C | 300.9 | 341.1 | 443.0 | 504.8 | 33.4 to 52.5 |
| ff, 1.98 V, -10 C | 367.5 | 408.1 | 528.2 | 585.5 | 34.8 to 54.3 |
| ff, 1.98 V, 70 C | 312.9 | 346.0 | 438.4 | 483.1 | 25.3 to 39.1 |

Every band overlaps the next by at least 39% of the wider fine range, and no fine step reverses.
The five crossings of supply, temperature and poly in the design notes stay within 300.5 and
620.2 MHz with at least 23.7% of overlap. The supply current includes the buffer and excludes the
divider flip-flops, which have their own supply.

## Other figures

| Figure | Value | Netlist and conditions |
|---|---|---|
| Supply current | 1.98 to 2.45 mA | extracted core, every band, tt |
| Frequency spread, sigma over mean | 0.95% | extracted core, band 4, 0.9 V, 30 fixed-seed samples, tt |
| Duty cycle | 48.8 to 50.3% | extracted core, band edges, five corners |
| Duty cycle under mismatch | 49.2 to 50.2% | extracted core, band 7, 1.5 V, 30 samples, tt |
| Start-up, enable to 90% amplitude | 37.2 to 89.9 ns | extracted core, bands 0 and 7, five corners |
| Buffer start-up | 77.6 to 140.6 ns | extracted core, bands 0 and 7, five corners |
| Buffer loop phase margin | 74.6 to 87.9 deg | schematic buffer, five corners |
| Phase noise at 1 MHz | -99.5 to -101.1 dBc/Hz | Leeson estimate from .ac tank Q and .noise, band 4, 0.9 V, extracted core, five corners |
| Supply pushing | 30 to 85 MHz/V | extracted core, bands 0, 4 and 7, supply stepped 50 mV inward, five corners |

The model, the band calibration and the datasheet plots are not yet done.
