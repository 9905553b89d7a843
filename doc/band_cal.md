# Band calibration

The band-calibration counter (`band_cal`) picks the VCO's coarse band code at power-up. vfine is held at the calibration fine voltage of 0.9 V while it runs. For each code from 0 to 7 it drives the code, waits for the VCO to settle, counts the divided VCO clock over a fixed window of reference cycles and keeps the code whose count lies closest to the target. After code 7 it drives the kept code and raises done, and both hold until the next reset.

## Ports

| Name | Direction | Width | Function |
|---|---|---|---|
| ref_clk | input | 1 | 16 MHz reference clock |
| rst_n | input | 1 | reset, active low, asserted asynchronously |
| div_clk | input | 1 | VCO output divided by two, about 150 to 310 MHz |
| target | input | 10 | target VCO frequency in MHz, static during calibration |
| band | output | 3 | coarse band code, band 0 lowest |
| done | output | 1 | high once the kept code is driven, until the next reset |

## Operation

The gate is open for 32 reference cycles (2 us). Over that window the count of div_clk edges equals the VCO frequency in MHz, one count per MHz, so target is given in the same unit. The count has 10 bits, which covers every band of the band map (about 300 to 600 MHz).

Each code takes 40 reference cycles:

- settle, 4 cycles (250 ns) after the code changes,
- window, 32 cycles with the gate open,
- read, 4 cycles after the gate closes, at the end of which the count is compared.

The whole calibration takes 8 x 40 = 320 reference cycles, or 20 us after the reset synchroniser releases. The kept code is the one with the smallest |count - target|. On a tie the lower code stays, since a later code replaces the kept one only when it is strictly closer.

| Parameter | Default | Meaning |
|---|---|---|
| WINDOW | 32 | reference cycles with the gate open |
| SETTLE | 4 | reference cycles after a code change |
| DRAIN | 4 | reference cycles from gate close to the read |

## Clock crossing

The gate is made in the ref_clk domain and passes into div_clk through two flops, and the counter clears on the synchronised gate's rising edge and counts while it is high. The count is read in the ref_clk domain four reference cycles after the gate falls, when it has been static for at least 200 ns, so it needs no synchroniser.

Reset is asserted asynchronously in both domains and released through a two-flop synchroniser in each. The counter's low four bits pass a registered carry to the upper six, which keeps the longest div_clk path to a 6-bit increment. The upper bits catch up one div_clk cycle after the last edge, long before the read, so the count stays exact.

If div_clk is dead, the div_clk side stays in reset, the count stays at zero and the calibration still finishes and raises done. Every code then ties, so band 0 is kept.

## Implementation

The stock OpenROAD flow runs on sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) cell corners and a hold repair margin of 0.1 ns. The routed block is then timed once at each corner with a 5% derate on early and late delays. ref_clk is constrained at 62.5 ns. div_clk's period is set from the fastest band and corner at the calibration fine voltage of 0.9 V, band 7 at ss_cold at 581.1 MHz on the extracted core (model bench's transistor runs, design notes, section Model), halved and with 20% margin. The two clocks are asynchronous. rst_n and target are false paths, since rst_n reaches only the reset synchronisers and target is static during calibration.

Figures from the calibration_flow run of the clean-clone check of this revision:

| Figure | Value |
|---|---|
| div_clk period | 2.868 ns |
| Worst setup slack, slow corner | 0.380 ns |
| Worst hold slack, fast corner | 0.148 ns |
| Detailed-routing violations | 0 |
| Cells (tap cells aside) | 368 |
| Cell area (tap cells aside) | 3618 um2 |

The flow takes about two minutes (105 s in this run).

## Verification

The reset test (calibration_reset) runs two instances of the counter in Icarus on one ref_clk and rst_n, one with div_clk at 200 MHz and one with div_clk stopped. It counts every bit of band and done that is X or Z inside reset, for 100 reference cycles after release and inside a second reset, and prints unknown_outputs.

The logic bench (calibration_logic) runs the counter in Icarus around a clock whose period follows the band pins, with the band map at 0.9 V of the model bench's transistor runs at tt (362.8 to 526.3 MHz). For nine targets from 300 to 600 MHz, inside the map and past both ends, it checks that done rises and that the kept code is the closest band, or the second closest where the two lie within 2 MHz of each other, and it prints the failed checks. It takes under a second. The planted fault keep_last_code, which leaves band at code 7 when the sweep ends, fails eight of the nine targets there.

The calibration bench (calibration_sim) fits the model to the transistor VCO at tt, compiles this RTL with Icarus and runs it around the compiled model in ngspice through d_cosim, with vfine at 0.9 V, a 16 MHz reference through 50 Ohm and the band outputs through 1 kOhm and 100 fF into the model's band pins. The model takes the bands in the documented order, as the model bench does. For each of five targets (398, 412, 427, 443 and 460 MHz) it checks that done is high at the end and that the kept code is the closest both by its model frequency at 0.9 V and by the transistors' frequency at 0.9 V at the same code, and it counts the failed checks. A circuit that decodes its band pins out of order therefore fails there: with band0 and band1 crossed at the ladder (the planted fault band_bits_crossed), the codes kept for 398 and 460 MHz select the neighbouring band on the transistors. `make calibration-sweep` runs the same bench at 32 targets (results in the calibration sweep note).
