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

Tank frequency in MHz at the two ends of the code range (tuning bench, levels held 45 ns). The
schematic columns are from a run one revision before the last two tap changes; the extracted
columns are from the drawn core (capacitance extraction) with the final taps.

| Corner | Schematic, band 0 at 0.3 V | Schematic, band 7 at 1.5 V | Extracted, band 0 at 0.3 V | Extracted, band 7 at 1.5 V |
|---|---|---|---|---|
| tt, 1.80 V, 27 C | 306.7 | 575.4 | 251.7 | 479.5 |
| ss, 1.62 V, -10 C | 330.0 | 640.3 | 263.6 | 523.8 |
| ss, 1.62 V, 70 C | 277.7 | 535.0 | 225.8 | 442.2 |
| ff, 1.98 V, -10 C | 336.2 | 616.6 | 279.2 | 518.1 |
| ff, 1.98 V, 70 C | 275.1 | 503.1 | 231.3 | 424.6 |

On the extracted core the top band does not reach 460 MHz at ss_hot and ff_hot, the bands leave
gaps at ff_hot and the centre gain of the lowest bands falls to 15.3 MHz/V, so coverage is not
yet met (see the pending list). The supply current includes the buffer and excludes the divider
flip-flops, which have their own supply.

## Other figures

| Figure | Value | Netlist and conditions |
|---|---|---|
| Supply current | 1.72 to 2.21 mA | extracted core, every band, tt |
| Frequency spread, sigma over mean | 0.99% | extracted core, band 4, 0.9 V, 22 of 30 fixed-seed samples, tt (1.01% over 30 on the schematic) |
| Duty cycle | 48.7 to 50.2% | extracted core, band edges, five corners |
| Duty cycle under mismatch | 49.0 to 49.9% | extracted core, band 7, 1.5 V, 22 samples, tt |
| Start-up, enable to 90% amplitude | 13.5 to 60.4 ns | schematic, bands 0 and 7, five corners |
| Buffer start-up | 32.9 to 87.6 ns | schematic, bands 0 and 7, five corners |
| Buffer loop phase margin | 83.0 deg | schematic, tt |
| Phase noise at 1 MHz | -100.7 to -101.8 dBc/Hz | Leeson estimate from .ac tank Q and .noise, band 4, 0.9 V, schematic, ss_cold and ff_hot |

Supply pushing, the model, the band calibration and the full datasheet plots are not yet done.
