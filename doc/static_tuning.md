# Static tuning run

Bands 0, 4 and 7 were run at vfine 0.3, 0.8, 0.9, 1.0 and 1.5 V on the extracted core (vco_core from its layout with extracted capacitance, the other blocks from their schematics). Each level starts from its own operating point. vfine is held at that DC value, the operating point is solved with the transient fallback off, and a transient of 600 ns follows from that point with the tuning bench's 1 ns, 20 uA differential kick across the tank. Every level therefore sees the varactor bias network at its settled value. The tuning and model benches step vfine through one record, so they are held to this run.

The frequency is read from v(xdut.tp) - v(xdut.tn) over the last 50 ns. The drift is the slope of a least-squares line through the cycle-by-cycle frequencies over the last 200 ns, given as the change over 10 ns in percent. A fit is used because single periods carry the time step's jitter of a few hundred ppm, which hides a slow drift when two 10 ns windows are compared. A level is read only if its drift stays within 0.002% per 10 ns and its envelope moves by under 1% over the same span; otherwise the run fails.

## Run

- Command: `signoff sim sweeps/static.toml static --corner tt,ss_cold,ff_hot -j 3 --out build/static`
- Tree: 4c2955d30ec531bbf569cd50ad6d1ad62439d24c with uncommitted changes
- Corners: tt, ss_cold and ff_hot
- Run folders: build/static/spec/static/CORNER

## Frequency

Frequencies are in MHz.

| Corner | Band | 0.3 V | 0.8 V | 0.9 V | 1.0 V | 1.5 V |
|---|---|---|---|---|---|---|
| tt | 0 | 335.875 | 351.488 | 355.322 | 359.038 | 377.314 |
| ss_cold | 0 | 356.299 | 374.663 | 378.391 | 382.125 | 404.612 |
| ff_hot | 0 | 313.830 | 329.030 | 332.386 | 336.122 | 350.059 |
| tt | 4 | 414.823 | 432.680 | 437.271 | 441.813 | 465.788 |
| ss_cold | 4 | 444.087 | 466.896 | 471.890 | 477.170 | 506.378 |
| ff_hot | 4 | 381.648 | 396.116 | 400.228 | 404.399 | 421.467 |
| tt | 7 | 486.036 | 507.935 | 513.748 | 519.330 | 547.857 |
| ss_cold | 7 | 529.720 | 557.950 | 563.874 | 570.003 | 605.063 |
| ff_hot | 7 | 438.599 | 456.662 | 461.717 | 467.020 | 487.648 |

## Fine gain

The local gain is taken between adjacent levels and the centre gain from 0.8 to 1.0 V, all in MHz/V.

| Corner | Band | 0.3 to 0.8 V | 0.8 to 0.9 V | 0.9 to 1.0 V | 1.0 to 1.5 V | Centre |
|---|---|---|---|---|---|---|
| tt | 0 | 31.23 | 38.34 | 37.16 | 36.55 | 37.75 |
| ss_cold | 0 | 36.73 | 37.28 | 37.33 | 44.97 | 37.31 |
| ff_hot | 0 | 30.40 | 33.56 | 37.36 | 27.87 | 35.46 |
| tt | 4 | 35.72 | 45.90 | 45.42 | 47.95 | 45.66 |
| ss_cold | 4 | 45.62 | 49.94 | 52.80 | 58.42 | 51.37 |
| ff_hot | 4 | 28.94 | 41.12 | 41.71 | 34.14 | 41.41 |
| tt | 7 | 43.80 | 58.13 | 55.82 | 57.05 | 56.98 |
| ss_cold | 7 | 56.46 | 59.24 | 61.29 | 70.12 | 60.26 |
| ff_hot | 7 | 36.13 | 50.54 | 53.03 | 41.26 | 51.79 |

## Settling

The largest drift is -0.00066% per 10 ns (band 4 at 1.5 V, tt). The largest drift at each corner is listed below.

| Corner | Largest drift (% per 10 ns) | Where | Differential amplitude (V) |
|---|---|---|---|
| tt | -0.00066 | band 4 at 1.5 V | 0.265 to 0.458 |
| ss_cold | -0.00022 | band 4 at 0.8 V | 0.212 to 0.387 |
| ff_hot | -0.00053 | band 4 at 1.5 V | 0.288 to 0.493 |

## Agreement with the benches

The tuning and model benches were not compared in this note, since no run of either was given to it.
