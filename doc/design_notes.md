# Design notes

The oscillator is a negative-gm oscillator whose inductor is a differential gyrator, after the
differential tunable active inductor of "Design of VCO with a Differential Tunable Active
Inductor" (Section III.A). M3 and M4 (LVT PMOS, 0.5 mA each from cascoded NMOS sinks) drive the
tank nodes tp and tn. M5 and M6 (LVT PMOS in triode, each in a well on its own tank node) run
from each tank node to its transconductor's gate and set the inductance through their drain
conductance. M7 and M8 restore the loss from their own 0.375 mA tail, and three AC-coupled
sections of cap_var_lvt a side tune the frequency. All figures below come from the schematic,
with junction areas and the estimated wire loads, unless a line says otherwise.

## Sizing

Every device was sized from the gm/ID tables that `make tables` builds (see gm/ID tables), then
adjusted in transient runs of the whole circuit.

| Device | Size | Why |
|---|---|---|
| M3, M4 | pfet_01v8_lvt 96/0.35, 8 fingers | gm/ID near 7 at 0.5 mA; the shortest LVT length keeps VSG3, and so the tank common mode, as high as it can be |
| M5, M6 | pfet_01v8_lvt 22/1 main and 22/1 second segment, 5.5 um fingers | 44 um2 a side at band 4 for matching; L = 1 um so that the replica stacks can be built of the same device |
| M1, M2 | nfet_01v8 1/1 on a 1.25 uA tail | gm1 near 20 uS, a tenth of g_ds5, and a drop across M5 of a few mV |
| M7, M8 | nfet_01v8_lvt 36/0.3, 6 fingers, 0.375 mA tail | L = 0.3 um cuts gds7 fourfold against 0.15 um; the tail was raised from 0.25 mA once the buffer's load was known (see Design failures) |
| Sinks | nfet_01v8 2/1 fingers, 5 uA each, cascoded by 2/0.5 fingers | every sink repeats the reference finger of the bias block |
| Varactors | cap_var_lvt 11/0.5, three a side, MIM 11 x 11 um coupling | a 9 to 10% fine range; gate biases 0.4 V apart from a res_high_po string on vbvar |
| Replica stacks | four 22/1 (A) and five 11/1 (B) devices of M5's kind, each in its own well | 88 and 55 um2; density ratio near 2.5 sets the overdrive span from band 0 to band 3 |

The control overdrive of M5 and M6 is the source-gate voltage of a replica stack at its density,
less M5's threshold. Stack A sets the lowest tap (band 0 and 4) and stack B the highest (band 3
and 7), and a 150 kOhm res_high_po string divides between them, so the taps are ratios of two
replica voltages and follow neither the poly sheet resistance nor the supply. A PMOS feed returns
the stacks' 5 uA into the sensed common mode, so only its mirror error flows through the 20 kOhm
sense resistors. band2 passes vctrl to the second segment, or parks that segment's gates on the
sensed common mode.

## Headroom at the operating point

Operating point at band 3 and 0.9 V, from our own decks of the whole circuit; thresholds are the
model's own at the bias.

| Quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| Tank common mode (V) | 1.194 | 0.884 | 1.510 |
| VSG3 (V) | 0.609 | 0.739 | 0.474 |
| VT3, M3 (V) | 0.349 | 0.533 | 0.151 |
| VT5, M5 (V) | 0.473 | 0.634 | 0.300 |
| vctrl at band 3, the string bottom (V) | 0.492 | 0.089 | 0.946 |
| VDSAT of the ladder sink (V) | 0.163 | 0.147 | 0.181 |
| VGS7 (V) | 0.696 | 0.694 | 0.689 |
| Tail node s7 (V) | 0.498 | 0.190 | 0.820 |
| VDSAT of the tail and its cascode (V) | 0.261 | 0.261 | 0.288 |

The gyrator path has ample margin at every corner. At ss_cold the control path and the negative-gm
tail do not: vctrl at band 3 sits 58 mV under the ladder sink's saturation voltage, and the tail
node sits 71 mV under its cascode pair's. The band overlap and start-up misses at ss_cold follow
from this, and both stand in the pending list. The tuning bench prints both margins for every band
(ctrl_margin_mv over the ladder sinks XMsa and XMsb, tail_margin_mv over the tail groups that carry
current), each as the node voltage less that device's own saturation voltage at the operating point.

## Frequency spread at band 4

Pelgrom estimate with the kit's A_VT (10.9 mV um for the LVT PMOS, 3.4 for nfet_01v8, 5.9 for
pfet_01v8) at 150 mV of overdrive on M5, and f varying as g_ds5 to the power 0.45, which the
band map gives.

| Source | Area | sigma of the error | sigma f/f |
|---|---|---|---|
| M5 against M6, each 44 um2 | 44 um2 a side | 1.6 mV each, averaged over two sides | 0.35% |
| Replica stack A, common to both sides | 88 um2 | 1.2 mV | 0.35% |
| Feed against the two stack sinks, through 20 kOhm | 16 to 32 um2 | about 1 mV | 0.3% |
| Bias reference, the sinks' common current | 8 um2 | 1.6% of the current | 0.4% |
| Total, root sum of squares | | | 0.7% |

The mismatch bench, 30 fixed-seed samples at tt, gave 0.87% (signoff run of signoff/vco.toml).
The first cut had 40 kOhm sense resistors and 4 um2 feed devices, and gave 1.56%.

## Band map at tt

Tuning bench at tt, frequency of the tank in MHz at each fine level (signoff run of
signoff/vco.toml, schematic).

| Band | 0.3 V | 0.6 V | 0.8 V | 1.0 V | 1.2 V | 1.5 V | Gain at centre (MHz/V) |
|---|---|---|---|---|---|---|---|
| 0 | 347.7 | 355.3 | 362.1 | 367.9 | 374.1 | 382.2 | 29.3 |
| 1 | 366.5 | 374.9 | 382.1 | 388.4 | 395.0 | 403.5 | 31.2 |
| 2 | 385.9 | 394.7 | 402.5 | 409.1 | 416.0 | 425.1 | 32.9 |
| 3 | 405.4 | 414.4 | 422.6 | 429.5 | 436.9 | 446.5 | 34.5 |
| 4 | 418.4 | 427.8 | 436.6 | 443.8 | 451.6 | 461.7 | 36.0 |
| 5 | 435.4 | 445.6 | 455.1 | 462.7 | 471.0 | 481.5 | 38.2 |
| 6 | 451.8 | 462.4 | 472.2 | 480.2 | 488.8 | 499.9 | 39.8 |
| 7 | 466.6 | 477.3 | 487.7 | 495.9 | 504.9 | 516.6 | 41.1 |

Band 0 at 0.3 V moves from 388.0 MHz at ss_cold to 295.5 MHz at ff_hot, +11.6% and -15.0% about
tt, which is over the 15% budget on the hot side and leaves no room for coverage at both ends.
Most of it is temperature: the mobility of M5 and M3 falls by a quarter from -10 to 70 C.

## Bias

vco_bias takes iref into four unit fingers (nfet_01v8 2/1 at 5 uA) and copies it once into a PMOS
mirror of the same finger. The mirror drives 100 uA into vbn, 20 uA into vbc and 10 uA into
vbvar, so the sink gates on vbn (about 700 um at L = 1) charge in tens of ns rather than the
160 ns they took on 20 uA. The vbn diode is 20 unit fingers under a replica of the core's
cascode (2/0.5 fingers at 10 uA), with the gate taken from the replica's drain. It therefore runs
at the sinks' own drain voltage, and every cascoded finger on vbn carries what a finger of the
diode carries. vbc comes from a single diode at about ten times the cascodes' current per
square. With en low every branch is off and vbn and vbc sit at vss.

Operating point with en high, from our own decks of the bias block, the fixture's reference source
and a copy of one sink group and the varactor pair:

| Quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| Block current, iref included (uA) | 165.6 | 159.3 | 170.8 |
| Reference current (uA) | 19.87 | 19.78 | 19.94 |
| vbn, vbc (V) | 0.720, 1.046 | 0.750, 1.053 | 0.687, 1.039 |
| Sink current per 2/1 finger (uA) | 4.88 | 4.70 | 5.03 |
| Sink drain above its VDSAT (mV) | 113 | 106 | 118 |
| vbvar (V) and its current (uA) | 1.402, 9.23 | 1.364, 8.29 | 1.388, 10.12 |

Settling of the lines after enable, from our own decks of the whole circuit with the core at its
provisional sizes, at bands 0 and 7:

| Line, to 1% | tt | ss_cold | ff_hot |
|---|---|---|---|
| vbn (ns) | 23 to 25 | 53 | 22 to 24 |
| vbc (ns) | 31 to 35 | 59 | 32 to 34 |
| vbvar (ns) | 873 (band 7) | still moving at 380 | still moving at 380 |

- At 1.62 V and -10 C the PMOS mirror leaves XMn1 only 0.32 V of drain, so every copy runs 4 to
  5% low and the sinks get 4.70 uA a finger.
- The reference line is held at vdd by its source while en is low. At enable it drains through
  the reference diode for up to 40 ns, while the switch holds vr above its settled value. vbn and
  vbc overshoot by up to 0.26 and 0.47 V, the sinks run at up to six times their current for
  about 20 ns (3.4 to 8.3 mA from vdd at the peak), and the tank nodes fall to 0.2 to 0.7 V. The
  tank leaves that transient already oscillating, so the startup bench's t90 at tt and ff_hot is
  under 10 ns.
- vbvar settles with the varactor string's own time constant (the string's resistance times the
  MIM and varactor capacitance through the 100 kOhm gate resistors, about 170 ns), whatever its
  current, and the tank's fall at enable first pulls it to -0.08 to -0.24 V through the MIM caps.
- The varactor string needs 1.40 V at 10 uA at tt. At ss_cold the PMOS copy keeps only 0.26 V
  across it and gives 8.3 uA. Once the tank oscillates vbvar settles 6% above its DC value (1.48 V
  at tt), so either the string or its current must come down by 20 to 25%.

## Start-up and amplitude

The small-signal ratio of the pair's gm/2 to the tank's own loss (tuning.gm_margin, from the .ac
response with gm/2 added back) is 1.25 to 1.88 at tt and 1.19 to 2.02 over the corners, against
the three times of the specification. The active inductor's Q is near 0.5 (phase_noise.tank_q),
so the loss is large, and the swing across M5 (tuning.swing_m5_mv, 105 to 210 mV peak) already
exceeds its 100 to 150 mV overdrive. The start-up time is 142 to 186 ns where the amplitude
settles, most of it the bias line charging on 20 uA.

## Crossing runs

The tuning and startup benches were run once outside CI at the crossings that the specification's
ranges allow and the five corners leave out (`make crossings`, sweeps/crossings.toml, schematic).
Every case below that misses a row stands in the pending list.

| Crossing | f_low (MHz) | f_high (MHz) | Worst overlap (%) | Gain at centre (MHz/V) | Start-up t90 (ns) |
|---|---|---|---|---|---|
| ss, -10 C, 1.98 V, high R and C | 407.9 | 603.0 | 34.8 | 27.0 to 36.4 | 159 to 163 |
| ff, 70 C, 1.62 V, low R and C | 293.7 | 440.3 | 45.3 | 28.6 to 42.4 | 167 to 169 |
| ff, 70 C, 1.98 V, high R and C | 288.3 | 426.5 | 30.7 | 17.7 to 25.3 | 140 to 143 |
| ss, -10 C, 1.62 V, low R and C | 402.3 | 575.6 | -39.0 | 26.6 to 37.0 | no figure, envelope moves 4.2% |

The supply moves band 0 at ss and -10 C from 388 MHz at 1.62 V to 408 MHz at 1.98 V, because the
control path is out of headroom at 1.62 V and is not at 1.98 V. High poly at ff and 70 C lowers the
fine gain to 18 MHz/V, since vbvar is 10 uA times the varactor string and the sections' steps move
out of the 0.8 to 1.0 V centre.

## Simulation cost

The tuning bench at tt takes 9,550 time points per band over 190 ns, an average step of 20 ps,
which is about 110 steps per period at 450 MHz. Its eight bands take about 2 minutes on one
core. The whole `signoff run` of signoff/vco.toml, faults included, took 6 minutes of wall time on
8 cores (44 CPU minutes).
