# Design failures

Each note gives what failed, why, and what was done. Figures are from the schematic.

## Plain PMOS fingers of 2 um at L = 2 um did not simulate

A pfet_01v8 of w = 4, l = 2, nf = 2 stopped ngspice with "Vsat at current temperature is not positive": the 2 um finger falls into a model bin with a bad vsat. The same device with one finger, or with l = 1, is clean. The PMOS mirrors now use w = 2, l = 1 fingers or single-finger w = 4, l = 2 devices.

## Overdrive from I*R followed neither poly nor temperature

The first ladder set the control overdrive as a replica of M5 in weak inversion plus a string current times res_high_po, with the replica's current drawn through the sense resistors. At band 0 and 0.3 V the frequency fell from 309 MHz at ff_cold to 248 MHz at ff_hot, 20% for temperature alone, and band 7 at ff_hot topped out at 423 MHz, under the 460 MHz of coverage_high. The overdrive is now taken between two diode stacks of M5's own device at two current densities, the string only interpolates between them, and a PMOS feed returns the replicas' current into the sensed common mode. The spread from ff_cold to ff_hot at band 0 fell to 15%.

## Band 3 to 4 gap at ss_cold

With the second segment's gates parked at vdd, the off segment accumulated and loaded each tank node with 86 fF at ss_cold against 56 fF at tt, so switching it on lowered the capacitance at ss_cold and raised it at tt. The band 3 to 4 step was 13% at ss_cold and 4% at tt, and the overlap at ss_cold was -2.5%. The off segment's gates are now parked on the sensed common mode (V_GS near zero, 36 to 39 fF at every corner), and the segment was made equal to the main one.

## Varactor model overflow in the operating point

Newton from zero, and in one mismatch sample gmin stepping too, drove a varactor's internal node to about 100 V, where the kit model's log(cosh()) overflows and ngspice prints an error that voids the run. The operating point now goes straight to source stepping (`noopiter gminsteps=0` in [spice] options), which converges to the same point on every corner and sample tried.

## Time step collapse at the enable edge

In function and startup, the enable edge at 20 ns fell on a step of the 0.1 ns noise source, and ngspice stopped with a time step of 2.5e-23 s at some corners. The edge now starts at 20.05 ns, off the noise grid.

## Reference pin at 73 V while disabled

An ideal 20 uA source with 10 MOhm drove iref to 73 V while en was low, since the disabled bias takes no current. The benches now feed iref from a PMOS mirror of 20 uA, whose compliance ends at vdd, as an on-chip reference would.

## Sense feed mismatch set the frequency spread

With 40 kOhm sense resistors and 4 um2 feed and sink devices, the feed's mirror error flowed through the sense resistors into the overdrive of M5 and M6 in every band, and the spread at band 4 was 1.555% over 30 samples, over the 1.5% row. The sense resistors are now 20 kOhm a side, and the feed and sinks are long devices of 16 to 32 um2 at low gm/ID. The spread is 0.89%.

## Band 7 stopped once the buffer was in place

With a 0.25 mA tail the small-signal gm/2 of the pair was 0.96 to 1.5 times the tank's loss. The
final buffer loads each tank node with 22 to 28 kOhm and about 30 fF, and band 7 at 0.3 V then
decayed after the kick at tt, so the tuning bench gave no figure at three corners. Doubling the
tail to 0.5 mA gave 1.6 to 2.7 times, but the larger swing (170 to 300 mV across M5) and the
pair's capacitance lowered every band by about 10%, so coverage_high fell to 405 MHz at ff_hot.
A 0.375 mA tail (M7 and M8 at 36/0.3) starts every band at every corner with 1.2 to 2.0 times.

## Negative-gm margin under three times (open)

The specification asks for a small-signal margin of about three times the tank loss at the
weakest band and corner. On the extracted core of commit 88cdbf9 the tuning bench gives 1.50 to
2.60 at ss_cold, 1.60 to 2.75 at ss_hot, 1.76 to 3.02 at tt, 1.94 to 3.38 at ff_cold and 1.85 to
3.10 at ff_hot, weakest at band 1 at every corner. Bands 0 to 3 are the weak ones, because they
run on 0.40 and 0.55 mA of tail with only 4 and 6 um of gate-node tail, while bands 4 to 7 get
20 um more from M12c. We made three attempts. Each was
drawn with `python layout/vco_core.py`, passed `signoff run signoff/vco_core.toml --only lvs`,
and was run on its extracted core with `signoff sim signoff/vco.toml BENCH --corner CORNER` for
the benches and corners in the tables, from the tree of 88cdbf9 with only the changes below.
The figures of 88cdbf9 come from the same commands on its own layout.

- Attempt 1 moved tail fingers from group c to group a: XMta from 40 to 64 fingers and XMtc from
  35 to 14 (group b stays at 15), drawn as eight cells of 8 and seven cells of 2 in the same
  checkerboard. The tail becomes 0.64, 0.79, 0.78 and 0.93 mA over the four width steps instead
  of 0.40, 0.55, 0.75 and 0.90 mA.
- Attempt 2 moved gate-node tail from M12c to M12a: M12a from 4 to 12 um and M12c from 20 to
  12 um (three 4 um fingers each), so gm1 grows at codes 0 to 3 and stays as it was at codes 4
  to 7.
- Attempt 3 is attempt 1 and attempt 2 together, with M12b from 2 to 8 um (two fingers) for
  more gm1 at codes 2, 3, 6 and 7.

| Band | Margin at ss_cold, 88cdbf9 | Attempt 1 | Attempt 2 | Attempt 3 | Swing across M5 (mV), 88cdbf9 | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|---|---|---|---|
| 0 | 1.605 | 2.113 | 1.733 | 2.272 | 127 | 210 | 129 | 219 |
| 1 | 1.502 | 1.987 | 1.606 | 2.115 | 114 | 195 | 117 | 203 |
| 2 | 1.831 | 2.225 | 1.958 | 2.495 | 162 | 235 | 172 | 245 |
| 3 | 1.667 | 2.035 | 1.760 | 2.234 | 142 | 210 | 148 | 221 |
| 4 | 2.597 | 2.646 | 2.564 | 2.613 | 238 | 246 | 234 | 243 |
| 5 | 2.264 | 2.309 | 2.241 | 2.285 | 212 | 218 | 209 | 218 |
| 6 | 2.400 | 2.436 | 2.375 | 2.523 | 229 | 234 | 227 | 236 |
| 7 | 1.937 | 1.968 | 1.923 | 2.014 | 183 | 189 | 184 | 193 |

| Figure | 88cdbf9 | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| Weakest margin, ss_cold | 1.502 (band 1) | 1.968 (band 7) | 1.606 (band 1) | 2.014 (band 7) |
| Weakest margin, ss_hot | 1.600 (band 1) | 2.106 (band 1) | not run | not run |
| Weakest margin, tt | 1.758 (band 1) | 2.280 (band 7) | not run | not run |
| Weakest margin, ff_cold | 1.943 (band 1) | 2.508 (band 7) | not run | not run |
| Weakest margin, ff_hot | 1.848 (band 1) | 2.423 (band 1) | not run | not run |
| Swing across M5, tt and ff_hot (mV) | 151 to 296 and 173 to 330 | 249 to 305 and 284 to 340 | not run | not run |
| Band 0 at 0.3 V, ss_cold (coverage_low at most 398 MHz) | 370.2 MHz | 383.5 MHz | 385.3 MHz | 398.7 MHz, missed |
| Smallest band overlap, ss_hot and ff_hot (at least 15%) | 9.37% and 8.49%, missed | 9.07% and 7.58%, missed | not run | not run |
| Largest fine gain, ff_cold (at most 70 MHz/V) | 65.86 MHz/V (band 3) | 69.88 MHz/V (band 3) | not run | not run |
| Supply current, ss_cold (mA) | 1.73 to 2.14 | 1.90 to 2.16 | 1.73 to 2.14 | 1.91 to 2.16 |
| Supply current, tt and ff_hot (mA) | 2.05 to 2.50 and 2.43 to 2.91 | 2.23 to 2.53 and 2.62 to 2.93 | not run | not run |
| Supply pushing at bands 0, 4 and 7, ss_cold (MHz/V) | 71.5, 81.0, 83.7 | 70.5, 81.0, 83.9 | 77.6, 80.3, 83.8 | 77.4, 81.5, 87.3 |
| Supply pushing at bands 0, 4 and 7, tt (MHz/V) | 44.7, 49.6, 50.8 | 41.1, 48.7, 49.2 | 47.9, 49.6, 50.2 | 45.4, 48.7, 51.9 |
| Start-up at ss_cold | no figure, the envelope moves by 27.9% over the last 100 ns | no figure, 29.8% | not run | not run |
| Start-up at tt, band 0: t90 and clock_ns | 216.3 and 241.3 ns, band 7 no figure (16.5%) | 222.0 and 244.6 ns, band 7 no figure (16.3%) | not run | not run |

The other rows of the tuning bench (coverage_high, reversals, fine_gain, duty) were met in
every run listed. Attempt 2 and attempt 3 were not run at the other corners, since attempt 2 gains
only 7% and attempt 3 already misses coverage_low at ss_cold.

No attempt is kept. Attempt 3 misses coverage_low, because the larger swing across M5 raises the
low bands (band 0 at 0.3 V by 3.6% in attempt 1 and 7.7% in attempt 3), and lowering them again
means choosing the taps of bands 0 to 3 again. Attempt 1 meets every tuning row at ss_cold,
tt and ff_cold, but the band 6 to 7 overlap falls from 8.49 to 7.58% at ff_hot and from 9.37 to
9.07% at ss_hot, band 3's fine gain at ff_cold comes to within 0.12 MHz/V of the row, and the
start-up rows do not hold at ss_cold. Note that the overlap and start-up misses are already in
88cdbf9, so no attempt could be kept until they are mended.

The start-up miss is not the pair's. We ran the startup deck once at ss_cold, band 0, with taila,
vbn and the gate of the ladder's PMOS mirror (pl) saved (our own scratch copy of the deck, not
kept in the project). vbn settles about 100 ns after enable, and pl then slews from 1.62 to
0.36 V until about 240 ns, so taila, and with it the tail, reaches its level only at 240 to
260 ns. The tank stays at the noise level until then in both runs of the two ss_cold records
above, with a margin of 1.5 or of 2.0.

Attempt 1 is the one to run again once the overlap and the start-up are mended, since it lifts
the margin of bands 0 to 3 by 22 to 32% for 0.03 mA more at band 7. Both were mended in the next
revision (the ladder's PMOS mirror on 4/2 fingers and band 6 two taps up, see "Supply pushing
once the varactor bias left vdd"), whose tuning bench gives 1.50 to 3.37 over the five corners.
Attempt 1 was not run on it, since it would put band 0 at ff_cold past the 8 MHz of coverage to
spare (382.0 MHz now, about 396 MHz with 3.6% more) and band 3's fine gain at ff_cold at about
70 MHz/V, for a margin that still stays near two.

### What a margin of three costs

In the current-limited regime the single-ended amplitude is about 4m/(π gm/ID) for a margin m.
The bench's gm7 at ss_cold on the same 48/0.3 device gives gm/ID per device (at half the tail):

| Tail (mA) | gm7 (mS) | gm/ID (1/V) | Run |
|---|---|---|---|
| 0.40 | 3.05 | 15.2 | 88cdbf9, bands 0 and 1 |
| 0.55 | 3.81 | 13.8 | 88cdbf9, bands 2 and 3 |
| 0.64 | 4.21 | 13.2 | attempt 1, bands 0 and 1 |
| 0.75 | 4.68 | 12.5 | 88cdbf9, bands 4 and 5 |
| 0.90 | 5.21 | 11.6 | 88cdbf9, bands 6 and 7 |

So gm7 grows as about the 0.66th power of the tail, and M7 and M8 sit in moderate inversion, not
near weak inversion (a margin of three for 130 mV needs about 29/V). The single-ended tank peak
that we read from the bench's tp and tn waveforms is 0.85 to 0.9 of the formula (107 mV at band 1
for 126 mV predicted, 175 mV in attempt 1 for 192 mV).

- At band 1, ss_cold, G_tank is 1.01 to 1.06 mS, so three times needs gm7 of about 6.4 mS. On
  the present pair that is 1.2 mA of tail at a gm/ID of 10.6, and 4·3/(π·10.6) = 360 mV of
  single-ended amplitude.
- At band 7, ss_cold, G_tank is 1.35 mS, so it needs 8.1 mS, about 1.73 mA of tail at a gm/ID of
  9.3, and 410 mV. Band 7 at ff_hot would then draw about 3.7 mA against the budget of 3.0 mA
  (2.91 mA now), and the tail would grow from 90 to about 173 fingers. V_GS7 would rise by about
  40 mV (2/(gm/ID) from 0.17 to 0.21 V), which leaves the tail node about 50 mV of its 92 mV
  margin at ss_cold.
- M5's overdrive is 79 to 267 mV over the bands and corners (Design review, finding V4). The
  swing across M5 at ss_cold is already 114 to 238 mV, and 360 to 410 mV would exceed the
  overdrive at every band, with a frequency pull like the one that broke coverage_low in
  attempt 3.
- Holding gm/ID at 15 by growing M7 and M8 with the tail would need about 1.06 mA at band 7
  but pairs 2.6 times as wide (about 127 um a side), on tank nodes where the device cells already
  carry about 108 fF. That costs frequency and the band map (see "A wider pair finger cost band 0
  its gain at ff_hot"), and the tuning bench's pair replica repeats the present size.

Within the budget, band 7 at ff_hot has about 0.07 to 0.10 mA left, so its tail can grow by
about 10% and its margin at ss_cold can reach about 2.05 unless its own loss falls. A margin of
three at the weakest band and corner is therefore out of reach with this pair and this budget,
and about two is the most that the current budget allows. The item stays pending.

## Slow amplitude modulation at ss_cold

At ss_cold the envelope swung by 4 to 5% with a period near 200 ns after start-up, so the startup bench gave no figure there. The tank common mode moves with amplitude, the ladder follows it through the sense resistors, and the control path at ss_cold had under 1 mV above the ladder sink's compliance, so the loop through vctrl was slow and poorly damped. The redesigned band control keeps over 100 mV of control margin at ss_cold (see the headroom table in the design notes), and the startup bench now gives t90 at every corner.

## Later operating points fall back to ngspice's transient op

With source stepping alone, the operating point that ngspice solves again for .ac, .noise or a
second transient sometimes failed to step and was found by ngspice's transient op instead. Turning
plain Newton back on removed the fallback at tt but overflowed the varactor model's cosh at ff_hot.

The benches that run .ac or .noise (tuning, phase_noise, buffer_loop, core_margin) now turn the
fallback off for those analyses, so a point that does not converge stops the run, and keep each
analysis' own operating point (keepopinfo). Their post prints op_shift_mv, the largest node
difference from the first converged point, and fails above 1 mV. Two causes of a shift were found:

- The first solve of a run also orders the matrix, and weakly held nodes (an off tail group, the
  divider flip-flops' latches) settled up to 1.8 V apart from every later solve. Each bench now
  does one solve first and drops it; the .ac points then agree exactly at tt, ss_cold and ff_hot.
- A noise run adds BSIM4's tnoimod source and drain nodes, and at ff_hot source stepping stalled on
  them with gmin at 1e-12. The noise point is solved with gmin at 1e-10 and lies within 0.25 mV of
  the first one on the IP's nodes.

The check covers the IP's nodes. It leaves out the divider flip-flops, which latch either way, and
the source node of a tail group that carries no current (held by leakage and gmin, it moved 100 mV
with gmin); that group's segment gm is checked apart and stays under 1e-5 of the active gm.

Transients keep the fallback, since the kick and the settling time set their start.

## Segmented negative-gm pair loaded the tank

The pair was first split into three segments, each on its own tail group, so that V_GS7 would stay put as the tail scaled with the code. The off segments' gates and drains stayed on the tank, and at tt band 7 resonated at 425 MHz in the small-signal run against 566 MHz with one pair of the first segment's size on the same scaled tail. The pair is now one device pair on one tail node, and the tail node's margin is read at every band instead.

## One-micron LVT fingers fell into broken model bins

pfet_01v8_lvt at L = 0.5 with 1 um fingers gave "Vsat at current temperature is not positive" at w = 4, nf = 4 and w = 5, nf = 5, and an output conductance that fell from 6 to 8 fingers. With 2 um fingers g_ds is linear in the finger count from 1 to 12, so every control segment and replica unit uses 2 um fingers. An nfet_01v8 of w = 4, l = 1, nf = 2 likewise stopped with a negative Dsub.

## Varactor gates on vfine reversed the tuning

To reach the top of the fine range, the varactors were turned round (gates on vfine, wells on the taps). Their capacitance then rose with vfine, and the frequency fell by 12% from 0.3 to 1.5 V at every band. The gates are back on the MIM side with the wells on vfine, and section e takes its gate bias from vdd, whose step lands near 1.26 V at ss_cold, above what the vbvar string can reach.

## Parking the centre varactor section flattened the upper bands

band2 first parked section b, whose step sits near 0.8 V. The centre gain of bands 4 to 7 then fell to 10 to 14 MHz/V at tt and ff_cold, against 25 MHz/V at least. Section d, whose step is at the bottom of the fine range, is parked instead.

## Source stepping found a varactor node singular

With the five-section varactor pair, source stepping in ngspice's HSPICE mode (which signoff sets for sky130) stopped on a singular matrix at the inner node of a varactor model, fell back to the transient operating point and ran for minutes. `rshunt=1e12` in the [spice] options (1 TOhm from every node to ground) removes the singularity.

## The tank common mode left the control path no room at ss_cold

With M3 at L = 0.5 and the tail current flowing through M3, the tank sat at 0.81 V at ss_cold, and the ladder sinks and the tail ran 16 to 78 mV under their saturation voltages. M3 is now 160/0.4, whose lower threshold lifts the tank by about 0.1 V, and the ladder sinks and the tail take a low-density bias line (taila) that saturates near 60 mV.

## The drawn core loses 15 to 20% of frequency

The first drawing of the provisional core put 208 fF of wiring on each tank node and lowered every
band by 20 to 24%. The second, for the final netlist, has 159 and 155 fF on tp and tn and 47 and
43 fF on gp and gn, and still lowers every band at tt by 15 to 20% against the schematic (band 7
at 1.5 V from 586 to 485 MHz). About 108 fF of each tank node's load comes with the generated
device cells themselves (MIM perimeter, M3 drain stripes, the control segments' sources and wells,
M7 and M8, the cascode drains), so the plan's 3% allowance cannot be met with these cells. The
fixed load also dilutes the varactors, so the fine range of a band falls to about 7%. On the
extracted core at five corners (tuning bench, taps of the schematic map), coverage_high reached
424.6 MHz at ff_hot, the band overlap fell to -9.0% and the centre gain to 15.3 MHz/V there.

The map was then set on the extracted netlist instead. At the top bands the inductor's series
loss, (g_ds5 - gm1)/(gm3 g_ds5), pulls the resonance down as fast as a wider M5 pushes it up, so
width alone moved band 7 by under 1%. Three changes lifted the top, each measured alone in
small-signal and transient runs of the schematic with the extracted wiring added as lumped
capacitors (our own scratch decks, not kept in the project): M5, M6 and the ladder replicas at
L = 0.35 (about 5%), group c of the gate-node pair's tail from 4 to 20 um (about 6%, with gm1 at
most 0.4 of g_ds5 at codes 4 to 7 in the schematic's operating point), and 90 sink fingers in
place of 70 (about 4%). Segment a grew from 12 to 20 um to lift the lowest bands, the varactors
grew from 11 to 20 um for the fine range, and the taps were chosen again, for steps of 4.3 to 6.7% at the five corners.
Transient level runs of the extracted netlist at five corners, from the same scratch decks, then
set the taps and the varactor width over three rounds, and `signoff sim` of the tuning bench at
ff_hot and ss_cold checked the last two. The figures in the design notes are from the sign-off run.

## Mismatch run slowed and stopped on the varactor model

Two of the early mismatch samples stopped on the varactor model's cosh during gmin stepping, and
source stepping alone left one band code at ss_cold without an operating point. Transient benches
now solve their operating point by source stepping alone with rshunt, and the small-signal benches
add dynamic gmin stepping ahead of it for their own points.

## The frequency spread at band 4 was over 1.5%

With 11 um2 of M5 a side at band 4, 36 um2 replica stacks and single 3 um2 ladder sinks, 30
samples gave 2.04%. Larger replica stacks (176 and 40 um2) gave 1.97%, stacked ladder sinks
1.72%, and the bias and ladder mirrors at four times the unit's area 1.01% (schematic, mismatch
bench at tt). The common-mode errors of the bias chain, which move every sink and the tail
together, were the largest part.

## The buffer fault left the clock running

The first planted buffer fault gated the shaping NANDs' footers by vss. In the clean-clone
sign-off run clock_typical stayed met under it, because the weak cross-coupled keepers, whose own
footers stay on, still pulled the shaping outputs low and the outputs kept toggling. We replaced
it with input_enable_off, which gates the input stage's enable switch by vss. No keeper acts on
the input stages, and both phases share that subcircuit, so both outputs stay at vdd. The
function bench then gives a divide ratio of 0 at tt, and the fault is caught.

## Tuning runs stopped on the replica sources

With 40 ps steps, the tuning runs at tt and ss_cold on the extracted core stopped with "timestep
too small" on a vfine step (170 ns in band 1 at tt, 260 ns in band 6 at ss_cold), while the same
bench with 20 ps steps ran. At tt ngspice named the branch of Erepg, at ss_cold the node pref.

The replicas that give gm7 and the tail's saturation voltage are E-sources from tp, the tail
node and taila, and they stayed in the circuit during the transient. Each source's branch current
is its replica's gate and junction charge current, the tracked node's change over the step times
C/dt. A node's rounding noise is harmless to its own voltage check, but the branch current near
zero is held to abstol (1 pA), so once the step is cut after a breakpoint the check fails more
often the shorter the step, and the step runs down to its minimum. By then the matrix is badly
conditioned, which is why a quiet node such as pref can be the last one named.

The tuning bench now sets the three replica gains to zero before each transient and back to one
after it, so the replicas serve only the operating points. At tt the operating-point figures and
the 42 fine-level frequencies of the seven bands that had run before are unchanged to the last
printed digit, and all five corners run to the end with 40 ps steps.

## Mismatch sample 12 lost band 7's operating point

The mismatch bench ran band 4 at 0.9 V and then a second transient at band 7 and 1.5 V, with an
operating point of its own. In sample 12 source stepping failed there, and ngspice's transient
fallback drove a varactor node into the overflow of the model's cosh, which voids the run. A
second transient that started at band 4 and ramped to band 7 failed the same way in sample 12,
so it is the second operating point after a transient that fails, not band 7 itself.

The bench now runs one transient of 300 ns with a single operating point at band 4. At 120 ns
band0, band1 and vfine ramp to band 7 and 1.5 V through the bench's 1 kOhm resistors. The
frequency is read over the 60 ns before the ramp and the duty cycle over the last 60 ns. After
the ramp the frequency settles with a time constant of about 15 ns, so 120 ns of settling leaves
it within 0.1 MHz of a run that starts at band 7. Sample 12 now gives 360.96 MHz and duty cycles
of 49.13 and 49.64%. In samples 1 to 8 the frequency is unchanged and the duty cycles agree with
the old ones within 0.02 points, except sample 6 (0.16 points), which is the spread of that
figure between successive 30 ns windows.

## The model's phase started at 4e20 V

A plain integrator has no DC solution. With signoff's rshunt of 1 TOhm from every node, the
operating point put the phase node of the first model at about 4e20 V, and the sine of that
phase was noise. Holding the integrator at its operating point with analysis("static") compiled
in OpenVAF but did not act on the transient's own operating point in ngspice. The model now holds
the frequency term at zero while $abstime is zero and gives the node a leak of 1e-12 S, so the
phase starts at zero and drifts by nothing measurable (512.8999 MHz against 512.9 set over 20 us).

## The crossed band bits were not caught as a fault

The first model bench refused a band map whose centres did not rise with the code and exited with
an error as soon as a band broke the order. With band0 and band1 crossed at the ladder it stopped
after code 2 at every corner, but signoff counts a run that gives no value as not measured, not
as a caught fault, so the fault failed the clean-clone check. The model bench now runs every band
and builds the model in the documented order, frequency rising with the code, and holds the
transistors at each code to it. A correct band map is unchanged by this, and the crossed one
misses by about a band step at the swapped codes, which model_agreement judges.

## The sign-off ran over CI's two hours

Once the model bench ran every band of the crossed-band fault, the fault's reruns of the model
bench at five corners, the calibration bench's tt fit and the core's configuration, each run after
the main configuration's rows, took the whole check past CI's limit of 120 minutes (the main rows
alone took 68 minutes there). The extracted core has 742 devices, so a run of a band takes one
to two minutes on a quiet core. The fault runs are seven jobs, and each model fit ran its eight
bands one after another, so they lasted as long as one model corner under load while the machine
had idle CPUs, and the core's configuration only started after them. The model fit now starts
its band runs side by side while the machine has idle CPUs, the core's configuration runs beside
the main one on two cores of its own, and the start-up noise stops at 200 ns and the run at 400 ns
instead of 300 and 600 ns. A clean-clone check then took 70 minutes on 8 cores. A second one of
the same code, on a slower hour of the machine, stopped the tuning bench at ff_cold after the
30 minutes that signoff gives a deck by default, with seven of its eight bands run (18 minutes in
the first). The tuning bench now has 60 minutes.


## Two tank trunks 0.1 um apart after the finger change

With single-finger dummies the rows of the gate-node pair and the segments moved, and the gn trunk,
which stepped right from its nominal place until it cleared its own drops, ended 0.45 um from the
tn trunk. Their vias then sat 0.1 um apart, and both DRC decks reported metal-3 spacing (8 places
in KLayout, 65 in Magic). Each centre trunk now takes the place nearest its nominal one, on either
side, that keeps 0.5 um from its own drops and 2 um from the centre trunks already placed.

## A wider pair finger cost band 0 its gain at ff_hot

To cut twelve more model instances, M7 and M8 were drawn as six 8 um fingers instead of twelve of
4 um, and the tank and gate-node trunks were placed as mirrored pairs (7.2 and 1.05 um from the
axis). In the clean-clone check of that revision band 0 at ff_hot read 24.87 MHz/V between 0.8 and
1.0 V, under the 25 MHz/V of fine_gain (25.53 before), and mismatch samples 23 and 24 failed
source stepping, after which the transient fallback overflowed the varactor model. With both
changes the extracted tn carried 152.8 fF against 157.0 fF on tp (159.0 and 157.0 fF without
them). Which of the two changes cost the gain was not traced. Both were taken back, and the layout
is again the one that met every row. The centre gain of band 0 at ff_hot stays the least margin of
the tuning rows until the varactor bias is made to settle.

## The sign-off would not fit CI on two cores

A clean-clone check took 70 to 76 minutes on 8 cores and 526 to 575 CPU minutes, which two cores
cannot finish inside CI's 120 minutes. Every extracted finger is a model instance in every
transient, and the core's 742 devices (578 of them single 2 um fingers of the sinks and the tail)
made a band of the tuning bench cost about two minutes. The crossed-band fault reran the model
bench at five corners, and the core's configuration repeated the start-up bench at five corners.
The sink, cascode and tail fingers are now the widest that keep the mirror ratios exact, the row
dummies single fingers (355 devices), each fault runs on the shortest bench that judges it, the
core's row comes from operating points, and the transients take 60 ps steps. The clean-clone
check of this revision took 24.5 minutes and 170 CPU minutes on 8 cores, within the 180 CPU
minutes planned; an earlier one of the same circuit took 183 CPU minutes in an hour when one band
deck ran a quarter slower than at another hour.

## The pushing bench lost an operating point at ss_cold

With the wider fingers, the pushing bench's operating point at ss_cold, band 4 and 1.67 V failed
source stepping, and ngspice's transient fallback then overflowed the varactor model's cosh, which
voided the run. Gmin stepping now goes ahead of source stepping in that deck, as in the model
bench's transistor runs, and all five corners solve.

## A net named gnd was ngspice's ground

Section d's gate on the tn side was the net gnd in spice/varactor_pair.spice, and ngspice takes a
net of that name as node 0. In every schematic run that section's MIM went from tn to ground, its
varactor sat between ground and vfine, and its 100 kOhm gate resistor loaded the park line. LVS
matched, since netgen keeps the name, and the extracted core calls the net xvar_gnd, so the
sign-off runs on the extracted core were not affected. It showed as 23 uA that left a tap of the
new string with nowhere to go. The gate nets are now gatepa to gatepe and gatena to gatene.

## A V_GS multiplier rang on the varactors' charge

The first cut of the new tap network held one tap at the V_GS of an NMOS whose drain fed the top
of the string (a V_GS multiplier), which holds every tap above it to 3 to 5 kOhm. A 0.3 V step of
vfine pushes about 150 fC of varactor charge into the ten gates at once, and the loop answered
with vbvar 135 to 170 mV low, an overshoot and 40 to 50 ns of ringing (our own deck of the
varactor pair and its source at tt and ss_cold), so the tuning bench read drifts of up to 0.12%
over the last 10 ns of a 45 ns level. A compensating capacitor across the divider, a capacitor on
either loop node and a smaller feedback device all settled slower. The taps now hang on a stack
of two diodes, which has no loop, and settle with one real mode of about 7 ns.

## Supply pushing once the varactor bias left vdd (open)

The stretch row asks for 30 MHz/V. Three attempts, each run with the pushing bench at the five
corners on the extracted core (`signoff sim signoff/vco.toml pushing`), in MHz/V over bands 0, 4
and 7:

| Attempt | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Before (d815ecf): section e on vdd, vbvar a current through poly | | 85.5 at most | | | 29.6 at least |
| 1. Taps on the diode stack, no section or bias on vdd (96fde34) | 56.6 to 62.9 | 116.4 to 127.3 | 66.8 to 75.1 | 54.2 to 58.2 | 38.0 to 41.7 |
| 2. As 1, with the bias and ladder PMOS mirrors on 8/2 and 8/4 fingers instead of 4/2 and 4/4 | 52.6 to 58.5 | 87.4 to 98.6 | 55.4 to 62.4 | 52.3 to 56.3 | 36.2 to 40.2 |
| 3. As 2, with the ladder sinks on 12/1 fingers instead of 12/0.5 (the circuits of 88cdbf9 but section e's tap) | 45.1 to 50.5 | 71.9 to 81.8 | 46.4 to 53.0 | 45.1 to 49.6 | 30.7 to 35.1 |
| Kept (f660c2b): the ladder's mirror on 4/2 fingers, the bias mirror as before, sinks on 12/1 | 47.2 to 52.9 | 76.3 to 89.2 | 49.7 to 58.1 | 46.2 to 52.8 | 31.8 to 37.1 |

Taking the supply off the varactors made the pushing worse, since section e on vdd had been
pulling the frequency down as the supply rose and hid part of the rest. Our own deck at ss_cold,
band 0, with each block on a supply of its own, split the 118 MHz/V of attempt 1 into 58 from the
core, 33 from the ladder, 31 from the bias and -6 from the buffer. The core's share is the control
path. The tank common mode follows the supply (M3's V_SG is fixed by the sinks), the ladder's
replicas follow the sensed common mode, but their sinks near the edge of saturation carry more
current as their drains rise, so vctrl lagged the tank by 2.1 mV per 50 mV and M5's overdrive of
about 105 mV grew by 2%. A small-signal run of the same point shifted the tank's resonance by
78 MHz/V, so the pushing is linear and not the amplitude's. The ladder's and the bias block's
shares came from their NMOS copies, which the PMOS diodes left at 0.32 V of drain at 1.62 V.

Attempt 2 gave those copies about 0.1 V more, but doubled the gate area on p1 and on the ladder's
pl, which charge from 20 uA at enable. In the sign-off run of c4c270f, which still had them,
t90 rose to 216 ns at tt and the envelope at ss_cold still moved by 28% over the last 100 ns of
the startup bench, and the function bench's divider at ss_cold and ss_hot read 1.87 and 1.75.
The bias mirror went back to 4/2 fingers, and the ladder's mirror took 4/2 fingers in place of
4/4, which lowers its V_SG as the wider finger did with half the gate area of before. Attempt 3
halved the ladder sinks' channel-length modulation and the lag fell to 1.3 mV in the same
small-signal run, so it is kept. A
cascode on the ladder sinks has no room under the control path's 50 mV margin, and the remaining
lag of the replica stacks is where a next attempt would go. The row stays printed as missed.
The LVT mirrors tried against the crossings (next section) cut our split deck's figure at ss_cold
from 77.1 to 65.8 MHz/V but were not kept. With the MIMs and taps set for the crossings, the
sign-off run of this revision gives 31.9 to 92.2 MHz/V.

## A four-finger park switch failed LVS

Drawn as four 4 um fingers, the park switch of section e came out with its source and drain on
one net in LVS (tape and biase merged), while the four-finger diodes of the tap stack, whose
drain and gate share a net, passed. The switch is drawn as one 16 um finger instead, as it was at
1 um, and LVS matches. The layout script's drops for a short-channel multi-finger cell in the
devices row were not traced further.

## Start-up overshoot and the frequency after enable

At ss_cold the tank amplitude overshot to 1.80 times its final value at 161 ns in band 0 at 0.3 V
and 3.01 times at 159 ns in band 7 at 1.5 V, and tt gave 1.72 and 2.52 times (dev copies of the
startup bench on d815ecf, saving the bias lines, extracted core). With en rising at 20 ns at
ss_cold, p1 settles by 70 ns, vbn and vbc peak at 0.92 and 1.28 V near 70 ns (0.75 and 1.06 V
final) and settle by 100 ns, taila rises monotonically from 100 to 130 ns, and vctrl falls from
1.17 to 0.27 V between 130 and 200 ns. The oscillation starts only when taila comes up, after vbn
and vbc have settled, so their overshoot is over before there is an amplitude to disturb. The
overshoot follows the control line. While en is low the ladder sinks are off and the replica
nodes ra and rb float up towards the sensed common mode (1.38 V at ss_cold), and they are pulled
down only by the sinks on taila, which turns the pair's tail on at the same time. The pair
therefore starts with vctrl 0.6 to 0.9 V above its final value, where the active inductor loses
less. An initial condition on ra and rb cut the overshoot to 1.60 and 1.87 times, and vbvar was
the same in both runs, so the old varactor bias was not the cause.

With the new tap network the same control line sets how long the frequency takes after enable.
It starts 30 to 98% low and closes on its final value with a time constant near 17 ns once taila
is up (the ladder string and the replica stacks' gate capacitance), and reaches 0.1% 175 to
244 ns after enable over the five corners in the sign-off run (startup bench, freq_settle_ns).
NMOS switches that hold ra and rb at vss while en is low were tried on an earlier state of this
revision (96fde34, a dev copy of the ladder): the frequency settled at the
same times (224 to 244 ns at tt, 247 to 281 ns at ss_cold, against 215 to 244 and 242 to 287 ns
without them), and band 7's t90 at tt rose from 58 to 110 ns, so they were not kept. A faster
ladder needs more current in its string and stacks, which the current budget does not have.

## The low-poly crossings lost overlap and coverage

`make crossings` on the first settled revision (a8e5ac3) missed rows at four of its five
crossings: band_overlap at ss, -10 C, low poly (1.9% between bands 5 and 6 at 1.62 V, 14.0% at
1.98 V), coverage_low there at 1.98 V (400.0 MHz), coverage_high at ff, 70 C, 1.62 V, low poly
(457.5 MHz), and the level drift at ff, 70 C, 1.98 V, high poly (0.067%). The low-poly crossings
have low MIM and varactor capacitance too, so each band's fine range was only 6.4 to 7.0% of its
frequency there against map steps near 6%, and the supply moves a fixed code by 5 to 6% over 1.62
to 1.98 V at ss and -10 C. Fixed codes span 1.31 to 1 between the fastest crossing and the slowest,
so the map must reach 1.51 to 1 from band 0 at 0.3 V to band 7 at 1.5 V; a8e5ac3 reached 1.50 at
ff, 70 C, 1.62 V. One tap of the ladder string moves a band by 1.2 to 1.6%, about 15 points of
overlap, so the taps alone could not close it.

Three attempts, each run with the tuning bench on the extracted core (`signoff sim
sweeps/crossings.toml tuning` at the crossings and `signoff sim signoff/vco.toml tuning` at the CI
corners, in working trees of this revision that differ from a8e5ac3 only as said):

1. The level drift. Read with straight-line crossings, a settled level gave up to 0.06% per 10 ns
   (band 4 at 0.8 V read 0.002% at 45 ns and 0.062% at 60 ns, where cubic crossings give 0.025% and
   0.009%). With cubic crossings (vcomeas.wave.level_drift), bands 0 to 3 at 0.8 V still drifted
   0.048 to 0.067% at 45 ns and 0.007 to 0.014% at 60 ns at that crossing, so the 0.8 V level now
   holds 60 ns in the tuning and model benches. Kept.
2. Supply pushing, with the bias and ladder PMOS mirrors (XMp1, XMpn, XMpc, XMpv, XMpl, XMpm) on
   pfet_01v8_lvt, whose lower V_SG gives their NMOS copies more drain at 1.62 V. Our own split
   deck (each block on its own supply, schematic core, ss_cold, band 0 at 0.9 V) went from 77.1 to
   65.8 MHz/V (bias 30.3 to 22.7, ladder 4.9 to -2.2, core 47.6 to 51.7). At the crossings the
   supply still moved band 0 at 0.3 V by 5.56% at ss and -10 C with low poly (5.68% before), while
   the whole map rose by 4.4 to 4.9%, since the copies no longer ran 4 to 5% low: coverage_low
   became 417.4 MHz there and 401.5 MHz at ff_cold, the overlap 6.4%, and the supply current at
   ff_cold 3.06 mA against the plan's 3.0. Not kept.
3. The fine range, with larger MIMs and the taps set again, in seven steps:

| Step | MIM a, b, c, d, e (um) | Taps, codes 0 to 7 | What missed |
|---|---|---|---|
| 3a | 6, 6, 6, 6, 4.5 | as a8e5ac3 | overlap 14.1% (ss, -10 C, 1.62 V, low poly), coverage_high 456.7 MHz |
| 3b | 6, 6, 6, 6, 4.5 | t6 t9 t7 t11 t4 t8 t5 t10 | fine gain 71.3 MHz/V at ss, -10 C, 1.98 V, high poly, band 7 |
| 3c | 6.5, 5.5, 5.5, 6.5, 4.5 | as 3b | overlap 13.9% |
| 3d | 6.5, 5.5, 5.5, 6.5, 5.5 | as 3b | fine gain 71.2 MHz/V there, band 7; level drift 0.051%; coverage_high 460.0 MHz |
| 3e | 5.5, 5.5, 6.5, 6.5, 5.5 | as 3b | coverage_high 460.5 MHz, no margin |
| 3f | as 3e, every tap one step up, first level 120 ns | t7 t10 t8 t12 t5 t9 t6 t11 | fine gain 70.9 MHz/V at ff_cold, band 3 |
| 3g | 5.5, 5.5, 6.5, 6.5, 4.5 | as 3f | coverage_low 398.5 MHz at ss, -10 C, 1.98 V, low poly |
| kept | 5.5, 5.5, 6.5, 6.5, 5 | as 3f | none at the four crossings and ff_cold that bound it |

Each section's C-V step falls near vfine = tap - 0.25 V (see Design notes), so sections a and b
make the centre gain and c and d the low end of the range. 3d and 3e differ only in whether a or
c has the larger MIM: with a the centre gain at ss, -10 C, 1.98 V, high poly reached 71.2 MHz/V,
with c 64.7 MHz/V, and c widened the range as much. Lowering codes 0 and 1 together by a tap (tried on 3g) opened a 5.0% gap between bands
1 and 2. The kept set gave coverage_low 396.8 MHz at ss, -10 C, 1.98 V, low poly, coverage_high
465.9 MHz at ff, 70 C, 1.62 V, low poly, an overlap of 17.9% at least and a fine gain of 27.3 to
67.8 MHz/V at the crossings and ff_cold. The margins are 1.2 MHz, 5.9 MHz, 2.9 points and 2.2 MHz/V;
the figures of the sign-off and crossing runs of this revision are in the design notes.


## The model's cubic turned back above 1.2 V

Each band of the model was a cubic in vfine - 0.9 V, fitted by least squares to the six fit
levels. No C-V step lies above about 1.05 V, so every band flattens above about 1.2 V, and the
cubic rose past the flat top and turned back: the compiled model's 50 mV sweep had 12 to 24
reversals at each corner, no continuous coverage and steps of down to -23 MHz/V (model sweep of
1100f77), and the cubic missed the check level by up to 0.26%. Each band is now a base frequency
plus six tanh steps, 0.15 V wide at 0.3, 0.5, 0.7, 0.9, 1.1 and 1.3 V, whose heights are fitted by
non-negative least squares, so no band can turn back at any vfine. The compiled model refuses a
negative height through its parameter range. The centres and width were chosen from a grid of
four to seven steps and 0.08 to 0.25 V widths on the model bench's transistor levels at the five
corners (a `signoff sim` of the model bench on this revision's circuit, which is 1100f77's).

A plain non-negative fit left the rise from 0.3 to 0.6 V to a single step. Six levels leave the
base and six heights one unknown short, and the fit put none of the rise into the step at 0.3 V.
Against a dev copy of the static deck with 0.1 V levels from 0.3 to 1.5 V (bands 0 and 7 at
ss_cold, each level from its own operating point, 160 ns records) that model was 0.47% low at
0.4 V in band 7, and its gain from 0.3 to 0.4 V was 38 MHz/V against the transistors' 63. The fit
now adds a penalty of 1e-3 on the squared difference of neighbouring heights, in percent of the
band's mean frequency, which picks the smoothest gain among the fits that pass the levels. Against
the same sweep the model is then within 0.065% at all 26 levels, and its 0.1 V gains are within
3.8 MHz/V of the transistors'.

## The calibration bench could not load the counter under a folder with capitals

ngspice lowercases d_cosim's sim_args, quoted or not. The bench named the compiled counter by its
absolute path, so in a clone under a folder with capital letters Icarus could not open it. ngspice
then printed "Unable to open input file" and port counts of 13/0 and 4/0, the counter never ran,
and the co-simulation could wait on a lock until signoff's time-out. The compiled counter is now
named relative to the run folder, where ngspice runs, and the bench stops ngspice and fails as
soon as its log shows either line (0.7 s for a missing counter in a dev run). In a clone of
4bd273f under /tmp/Capitals/MapleGyrator, `signoff sim signoff/vco.toml calibration_sim --corner
tt` kept the expected code at all five targets (0 failed checks, 3.5 minutes).

## make sim stopped in a fresh clone

The sim target depended only on the Python environment, while the main configuration has listed
the core's layout since the core was drawn, so `make sim` in a fresh clone stopped with "there is
no file build/layout/vco_core.gds". CI ran only `make check`, which draws the layout first, so
nothing caught it. The sim target now draws the layout, and .ci/run runs `make sim` before
`make check`.

## The phase-noise replicas kept 5.5 um MIMs

benches/phase_noise.sp copied each varactor section (MIM, varactor and gate resistor) by hand, and
when the crossings moved sections c and d to 6.5 um MIMs and e to 5 um, the copies stayed at
5.5 um. The split of the fine gain scales each replica's step by the IP's own gate-to-tank ratio
over the replica's, and that ratio absorbed the MIM size: at tt the bench gives the same gain a
gate and the same taps' term (-117.8 dBc/Hz) with either copy, and only the replicas' uncorrected
sum moved (113.8 to 115.8% of the tank's step). The clean-clone check of 8148567 gives the figures of
the 1100f77 check at all five corners (-98.8 to -100.7 dBc/Hz in all, -117.3 to -118.8 dBc/Hz
from the taps). One side's five sections are now the subcircuit
varactor_sections, which varactor_pair places on each tank node and the bench places once as its
replicas.

## The counter kept bands that could not reach their target (open)

The counter kept the band whose count at 0.9 V lay closest to the target. No C-V step lies above
about 1.05 V, so above 0.9 V a band's fine range is only 2.4 to 2.8% of its frequency against
band steps of 4.5 to 6%, and a target up to half a step above the kept band's 0.9 V frequency
lay beyond its top: counted with the counter's own resolution (either reading of a count, either
word for a target on a half MHz), the least margin over 398 to 460 MHz at the five corners was
-1.29% (ss_hot). The counter now runs with vfine at 0.7 V, and the model bench prints the lock
margin from its transistor levels at 0.3, 0.7 and 1.5 V: 0.79% at ff_cold, 0.84% at ss_hot and
1.08 to 1.64% elsewhere, under the plan's 1%. Each band's range is centred in frequency at
0.65 V at ss_hot and 0.82 V at ff_cold, so any single voltage leaves one of the two short.
Three attempts were scored on the same transistor levels (the fitted model between levels, within
0.064% of every level) by scripts/lock_scan.py (lock margin note) and were not kept:

- The calibration voltage from 0.64 to 0.90 V in 10 mV steps with the closest count: at best
  0.79% at 0.70 V; 0.71 and 0.72 V give 0.62% (ss_hot short at the top).
- A counter rule that corrects for the curve's asymmetry, weighing counts below the target 5:2
  against those above, so a target switches to the upper band at about 2/7 of a step: at best
  0.85% at 0.79 V.
- That rule with 0.5 MHz counts (a 64-cycle gate and an 11-bit target): 1.01% at 0.80 V and at
  most 0.91% at any other voltage. 0.80 V is a fit level of the model and of the tuning bench,
  the 0.01% it clears is a sixth of the model's error, and the gate doubles the calibration time,
  so it was not kept.

Taps that widen the top were not tried on the drawn core: the top tap's driver has 54 mV of
headroom at ss_cold against the plan's 50 mV, and raising every tap moves every corner's centre
together without narrowing the 0.17 V between ss_hot and ff_cold. The row stays pending with
0.79%; the temperature-stable mode, whose drift is to be under 0.05%/K, is what lets a 1% margin
hold lock over temperature.

## Shorter fine levels drifted past the settling budget

Adding the calibration voltage as a model bench level cost a 45 ns level a band. A first cut held
the 0.1 V steps from 0.6 to 1.0 V for 40 ns each: the last 10 ns of 0.7 V drifted by up to
0.039% and of 0.9 V by 0.044% (band 6, ff_hot), against the 0.05% row, while at 45 ns after
0.2 V steps no level had drifted more than 0.02%. 0.7 V, where the gain peaks, now holds 50 ns,
0.8 to 1.0 V 45 ns and 1.2 and 1.5 V, where the gain is a quarter of its peak, 40 ns: 445 ns a
band against 420 ns before, and no level drifts more than 0.030% over the five corners. At 0.7 and
0.9 V the model bench's transistor points agree with the static run, each level from its own
operating point, within 0.011% (static tuning note).

## The band map plot read the lock margin's line as a band's levels

scripts/datasheet_plots.py takes the transistor points of the band map plot from the model
bench's lines "band N: ... MHz at ... V". The lock margin's evidence, printed later in the same
log, has lines of that form with a single level, and each one replaced its band's eight points, so
the first plot of this revision showed the transistors at 0.3 V only. The model bench now prints
the evidence as "band N range: ...", which the plot's pattern does not take, so each band's line
of levels is the only one of that form.
