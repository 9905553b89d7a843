# Output buffer

The buffer turns the tank swing on tp and tn into two rail-to-rail clocks. Each phase is AC-coupled through a MIM cap into an input stage that biases itself at its own trip point through a res_high_po feedback resistor. A shaping stage and an output inverter follow, and weak cross-coupled inverters (keepers) between the two shaping outputs hold the phases complementary. The phase driven from tn gives outp, so outp is in phase with tp.

Every gain stage is a NAND of its input and en, built from one unit cell (LVT, 1 um NMOS and 2 um PMOS fingers at L = 0.35 um). With en low the NMOS stacks are cut, the input and shaping nodes are pulled to vdd and the output inverters hold outp and outn low. No branch then carries current, and the gate nodes sit at vdd. The self-bias loop is the only feedback amplifier in the buffer.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | enable, active high, static |
| tp, tn | input | tank nodes, 60 to 150 mV peak a side, common mode 0.9 to 1.35 V |
| outp, outn | output | clocks, each into the CLK pin of a sky130_fd_sc_hd__dfxbp_1 divide-by-two |

The self-biased stage is the subcircuit `buffer_selfbias` (ports vdd vss en tank out fb). It contains the coupling cap, the stage and the feedback resistor, which runs from fb to the gate node. vco_buffer ties fb to out, and the loop testbench drives fb on its own.

## Sizes

| Device | Size | Reason |
|---|---|---|
| Coupling cap | MIM 6.5 x 6.5 um (88 fF) | About 0.72 of the tank swing reaches the gate at tt, and the tank sees 25 to 32 fF |
| Input stage | 4 fingers, NMOS 4/0.35, PMOS 8/0.35 | 190 uA at tt, gain 13 at 450 MHz and 11 at 620 MHz |
| Input stage enable | nfet_01v8 8/0.15 | At most 30 mV across it at the trip current |
| Feedback resistor | res_high_po 0.35 x 200 um (187 kOhm) | Settling against tank loading, see below |
| Shaping stage | 2 fingers of the same cell | Same trip point as the input stage, so the bias is centred on its threshold |
| Output inverter | 1 finger without enable switch | Drives the flip-flop clock pin and 4 fF of wire |
| Keeper | LVT 0.42/0.35 and 0.84/0.35, enable footer | About a fifth of the shaping stage |
| Pull-ups | pfet_01v8 0.42/0.15 | Park the stage outputs at vdd when disabled |

Wire estimates are plain capacitors inside the subcircuits: 3 fF on each tank pin, 2 fF on each gate and input-stage output, 3 fF on each shaping output and 4 fF on each output.

### Device type and current

At the trip point both devices carry the same current, so the stage's gm/ID is the sum of the NMOS and PMOS values. The regular-VT devices cannot be used. A unit cell of nfet_01v8 and pfet_01v8 at L = 0.35 um self-biases at 4.6 uA at tt but only 0.31 uA at ss_cold, where both devices are in weak inversion at 1.62 V. The LVT unit cell carries 49 uA at tt, 20 uA at ss_cold and 85 uA at ff_hot, so its bandwidth varies far less. L = 0.35 um is the shortest LVT PMOS, and the NMOS uses the same length so that the cell scales cleanly.

In the input stage at tt the NMOS runs at gm/ID 4.8 and the PMOS at 3.5, which gives 8.3 for the pair and 1.56 mS at 188 uA. The gm/ID tables give 26 uA/um for the PMOS at that point and 36 to 56 uA/um for the NMOS at L = 0.5 and 0.3 um, which agrees with the 23.5 and 47 uA/um of the simulated stage. At ss_cold the same stage runs at gm/ID 8.4 and 5.6 with 78 uA.

The width was set by duty-cycle mismatch rather than by gain. The trip points of the input and shaping stages mismatch independently, and their difference, referred to the gate node, is divided by the input stage's gain. With the kit's LVT coefficients (5.5 mV um for NMOS, 10.9 mV um for PMOS) a cell of two fingers feeding one finger gave a duty sigma of 1.0% at 620 MHz and 50 mV over 20 samples. Doubling both stages halved it (0.49% over 20 samples). Besides the larger areas, the larger shaping stage drives the keepers and output inverter harder, and its small-signal gain at 450 MHz rose from 1.1 to 3.0.

### Feedback resistor and coupling cap

The current through the feedback resistor at the signal frequency is set by the input stage's output swing, so a shorter resistor loads the tank harder. A longer one, or a larger coupling cap, slows the settling after enable, because the gate node starts at vdd and discharges through the resistor into the coupling cap and gate load. We chose 187 kOhm and 88 fF, which keep the settling under 30 ns at the crossing of fast devices with high-resistance passives and load the tank with 22 to 28 kOhm. Against the 4 kOhm tank of the testbenches the buffer adds 14 to 18% to the tank loss, which the core's negative-gm margin must cover.

## Testbenches

buffer_loop breaks the self-bias loop at the feedback resistor of a separate buffer_selfbias instance. A large inductor closes the loop for DC and a large capacitor injects the AC signal, so the operating point is the self-biased one. The broken loop is loaded by a shaping stage, an output inverter and a flip-flop. A complete vco_buffer in the same deck gives the reference bias (the run stops if the broken loop's gate node differs from it by more than 2 mV) and the admittance it presents to a tank node at 450 MHz. The deck prints phase_margin_deg, loop_gain_db, unity_gain_mhz, tank_load_ff and tank_load_kohm, with bias_mv and bias_error_mv for the operating point.

buffer_drive feeds each tank node from a 4 kOhm source into 0.4 pF and an inductor tuned to the drive frequency, with en through 1 kOhm and a 100 ps edge at 2 ns, and loads each output with its divide-by-two flip-flop. It first runs with the tank quiet and prints settle_ns (en to the gate node within 1 mV of its final level), idd_off_ua and out_off_mv with en low. It then drives 450, 340 and 620 MHz at 50 mV and 340 and 620 MHz at 150 mV from the source, and prints duty_p_pct, duty_n_pct and swing_pct for each over ten cycles, and idd_buffer_ma at 450 MHz. The buffer's own loss leaves about 43 mV on the tank node at the 50 mV drive.

## Results

All figures are from the schematic with junction areas and the wire estimates above. Both testbenches were run through `signoff sim` at the five corners.

| Corner | Phase margin (deg) | Loop gain (dB) | Unity gain (MHz) | Tank load (fF) | Tank load (kOhm) | Gate bias (mV) |
|---|---|---|---|---|---|---|
| tt | 82.5 | 25.1 | 97 | 29.8 | 23.0 | 935 |
| ss_cold | 74.4 | 27.6 | 98 | 25.3 | 22.3 | 826 |
| ss_hot | 78.5 | 26.0 | 84 | 26.5 | 25.9 | 857 |
| ff_cold | 85.4 | 24.3 | 114 | 32.0 | 23.7 | 1016 |
| ff_hot | 87.7 | 22.6 | 93 | 30.5 | 28.4 | 1047 |

| Corner | Settling (ns) | Current at 450 MHz (mA) | Duty cycle, both outputs (%) | Lowest swing (% of vdd) | Current with en low (uA) |
|---|---|---|---|---|---|
| tt | 19.0 | 0.50 | 50.19 to 50.95 | 102.8 | 0.02 |
| ss_cold | 20.1 | 0.21 | 50.40 to 50.69 | 105.4 | 0.0001 |
| ss_hot | 21.8 | 0.28 | 50.40 to 51.21 | 104.2 | 0.01 |
| ff_cold | 15.5 | 0.86 | 50.22 to 50.84 | 101.8 | 0.03 |
| ff_hot | 17.1 | 0.90 | 50.35 to 51.20 | 101.1 | 0.97 |

The swing exceeds 100% because the output edges overshoot both rails, by up to about 80 mV at ss_cold. The duty cycle rises with amplitude (about +0.3% at 50 mV and +0.9% at 150 mV), because the input stage's swing is asymmetric and the self-bias then centres its average, not its trip point. The 0.9 mA budget applies at tt. At the fast corners the current reaches 0.90 mA.

### Mismatch

Mismatch runs used the kit's mismatch models (MC_MM_SWITCH = 1, seeds 1 to 30 at tt and 1 to 10 at the other corners) on the buffer_drive circuit with drives of 450, 620 and 340 MHz at 50 mV. These came from our own decks outside signoff, not from a signoff mismatch run.

| Corner | Samples | Duty cycle, both outputs (%) | Sigma at 620 MHz (%) |
|---|---|---|---|
| tt | 30 | 49.25 to 51.23 | 0.45 |
| ss_cold | 10 | 49.61 to 51.79 | 0.59 |
| ff_hot | 10 | 49.40 to 51.41 | 0.56 |

The two outputs move in opposite directions in each sample, so the keepers hold the phases complementary and the remaining error is the difference of the two phases' offsets.

### Crossings

Both testbenches were also run once outside the signoff corners, from our own deck with the kit's corner files.

| Devices, supply, temperature, passives | Phase margin (deg) | Settling (ns) | Duty cycle (%) |
|---|---|---|---|
| ss, 1.98 V, -10 C, high | 82.2 | 23.3 | 49.84 to 50.19 |
| ff, 1.62 V, 70 C, low | 84.9 | 15.3 | 50.71 to 51.76 |
| ss, 1.62 V, -10 C, low | 69.7 | 11.4 | 50.41 to 50.74 |
| ff, 1.98 V, 70 C, high | 90.0 | 28.7 | 50.37 to 51.17 |

The slowest settling is at fast devices with high-resistance passives, and the lowest phase margin at slow devices with low-resistance passives.

## Not run

- The buffer has not been simulated with the real core, so the start-up figure and the duty cycle at the operating amplitude will come from the system testbenches.
- No signoff mismatch run of buffer_drive was made, and mismatch was not run at ss_hot or ff_cold.
- The common mode of the tank was held at 1.1 V. The kit's MIM model has no voltage coefficient, so the 0.9 to 1.35 V range does not change these results in simulation.
- The broken loop's load leaves out the keepers, which sit one stage beyond the loop.
- No layout exists, so every wire load is an estimate.
