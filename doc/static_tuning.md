# Static tuning run

Bands 0, 4 and 7 were run at vfine 0.3, 0.8, 0.9, 1.0 and 1.5 V on the extracted core (vco_core from its layout with extracted capacitance, the other blocks from their schematics). Each level starts from its own operating point. vfine is held at that DC value, the operating point is solved with the transient fallback off, and a transient of 300 ns follows from that point with the tuning bench's 1 ns, 20 uA differential kick across the tank. Every level therefore sees the varactor bias network at its settled value. The tuning and model benches step vfine through one record, so they are held to this run.

The frequency is read from v(xdut.tp) - v(xdut.tn) over the last 50 ns. The drift is the slope of a least-squares line through the cycle-by-cycle frequencies over the last 200 ns, given as the change over 10 ns in percent. A fit is used because single periods carry the time step's jitter of a few hundred ppm, which hides a slow drift when two 10 ns windows are compared. A level is read only if its drift stays within 0.002% per 10 ns and its envelope moves by under 1% over the same span; otherwise the run fails.

## Run

- Command: `signoff sim sweeps/static.toml static --corner tt,ss_cold,ff_hot -j 3 --out build/static`
- Tree: 919a9af7bb15a0ebe4c613e2e27eee1df31523b4 with uncommitted changes
- Corners: tt, ss_cold and ff_hot
- Run folders: build/static/spec/static/CORNER

## Frequency

Frequencies are in MHz.

| Corner | Band | 0.3 V | 0.8 V | 0.9 V | 1.0 V | 1.5 V |
|---|---|---|---|---|---|---|
| tt | 0 | 340.427 | 359.107 | 363.751 | 367.356 | 372.890 |
| ss_cold | 0 | 368.424 | 392.226 | 396.823 | 400.507 | 405.613 |
| ff_hot | 0 | 317.655 | 330.799 | 334.865 | 338.127 | 343.166 |
| tt | 4 | 416.058 | 435.914 | 440.515 | 444.837 | 452.445 |
| ss_cold | 4 | 452.394 | 476.481 | 481.486 | 486.131 | 493.150 |
| ff_hot | 4 | 379.508 | 393.519 | 397.196 | 400.695 | 407.214 |
| tt | 7 | 485.542 | 510.733 | 516.476 | 521.986 | 531.303 |
| ss_cold | 7 | 533.322 | 563.372 | 569.567 | 575.303 | 583.843 |
| ff_hot | 7 | 437.231 | 455.457 | 460.281 | 464.835 | 473.367 |

## Fine gain

The local gain is taken between adjacent levels and the centre gain from 0.8 to 1.0 V, all in MHz/V.

| Corner | Band | 0.3 to 0.8 V | 0.8 to 0.9 V | 0.9 to 1.0 V | 1.0 to 1.5 V | Centre |
|---|---|---|---|---|---|---|
| tt | 0 | 37.36 | 46.44 | 36.05 | 11.07 | 41.25 |
| ss_cold | 0 | 47.61 | 45.96 | 36.85 | 10.21 | 41.40 |
| ff_hot | 0 | 26.29 | 40.66 | 32.62 | 10.08 | 36.64 |
| tt | 4 | 39.71 | 46.00 | 43.23 | 15.22 | 44.61 |
| ss_cold | 4 | 48.17 | 50.05 | 46.45 | 14.04 | 48.25 |
| ff_hot | 4 | 28.02 | 36.77 | 34.99 | 13.04 | 35.88 |
| tt | 7 | 50.38 | 57.43 | 55.10 | 18.64 | 56.27 |
| ss_cold | 7 | 60.10 | 61.94 | 57.37 | 17.08 | 59.66 |
| ff_hot | 7 | 36.45 | 48.24 | 45.54 | 17.06 | 46.89 |

## Settling

The largest drift is +0.00063% per 10 ns (band 7 at 1.5 V, ff_hot). The largest drift at each corner is listed below.

| Corner | Largest drift (% per 10 ns) | Where | Differential amplitude (V) |
|---|---|---|---|
| tt | +0.00063 | band 7 at 1.0 V | 0.295 to 0.509 |
| ss_cold | -0.00026 | band 4 at 1.5 V | 0.223 to 0.412 |
| ff_hot | +0.00063 | band 7 at 1.5 V | 0.329 to 0.556 |

## Agreement with the benches

The tuning bench's centre gain (0.8 to 1.0 V, read build/signoff/vco, extracted core) is held to the static centre gain within 3%.

| Corner | Band | Static (MHz/V) | Tuning bench (MHz/V) | Difference (%) | Budget |
|---|---|---|---|---|---|
| tt | 0 | 41.25 | 41.45 | +0.49 | within |
| tt | 4 | 44.61 | 44.86 | +0.55 | within |
| tt | 7 | 56.27 | 56.03 | -0.42 | within |
| ss_cold | 0 | 41.40 | 41.43 | +0.06 | within |
| ss_cold | 4 | 48.25 | 48.05 | -0.42 | within |
| ss_cold | 7 | 59.66 | 59.43 | -0.38 | within |
| ff_hot | 0 | 36.64 | 36.92 | +0.77 | within |
| ff_hot | 4 | 35.88 | 35.63 | -0.70 | within |
| ff_hot | 7 | 46.89 | 46.87 | -0.05 | within |

Every centre gain is within the budget.

The model bench's transistor points at 0.9 V (its check level, read build/signoff/vco, extracted core) are held to the static frequency at 0.9 V within 0.1%.

| Corner | Band | Static (MHz) | Model bench (MHz) | Difference (%) | Budget |
|---|---|---|---|---|---|
| tt | 0 | 363.751 | 363.760 | +0.002 | within |
| tt | 4 | 440.515 | 440.521 | +0.001 | within |
| tt | 7 | 516.476 | 516.393 | -0.016 | within |
| ss_cold | 0 | 396.823 | 396.851 | +0.007 | within |
| ss_cold | 4 | 481.486 | 481.487 | +0.000 | within |
| ss_cold | 7 | 569.567 | 569.544 | -0.004 | within |
| ff_hot | 0 | 334.865 | 334.858 | -0.002 | within |
| ff_hot | 4 | 397.196 | 397.195 | +0.000 | within |
| ff_hot | 7 | 460.281 | 460.282 | +0.000 | within |

Every check point is within the budget.
