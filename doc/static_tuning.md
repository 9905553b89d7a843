# Static tuning run

Bands 0, 4 and 7 were run at vfine 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4 and 1.5 V on the extracted core (vco_core from its layout with extracted capacitance, the other blocks from their schematics). Each level starts from its own operating point. vfine is held at that DC value, the operating point is solved with the transient fallback off, and a transient of 300 ns follows from that point with the tuning bench's 1 ns, 20 uA differential kick across the tank. Every level therefore sees the varactor bias network at its settled value. The tuning and model benches step vfine through one record, so they are held to this run.

The frequency is read from v(xdut.tp) - v(xdut.tn) over the last 50 ns. The drift is the slope of a least-squares line through the cycle-by-cycle frequencies over the last 200 ns, given as the change over 10 ns in percent. A fit is used because single periods carry the time step's jitter of a few hundred ppm, which hides a slow drift when two 10 ns windows are compared. A level is read only if its drift stays within 0.002% per 10 ns and its envelope moves by under 1% over the same span; otherwise the run fails.

## Run

- Command: `signoff sim sweeps/static.toml static --corner tt,ss_cold,ff_hot -j 3 --out build/static`
- Tree: 499731dcfddbc094c4f08bcac2182a24ebe9a3a7 with uncommitted changes
- Corners: tt, ss_cold and ff_hot
- Run folders: build/static/spec/static/CORNER

## Frequency

Frequencies are in MHz.

| Corner | Band | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | 1.1 V | 1.2 V | 1.3 V | 1.4 V | 1.5 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 337.060 | 339.666 | 343.365 | 347.747 | 352.899 | 358.222 | 362.825 | 366.395 | 369.189 | 370.872 | 371.539 | 371.773 | 371.851 |
| ss_cold | 0 | 365.819 | 369.746 | 374.277 | 379.741 | 385.778 | 391.469 | 396.000 | 399.645 | 402.478 | 403.916 | 404.451 | 404.628 | 404.689 |
| ff_hot | 0 | 313.846 | 315.197 | 317.710 | 321.117 | 325.182 | 329.646 | 333.779 | 337.028 | 339.498 | 341.072 | 341.726 | 341.947 | 342.024 |
| tt | 4 | 421.673 | 425.195 | 429.967 | 435.402 | 440.877 | 446.255 | 451.274 | 455.822 | 459.569 | 461.998 | 463.143 | 463.540 | 463.679 |
| ss_cold | 4 | 460.560 | 465.655 | 471.449 | 477.414 | 483.251 | 488.895 | 494.162 | 498.935 | 502.699 | 504.858 | 505.718 | 506.006 | 506.119 |
| ff_hot | 4 | 383.313 | 385.207 | 388.410 | 392.615 | 397.253 | 401.794 | 406.075 | 409.905 | 413.091 | 415.264 | 416.296 | 416.655 | 416.808 |
| tt | 7 | 489.717 | 494.144 | 500.104 | 506.861 | 513.599 | 520.123 | 526.339 | 531.927 | 536.571 | 539.562 | 540.873 | 541.338 | 541.480 |
| ss_cold | 7 | 539.944 | 546.271 | 553.326 | 560.655 | 567.726 | 574.648 | 581.076 | 586.901 | 591.514 | 594.051 | 595.038 | 595.338 | 595.468 |
| ff_hot | 7 | 439.732 | 442.105 | 446.192 | 451.513 | 457.355 | 463.152 | 468.554 | 473.428 | 477.543 | 480.291 | 481.601 | 482.107 | 482.266 |

## Fine gain

The local gain is taken between adjacent levels and the centre gain from 0.8 to 1.0 V, all in MHz/V.

| Corner | Band | 0.3 to 0.4 V | 0.4 to 0.5 V | 0.5 to 0.6 V | 0.6 to 0.7 V | 0.7 to 0.8 V | 0.8 to 0.9 V | 0.9 to 1.0 V | 1.0 to 1.1 V | 1.1 to 1.2 V | 1.2 to 1.3 V | 1.3 to 1.4 V | 1.4 to 1.5 V | Centre |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 26.07 | 36.99 | 43.82 | 51.51 | 53.24 | 46.03 | 35.70 | 27.95 | 16.83 | 6.67 | 2.34 | 0.78 | 40.86 |
| ss_cold | 0 | 39.27 | 45.31 | 54.64 | 60.36 | 56.91 | 45.31 | 36.45 | 28.32 | 14.38 | 5.35 | 1.76 | 0.62 | 40.88 |
| ff_hot | 0 | 13.51 | 25.13 | 34.07 | 40.65 | 44.64 | 41.33 | 32.50 | 24.70 | 15.74 | 6.54 | 2.21 | 0.77 | 36.91 |
| tt | 4 | 35.23 | 47.72 | 54.35 | 54.75 | 53.77 | 50.19 | 45.49 | 37.46 | 24.30 | 11.44 | 3.98 | 1.39 | 47.84 |
| ss_cold | 4 | 50.95 | 57.94 | 59.65 | 58.37 | 56.44 | 52.67 | 47.73 | 37.64 | 21.59 | 8.60 | 2.88 | 1.13 | 50.20 |
| ff_hot | 4 | 18.94 | 32.03 | 42.05 | 46.38 | 45.41 | 42.81 | 38.30 | 31.86 | 21.74 | 10.31 | 3.60 | 1.53 | 40.56 |
| tt | 7 | 44.27 | 59.60 | 67.57 | 67.38 | 65.24 | 62.16 | 55.89 | 46.43 | 29.91 | 13.11 | 4.65 | 1.42 | 59.02 |
| ss_cold | 7 | 63.27 | 70.56 | 73.29 | 70.71 | 69.22 | 64.28 | 58.25 | 46.14 | 25.37 | 9.86 | 3.00 | 1.30 | 61.26 |
| ff_hot | 7 | 23.73 | 40.87 | 53.22 | 58.42 | 57.97 | 54.02 | 48.74 | 41.15 | 27.48 | 13.11 | 5.06 | 1.58 | 51.38 |

## Usable fine range

The usable range ends where the local gain falls under 0.1 of its peak, interpolated between the midpoints of adjacent levels; the frequency between that voltage and 1.5 V is the share of the band's frequency at 1.5 V that lies above it, interpolated between levels.

| Corner | Band | Peak gain (MHz/V) | At (V) | Usable range (V) | Frequency above it (%) |
|---|---|---|---|---|---|
| tt | 0 | 53.2 | 0.75 | 0.3 to 1.28 | 0.12 |
| ss_cold | 0 | 60.4 | 0.65 | 0.3 to 1.24 | 0.13 |
| ff_hot | 0 | 44.6 | 0.75 | 0.3 to 1.30 | 0.09 |
| tt | 4 | 54.7 | 0.65 | 0.3 to 1.33 | 0.09 |
| ss_cold | 4 | 59.6 | 0.55 | 0.3 to 1.30 | 0.09 |
| ff_hot | 4 | 46.4 | 0.65 | 0.3 to 1.33 | 0.09 |
| tt | 7 | 67.6 | 0.55 | 0.3 to 1.33 | 0.09 |
| ss_cold | 7 | 73.3 | 0.55 | 0.3 to 1.29 | 0.09 |
| ff_hot | 7 | 58.4 | 0.65 | 0.3 to 1.34 | 0.10 |

## Settling

The largest drift is +0.00185% per 10 ns (band 7 at 0.8 V, ff_hot). The largest drift at each corner is listed below.

| Corner | Largest drift (% per 10 ns) | Where | Differential amplitude (V) |
|---|---|---|---|
| tt | +0.00029 | band 4 at 1.5 V | 0.291 to 0.488 |
| ss_cold | -0.00081 | band 7 at 1.4 V | 0.221 to 0.393 |
| ff_hot | +0.00185 | band 7 at 0.8 V | 0.327 to 0.537 |

## Agreement with the benches

The tuning bench's centre gain (0.8 to 1.0 V, read build/signoff/vco, extracted core) is held to the static centre gain within 3%.

| Corner | Band | Static (MHz/V) | Tuning bench (MHz/V) | Difference (%) | Budget |
|---|---|---|---|---|---|
| tt | 0 | 40.86 | 40.80 | -0.15 | within |
| tt | 4 | 47.84 | 47.92 | +0.17 | within |
| tt | 7 | 59.02 | 58.84 | -0.31 | within |
| ss_cold | 0 | 40.88 | 40.81 | -0.18 | within |
| ss_cold | 4 | 50.20 | 50.10 | -0.20 | within |
| ss_cold | 7 | 61.26 | 61.11 | -0.25 | within |
| ff_hot | 0 | 36.91 | 37.03 | +0.32 | within |
| ff_hot | 4 | 40.56 | 40.51 | -0.12 | within |
| ff_hot | 7 | 51.38 | 51.78 | +0.77 | within |

Every centre gain is within the budget.

The model bench's transistor points at 0.9 V (its check level) and 0.7 V (its calibration voltage), read build/signoff/vco (extracted core), are held to the static frequency at the same level within 0.1%.

| Corner, level | Band | Static (MHz) | Model bench (MHz) | Difference (%) | Budget |
|---|---|---|---|---|---|
| tt, 0.9 V | 0 | 362.825 | 362.834 | +0.002 | within |
| tt, 0.9 V | 4 | 451.274 | 451.282 | +0.002 | within |
| tt, 0.9 V | 7 | 526.339 | 526.291 | -0.009 | within |
| ss_cold, 0.9 V | 0 | 396.000 | 396.024 | +0.006 | within |
| ss_cold, 0.9 V | 4 | 494.162 | 494.143 | -0.004 | within |
| ss_cold, 0.9 V | 7 | 581.076 | 581.010 | -0.011 | within |
| ff_hot, 0.9 V | 0 | 333.779 | 333.796 | +0.005 | within |
| ff_hot, 0.9 V | 4 | 406.075 | 406.059 | -0.004 | within |
| ff_hot, 0.9 V | 7 | 468.554 | 468.529 | -0.006 | within |
| tt, 0.7 V | 0 | 352.899 | 352.895 | -0.001 | within |
| tt, 0.7 V | 4 | 440.877 | 440.864 | -0.003 | within |
| tt, 0.7 V | 7 | 513.599 | 513.610 | +0.002 | within |
| ss_cold, 0.7 V | 0 | 385.778 | 385.786 | +0.002 | within |
| ss_cold, 0.7 V | 4 | 483.251 | 483.254 | +0.001 | within |
| ss_cold, 0.7 V | 7 | 567.726 | 567.697 | -0.005 | within |
| ff_hot, 0.7 V | 0 | 325.182 | 325.196 | +0.004 | within |
| ff_hot, 0.7 V | 4 | 397.253 | 397.245 | -0.002 | within |
| ff_hot, 0.7 V | 7 | 457.355 | 457.331 | -0.005 | within |

Every transistor point is within the budget.
