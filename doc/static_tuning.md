# Static tuning run

Bands 0, 4 and 7 were run at vfine 0.3, 0.8, 0.9, 1.0 and 1.5 V on the extracted core (vco_core from its layout with extracted capacitance, the other blocks from their schematics). Each level starts from its own operating point. vfine is held at that DC value, the operating point is solved with the transient fallback off, and a transient of 300 ns follows from that point with the tuning bench's 1 ns, 20 uA differential kick across the tank. Every level therefore sees the varactor bias network at its settled value. The tuning and model benches step vfine through one record, so they are held to this run.

The frequency is read from v(xdut.tp) - v(xdut.tn) over the last 50 ns. The drift is the slope of a least-squares line through the cycle-by-cycle frequencies over the last 200 ns, given as the change over 10 ns in percent. A fit is used because single periods carry the time step's jitter of a few hundred ppm, which hides a slow drift when two 10 ns windows are compared. A level is read only if its drift stays within 0.002% per 10 ns and its envelope moves by under 1% over the same span; otherwise the run fails.

## Run

- Command: `signoff sim sweeps/static.toml static --corner tt,ss_cold,ff_hot -j 3 --out build/static`
- Tree: 5b05279f0ca8b5373af39a4f1662ddd52e339ba6
- Corners: tt, ss_cold and ff_hot
- Run folders: build/static/spec/static/CORNER

## Frequency

Frequencies are in MHz.

| Corner | Band | 0.3 V | 0.8 V | 0.9 V | 1.0 V | 1.5 V |
|---|---|---|---|---|---|---|
| tt | 0 | 341.440 | 360.132 | 364.814 | 368.445 | 374.056 |
| ss_cold | 0 | 370.200 | 394.036 | 398.698 | 402.414 | 407.692 |
| ff_hot | 0 | 318.247 | 331.351 | 335.438 | 338.725 | 343.822 |
| tt | 4 | 417.227 | 437.126 | 441.760 | 446.073 | 453.814 |
| ss_cold | 4 | 454.349 | 478.463 | 483.510 | 488.179 | 495.441 |
| ff_hot | 4 | 380.243 | 394.240 | 397.935 | 401.450 | 408.046 |
| tt | 7 | 486.980 | 512.174 | 517.958 | 523.483 | 532.935 |
| ss_cold | 7 | 535.691 | 565.761 | 572.003 | 577.779 | 586.545 |
| ff_hot | 7 | 438.155 | 456.400 | 461.219 | 465.744 | 474.368 |

## Fine gain

The local gain is taken between adjacent levels and the centre gain from 0.8 to 1.0 V, all in MHz/V.

| Corner | Band | 0.3 to 0.8 V | 0.8 to 0.9 V | 0.9 to 1.0 V | 1.0 to 1.5 V | Centre |
|---|---|---|---|---|---|---|
| tt | 0 | 37.38 | 46.82 | 36.32 | 11.22 | 41.57 |
| ss_cold | 0 | 47.67 | 46.62 | 37.16 | 10.56 | 41.89 |
| ff_hot | 0 | 26.21 | 40.87 | 32.88 | 10.19 | 36.87 |
| tt | 4 | 39.80 | 46.34 | 43.13 | 15.48 | 44.73 |
| ss_cold | 4 | 48.23 | 50.47 | 46.69 | 14.52 | 48.58 |
| ff_hot | 4 | 27.99 | 36.95 | 35.15 | 13.19 | 36.05 |
| tt | 7 | 50.39 | 57.84 | 55.26 | 18.90 | 56.55 |
| ss_cold | 7 | 60.14 | 62.41 | 57.76 | 17.53 | 60.09 |
| ff_hot | 7 | 36.49 | 48.19 | 45.25 | 17.25 | 46.72 |

## Settling

The largest drift is +0.00053% per 10 ns (band 7 at 0.8 V, ff_hot). The largest drift at each corner is listed below.

| Corner | Largest drift (% per 10 ns) | Where | Differential amplitude (V) |
|---|---|---|---|
| tt | +0.00033 | band 7 at 1.5 V | 0.296 to 0.510 |
| ss_cold | -0.00025 | band 4 at 0.3 V | 0.224 to 0.414 |
| ff_hot | +0.00053 | band 7 at 0.8 V | 0.330 to 0.557 |

## Agreement with the benches

The tuning bench's centre gain (0.8 to 1.0 V, read /work/main/build/signoff/vco, extracted core) is held to the static centre gain within 3%.

| Corner | Band | Static (MHz/V) | Tuning bench (MHz/V) | Difference (%) | Budget |
|---|---|---|---|---|---|
| tt | 0 | 41.57 | 41.60 | +0.08 | within |
| tt | 4 | 44.73 | 44.57 | -0.37 | within |
| tt | 7 | 56.55 | 56.21 | -0.60 | within |
| ss_cold | 0 | 41.89 | 41.91 | +0.05 | within |
| ss_cold | 4 | 48.58 | 48.78 | +0.42 | within |
| ss_cold | 7 | 60.09 | 60.12 | +0.05 | within |
| ff_hot | 0 | 36.87 | 36.89 | +0.05 | within |
| ff_hot | 4 | 36.05 | 35.90 | -0.41 | within |
| ff_hot | 7 | 46.72 | 46.89 | +0.37 | within |

Every centre gain is within the budget.

The model bench was not compared in this note, since no run of it was given.
