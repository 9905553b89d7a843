# Datasheet

maple-gyrator is a 400 MHz LC-style VCO on SKY130 whose inductor is a differential gyrator. Every
figure below is from the schematic (junction areas and estimated wire loads), from the whole
`signoff run` of signoff/vco.toml, unless it says otherwise. No figure comes from an extracted
layout or from the model yet, since neither exists.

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

Tank frequency in MHz at the two ends of the code range (tuning bench).

| Corner | Band 0 at 0.3 V | Band 0 at 1.5 V | Band 7 at 0.3 V | Band 7 at 1.5 V | Gain at band centres (MHz/V) | Supply current (mA) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 347.6 | 382.1 | 466.4 | 516.3 | 29.3 to 40.9 | 1.69 to 1.76 |
| ss, 1.62 V, -10 C | 387.8 | 421.0 | 523.1 | 570.4 | 32.0 to 44.5 | 1.45 to 1.49 |
| ss, 1.62 V, 70 C | 334.2 | 362.8 | 448.1 | 488.9 | 26.3 to 35.4 | 1.52 to 1.56 |
| ff, 1.98 V, -10 C | 361.8 | 402.5 | 480.5 | 539.3 | 37.8 to 54.7 | 1.98 to 2.06 |
| ff, 1.98 V, 70 C | 295.5 | 327.0 | 396.0 | 443.7 | 30.0 to 47.3 | 2.02 to 2.09 |

The band map at tt, band by band, is in the design notes (Band map at tt). The supply current
includes the buffer and excludes the divider flip-flops, which have their own supply.

## Other figures

| Figure | Value | Conditions |
|---|---|---|
| Frequency spread, sigma over mean | 0.87% | band 4, 0.9 V, 30 fixed-seed mismatch samples, tt |
| Duty cycle | 49.7 to 50.8% | band edges, five corners |
| Duty cycle under mismatch | 49.9 to 51.3% | band 7, 1.5 V, 30 samples, tt |
| Start-up, enable to 90% amplitude | 142 to 186 ns | bands 0 and 7, four corners; no settled figure at ss_cold |
| Buffer loop phase margin | 74.6 deg or more | five corners |
| Phase noise at 1 MHz | -92.2 to -92.5 dBc/Hz | Leeson estimate from .ac tank Q (0.5) and .noise, band 4, 0.9 V |
| Supply pushing | 3.2 to 38 MHz/V | bands 0, 4 and 7, vdd +/- 50 mV, except ss_cold (370 MHz/V) |
