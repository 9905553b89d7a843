# Band calibration

The band-calibration counter (`band_cal`) picks the VCO's coarse band code at power-up. vfine is held at the calibration voltage of 0.7 V while it runs, where the bands' fine ranges are centred in frequency (see Calibration voltage and lock margin). For each code from 0 to 7 it drives the code, waits for the VCO to settle, counts the divided VCO clock over a fixed window of reference cycles and keeps the code whose count lies closest to the target. After code 7 it drives the kept code and raises done, with fail if even the kept code's count lies more than MAX_ERROR counts from the target, and all three hold until the next reset.

## Ports

| Name | Direction | Width | Function |
|---|---|---|---|
| ref_clk | input | 1 | 16 MHz reference clock |
| rst_n | input | 1 | reset, active low, asserted asynchronously |
| div_clk | input | 1 | VCO output divided by two, about 150 to 310 MHz |
| target | input | 10 | target VCO frequency in MHz, static during calibration |
| band | output | 3 | coarse band code, band 0 lowest |
| done | output | 1 | high once the kept code is driven, until the next reset |
| fail | output | 1 | with done: the kept code's count lies more than MAX_ERROR counts from the target, so the calibration has failed |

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
| MAX_ERROR | 24 | counts between the target and the kept code beyond which fail rises |

## Clock crossing

The gate is made in the ref_clk domain and passes into div_clk through two flops, and the counter clears on the synchronised gate's rising edge and counts while it is high. The count is read in the ref_clk domain four reference cycles after the gate falls, when it has been static for at least 200 ns, so it needs no synchroniser.

Reset is asserted asynchronously in both domains and released through a two-flop synchroniser in each. The counter's low four bits pass a registered carry to the upper six, which keeps the longest div_clk path to a 6-bit increment. The upper bits catch up one div_clk cycle after the last edge, long before the read, so the count stays exact.

If div_clk is dead, the div_clk side stays in reset, the count stays at zero and the calibration still finishes and raises done. Every code then ties, so band 0 is kept, and since its count lies the whole target from it, fail rises with done.

## Fail output

fail is judged once, on the kept code's distance from the target at the last read, and stays low until then. MAX_ERROR is 24 counts: neighbouring bands at 0.7 V lie at most 32.4 MHz apart (bands 6 and 7 at ss_cold; model bench's transistor levels at the five corners, extracted core, clean-clone check of 45a2f99), so a target inside the band map lies at most half of that and a count from its closest band, and 24 leaves room for the crossings. A stopped VCO, a target outside the map by more than 24 MHz at the corner, or a band map that a fault has moved away from the target raise it. The system should then neither close its loop nor trust band.

## Calibration voltage and lock margin

Each band's fine curve is compressed at the top, since no varactor step lies above about 1.05 V: on the settled curves its range is centred in frequency at 0.65 V (ss_hot) to 0.82 V (ff_cold), and 0.73 V at tt. A calibration at 0.9 V left a target up to half a band step above the kept band's centre beyond its top (a margin of -1.29%, ss_hot, lock margin note). At 0.7 V the kept band's range is nearly centred at every corner. The lock margin is the least room, in percent of the target, between any target from 398 to 460 MHz in 0.25 MHz steps and the nearer end (0.3 or 1.5 V) of each band that the counter may keep for it, counting either reading of a count and either word for a target on a half MHz (vcomeas/lock.py). From the model bench's transistor levels at 0.3, 0.7 and 1.5 V on the extracted core (clean-clone check of 45a2f99):

| Corner | Lock margin | Worst target, kept band and end | Drift at a fixed code, 0.7 V | Temperature change held |
|---|---|---|---|---|
| tt | +1.36% | 427.5 MHz, band 4, bottom | 0.251 %/K (largest measured) | 5.4 K |
| ss_cold | +1.64% | 419.5 MHz, band 1, top | 0.239 %/K | 6.9 K |
| ss_hot | +0.84% | 456.5 MHz, band 6, top | 0.239 %/K | 3.5 K |
| ff_cold | +0.79% | 440.5 MHz, band 3, bottom | 0.251 %/K | 3.1 K |
| ff_hot | +1.08% | 444.5 MHz, band 7, bottom | 0.251 %/K | 4.3 K |

The drift is the largest over the eight bands at 0.7 V between -10 and 70 C at the same process and supply (ss: 0.236 to 0.239 %/K, ff: 0.225 to 0.251 %/K); tt has no run at two temperatures, so it takes the largest. The temperature change held after one calibration is the lock margin over the drift, either way from the temperature of the calibration; past it the loop may run out of fine range and the counter must run again. The plan's margin of 1% is missed at ss_hot and ff_cold (signoff/pending); the calibration voltages and counter rules tried are in the lock margin note and Design failures.

## Implementation

The stock OpenROAD flow runs on sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) cell corners and a hold repair margin of 0.1 ns. The routed block is then timed once at each corner with a 5% derate on early and late delays. ref_clk is constrained at 62.5 ns. div_clk's period is set from the fastest band and corner at the calibration voltage of 0.7 V, band 7 at ss_cold at 567.7 MHz on the extracted core (model bench's transistor runs), halved and with 20% margin. The two clocks are asynchronous. rst_n and target are false paths, since rst_n reaches only the reset synchronisers and target is static during calibration.

Figures from the calibration_flow run of the clean-clone check of 45a2f99, whose logic this revision keeps:

| Figure | Value |
|---|---|
| div_clk period | 2.936 ns |
| Worst setup slack, slow corner | 0.369 ns |
| Worst hold slack, fast corner | 0.116 ns |
| Detailed-routing violations | 0 |
| Cells (tap cells aside) | 383 |
| Cell area (tap cells aside) | 3689 um2 |

The flow takes two to three minutes (147 s in this run). fail is an output like band and done, with the same 12.5 ns output delay against ref_clk.

## Verification

The reset test (calibration_reset) runs two instances of the counter in Icarus on one ref_clk and rst_n, one with div_clk at 200 MHz and one with div_clk stopped. It counts every bit of band, done and fail that is X or Z inside reset, for 100 reference cycles after release and inside a second reset, and prints unknown_outputs.

The logic bench (calibration_logic) runs the counter in Icarus around a clock whose period follows the band pins, with the band map at 0.7 V of the calibration bench's transistor runs at tt (352.9 to 513.6 MHz). It has ten cases: seven targets inside the map (353 to 460 MHz), 530 MHz (16.4 MHz past band 7, under MAX_ERROR), 300 and 600 MHz (past both ends by more than MAX_ERROR), and 412 MHz with the VCO's clock stopped. For each it checks that done rises, that the kept code is the closest band (or the second closest where the two lie within 2 MHz of each other; any defined code with the clock stopped), and that fail is high exactly where the closest band lies more than MAX_ERROR from the target (either level within a count of it), and it prints the failed checks. It takes under a second. Two planted faults are run on it: keep_last_code, which leaves band at code 7 when the sweep ends, fails seven of the ten cases, and fail_from_last_code, which judges fail on code 7's count instead of the kept code's, fails six.

The calibration bench (calibration_sim) fits the model to the transistor VCO at tt, compiles this RTL with Icarus and runs it around the compiled model in ngspice through d_cosim, with vfine at the calibration voltage of 0.7 V, a 16 MHz reference through 50 Ohm and the band outputs through 1 kOhm and 100 fF into the model's band pins. The model takes the bands in the documented order, as the model bench does. For each of five targets (398, 412, 427, 443 and 460 MHz) it checks that done is high and fail low at the end, and that the kept code is the closest both by its model frequency at 0.7 V (a check point of the model, never fitted) and by the transistors' frequency at 0.7 V at the same code, and it counts the failed checks. A circuit that decodes its band pins out of order therefore fails there: with band0 and band1 crossed at the ladder (the planted fault band_bits_crossed), the codes kept for 398 and 460 MHz select the neighbouring band on the transistors. `make calibration-sweep` runs the same bench at 32 targets (results in the calibration sweep note).
