# Static tuning run

Bands 0, 4 and 7 were run at vfine 0.3, 0.8, 0.9, 1.0 and 1.5 V on the extracted core (vco_core from its layout with extracted capacitance, the other blocks from their schematics). Each level starts from its own operating point. vfine is held at that DC value, the operating point is solved with the transient fallback off, and a transient of 300 ns follows from that point with the tuning bench's 1 ns, 20 uA differential kick across the tank. Every level therefore sees the varactor bias network at its settled value. The tuning and model benches step vfine through one record, so they are held to this run.

The frequency is read from v(xdut.tp) - v(xdut.tn) over the last 50 ns. The drift is the slope of a least-squares line through the cycle-by-cycle frequencies over the last 200 ns, given as the change over 10 ns in percent. A fit is used because single periods carry the time step's jitter of a few hundred ppm, which hides a slow drift when two 10 ns windows are compared. A level is read only if its drift stays within 0.002% per 10 ns and its envelope moves by under 1% over the same span; otherwise the run fails.

## Run

- Command: `signoff sim sweeps/static.toml static --corner tt,ss_cold,ff_hot -j 3 --out build/static`
- Tree: d2cc36427e9bceffc3ae11a20de6fc3b455ed037 with uncommitted changes
- Corners: tt, ss_cold and ff_hot
- Run folders: build/static/spec/static/CORNER

## Frequency

Frequencies are in MHz.

| Corner | Band | 0.3 V | 0.8 V | 0.9 V | 1.0 V | 1.5 V |
|---|---|---|---|---|---|---|
| tt | 0 | 337.060 | 358.222 | 362.825 | 366.395 | 371.851 |
| ss_cold | 0 | 365.819 | 391.469 | 396.000 | 399.645 | 404.689 |
| ff_hot | 0 | 313.846 | 329.646 | 333.779 | 337.028 | 342.024 |
| tt | 4 | 421.673 | 446.255 | 451.274 | 455.822 | 463.679 |
| ss_cold | 4 | 460.560 | 488.895 | 494.162 | 498.935 | 506.119 |
| ff_hot | 4 | 383.313 | 401.794 | 406.075 | 409.905 | 416.808 |
| tt | 7 | 489.717 | 520.123 | 526.339 | 531.927 | 541.480 |
| ss_cold | 7 | 539.944 | 574.648 | 581.076 | 586.901 | 595.468 |
| ff_hot | 7 | 439.732 | 463.152 | 468.554 | 473.428 | 482.266 |

## Fine gain

The local gain is taken between adjacent levels and the centre gain from 0.8 to 1.0 V, all in MHz/V.

| Corner | Band | 0.3 to 0.8 V | 0.8 to 0.9 V | 0.9 to 1.0 V | 1.0 to 1.5 V | Centre |
|---|---|---|---|---|---|---|
| tt | 0 | 42.32 | 46.03 | 35.70 | 10.91 | 40.86 |
| ss_cold | 0 | 51.30 | 45.31 | 36.45 | 10.09 | 40.88 |
| ff_hot | 0 | 31.60 | 41.33 | 32.50 | 9.99 | 36.91 |
| tt | 4 | 49.16 | 50.19 | 45.49 | 15.71 | 47.84 |
| ss_cold | 4 | 56.67 | 52.67 | 47.73 | 14.37 | 50.20 |
| ff_hot | 4 | 36.96 | 42.81 | 38.30 | 13.81 | 40.56 |
| tt | 7 | 60.81 | 62.16 | 55.89 | 19.11 | 59.02 |
| ss_cold | 7 | 69.41 | 64.28 | 58.25 | 17.14 | 61.26 |
| ff_hot | 7 | 46.84 | 54.02 | 48.74 | 17.67 | 51.38 |

## Settling

The largest drift is +0.00185% per 10 ns (band 7 at 0.8 V, ff_hot). The largest drift at each corner is listed below.

| Corner | Largest drift (% per 10 ns) | Where | Differential amplitude (V) |
|---|---|---|---|
| tt | +0.00029 | band 4 at 1.5 V | 0.291 to 0.488 |
| ss_cold | -0.00052 | band 7 at 1.5 V | 0.221 to 0.393 |
| ff_hot | +0.00185 | band 7 at 0.8 V | 0.327 to 0.535 |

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

The model bench's transistor points at 0.9 V (its check level, read build/signoff/vco, extracted core) are held to the static frequency at 0.9 V within 0.1%.

| Corner | Band | Static (MHz) | Model bench (MHz) | Difference (%) | Budget |
|---|---|---|---|---|---|
| tt | 0 | 362.825 | 362.805 | -0.005 | within |
| tt | 4 | 451.274 | 451.217 | -0.012 | within |
| tt | 7 | 526.339 | 526.313 | -0.005 | within |
| ss_cold | 0 | 396.000 | 396.010 | +0.003 | within |
| ss_cold | 4 | 494.162 | 494.144 | -0.004 | within |
| ss_cold | 7 | 581.076 | 581.091 | +0.003 | within |
| ff_hot | 0 | 333.779 | 333.789 | +0.003 | within |
| ff_hot | 4 | 406.075 | 406.028 | -0.012 | within |
| ff_hot | 7 | 468.554 | 468.530 | -0.005 | within |

Every check point is within the budget.
