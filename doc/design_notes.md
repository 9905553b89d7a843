# Design notes

The oscillator is a negative-gm oscillator whose inductor is a differential gyrator, after the
differential tunable active inductor of "Design of VCO with a Differential Tunable Active
Inductor" (Section III.A). M3 and M4 (LVT PMOS, 160/0.4) drive the tank nodes tp and tn from
cascoded NMOS sinks of 0.45 mA each. The control devices M5 and M6 run in triode from each tank
node to its transconductor's gate, each in a well on its own tank node, and set the inductance
through their drain conductance. A small NMOS pair M1 and M2 on the gate nodes cancels part of
g_ds5 and raises the inductor's Q. M7 and M8 restore the loss from a tail that scales with the
band code, and five AC-coupled sections of cap_var_lvt a side tune the frequency. Figures below
say which run made them and whether they come from the schematic or the extracted core. "Sign-off
run" is the clean-clone check of 45a2f99 (Simulation cost), whose circuits this revision keeps,
unless a section names another.

## Sizing

Every device started from the gm/ID tables that `make tables` builds (see gm/ID tables) and was
then set in small-signal sweeps and transient runs of the whole circuit.

| Device | Size | Why |
|---|---|---|
| M3, M4 | pfet_01v8_lvt 160/0.4, 8 fingers | L = 0.4 keeps the threshold low enough for the control path at ss_cold, where L = 0.5 left the tank at 0.81 V; gds3 stays a small part of the loss |
| M5a to M5d, M6a to M6d | pfet_01v8_lvt at L = 0.35 in 2 um fingers: 20, 4, 6 and 12 um | a thermometer of widths 20, 24, 30 and 42 um; L = 0.35 gives the most g_ds5 per fF of gate and lifted the top band by about 5% over L = 0.5 in our small-signal runs of the schematic with lumped wiring; 1 um fingers fall into broken model bins |
| M1, M2 | nfet_01v8 5/0.15 | gm1 cancels part of the inductor's series loss, from a tail (M12a to M12c, 4, 2 and 20 um of the tail unit) that switches with the segments; gm1 stays under half of g_ds5 |
| M7, M8 | nfet_01v8_lvt 48/0.3, 12 fingers | near weak inversion; one pair, since segments that grew with the tail doubled the tank capacitance |
| Tail | 40, 15 and 35 fingers of nfet_01v8 12/0.5 at 10 uA on taila, tailb and tailc | 0.4, 0.55, 0.75 and 0.9 mA over the four width steps; the finger saturates near 60 mV at ss_cold, and 12 um is the widest that keeps the ladder's one-finger sink B in the same ratio |
| Sinks | 45 fingers of 4/1 at 10 uA under 9 cascode fingers of 10/0.5 | the bias block's finger, the widest that keeps the core, the bias diode (10 fingers) and the ladder's copy (4) in exact ratio; 180 um rather than 140 um lifted the top band by about 4% in the same runs |
| Varactors | five sections a side of cap_var_lvt 20/0.5 behind MIM caps of 5.5 um (a, b), 6.5 um (c, d) and 5 um (e), 18 kOhm bias resistors | taps on a diode stack and a 6 kOhm-a-step string, section e between taps b and c below band 4 and parked above; c and d, whose steps lie at the low end of the fine range, take the larger MIMs for the range that the low-poly crossings need, and a and b, which make the centre gain, keep 5.5 um |
| Tap stack | nfet_01v8_lvt 40/0.5 over nfet_01v8 40/1, 4 fingers each, on 70 uA | the two V_GS put the top tap at 1.26 V at tt and 1.35 V at ss_cold, under the bias source's dropout at 1.62 V |
| Replica stacks | eight units of 44/0.35 (A) and of 10/0.35 (B) in series, each unit in its own well | M5's own length; density ratio 4.4 sets the overdrive span |
| Ladder sinks | four deep of two 12/1 fingers and two deep of one | the tail finger's width at twice its length, which halves their channel-length modulation and with it the control path's share of the supply pushing |

## Band control

The code switches segments b, c and d in as a thermometer (b from code 2, c from code 4, d from
code 6). Within each pair of codes band0 picks one of two taps of a 15-step string between the
replica stacks A (lowest overdrive, ra) and B (highest, rb). The taps (t7, t10, t8, t12, t5, t9,
t6 and t11 for codes 0 to 7) were set on the extracted core with the settled tap network and the
MIMs above, so that every row holds at the five corners and at the five crossings (see Design
failures for the steps that led there).
The taps are ratios of two replica voltages, so they follow neither the supply nor the poly sheet
resistance. An off segment parks its gate on the sensed common mode.

At the top bands the inductor's series loss, (g_ds5 - gm1)/(gm3 g_ds5), pulls the resonance down
about as fast as a wider M5 pushes it up, so the top band is set by gm3, by gm1 and by g_ds5 per
fF of M5's gate rather than by the segments' width.

The tail, the gate-node pair's tail and the ladder sinks run from taila, a low-density line that
the ladder makes from a copy of vbn into a wide diode (100 uA), so all of them saturate near
60 mV at ss_cold. The tail groups b and c follow band1 and band2.

## Varactors

Each section's C-V step falls at vfine = tap - 0.25 V at tt (0.35 V at ss_cold, 0.15 V at ff_hot,
from our own C-V sweep of a lone cap_var_lvt 20/0.5). The taps hang on a stack of two diodes in the
varactor pair, XMv1 (LVT, 40/0.5) over XMv2 (40/1), fed with 70 uA from the bias block, and on a
string from the stack's top to vss with its middle tied to the diodes' midpoint. They are therefore
sums and ratios of two V_GS: 1.26, 1.05, 0.95, 0.84 and 0.64 V at tt for sections a, b, e, c and d.
No section and no bias is referred to vdd, and the poly sheet resistance appears only in ratios.
The taps' V_GS rise by about 7% at ss_cold and fall by about 7% at ff_hot, in the same direction as
the varactors' own step, so the top step sits near 1.0 V at all three corners.

- Section e steps between b and c in bands 0 to 3, which had the lower fractional gain, and band2
  parks it at vss in bands 4 to 7. With section e at the bottom of the string, bands 0 to 3 and
  4 to 7 had the same fractional gain and the centre gain spread from 26.7 MHz/V (band 0, ss_hot)
  to 60.5 MHz/V (band 7, ss_cold) over the five corners.
- The network's slowest mode is the stack's few kOhm times the ten gates, about 7 ns, plus each
  gate's own 18 kOhm times its 130 to 150 fF, about 2.5 ns. A 0.3 V step of vfine settles to 2 mV
  at every gate within 29 ns with section e parked and 38 ns with it on (our own deck of the
  varactor pair and its source, tt and ss_cold), since section e reaches its tap through the park
  switch.
- The 18 kOhm resistors load each gate by 55 uS, which the MIM passes to the tank as 10 to 38 uS
  a gate, 3 to 10% of the tank's differential loss of about 1 mS.
- With no step above about 1.05 V, the upper part of the fine range rests on the steps' tails, so
  the local gain falls above 1.1 V.

## Bias

vco_bias takes iref into four fingers of nfet_01v8 4/2 at 5 uA and copies it once into a PMOS
mirror of the same finger. The mirror drives 100 uA into vbn, 20 uA into vbc and 70 uA into the
varactor pair's tap stack (vbvar). With 100 uA the sink gates on vbn (about 700 um at L = 1)
charge in tens of ns rather than the 160 ns they took on 20 uA. The vbn diode is 10 fingers of the core's 4/1 sink finger under a
replica of the core's cascode (two 10/0.5 fingers at 50 uA), with the gate taken from the
replica's drain. It therefore runs at the sinks' own drain voltage, and every cascoded finger on
vbn carries what a finger of the diode carries. vbc comes from a single diode at about ten times
the cascodes' current per square. With en low every branch is off and vbn and vbc sit at vss.

Operating point with en high, from our own decks of the bias block, the fixture's reference source
and a copy of one sink group and the varactor pair, made when the sink finger was 2/1 (a 4/1
finger now carries twice that current at the same density):

| Quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| Block current, iref included (uA) | 165.6 | 159.3 | 170.8 |
| Reference current (uA) | 19.87 | 19.78 | 19.94 |
| vbn, vbc (V) | 0.720, 1.046 | 0.750, 1.053 | 0.687, 1.039 |
| Sink current per 2/1 finger (uA) | 4.88 | 4.70 | 5.03 |
| Sink drain above its VDSAT (mV) | 113 | 106 | 118 |

Settling of the lines after enable, from our own decks of the whole circuit with the core at its
provisional sizes, at bands 0 and 7:

| Line, to 1% | tt | ss_cold | ff_hot |
|---|---|---|---|
| vbn (ns) | 23 to 25 | 53 | 22 to 24 |
| vbc (ns) | 31 to 35 | 59 | 32 to 34 |

- At 1.62 V and -10 C the PMOS mirror leaves XMn1 only 0.32 V of drain, so every copy runs 4 to
  5% low and the sinks get 4.70 uA a finger.
- The reference line is held at vdd by its source while en is low. At enable it drains through
  the reference diode for up to 40 ns, while the switch holds vr above its settled value. vbn and
  vbc overshoot by up to 0.26 and 0.47 V, the sinks run at up to six times their current for
  about 20 ns (3.4 to 8.3 mA from vdd at the peak), and the tank nodes fall to 0.2 to 0.7 V. The
  tank leaves that transient already oscillating, so the startup bench's t90 at tt and ff_hot is
  under 10 ns.
- vbvar is the top of the tap stack, 1.26 V at tt and 1.35 V at ss_cold, which leaves the PMOS
  source 0.27 V at 1.62 V. Its margin over that device's own saturation voltage is in the
  headroom table below.

## Headroom at ss_cold

Margins are each node's voltage less its own device's saturation voltage, both from the operating
point of the tuning bench at ss (1.62 V, -10 C) on the extracted core, for every band. The control
path is the top device of each ladder sink stack, the tail is the pair's tail node against a tail
unit. High poly is the ss_cold corner of the sign-off run of this revision, low poly its crossing
run (`make crossings`).

| Band | Control, high poly (mV) | Tail, high poly (mV) | Control, low poly (mV) | Tail, low poly (mV) |
|---|---|---|---|---|
| 0 | 138.8 | 155.4 | 143.5 | 155.5 |
| 1 | 138.2 | 154.9 | 143.0 | 155.0 |
| 2 | 129.3 | 132.2 | 134.0 | 132.2 |
| 3 | 128.5 | 131.5 | 133.2 | 131.6 |
| 4 | 129.5 | 116.6 | 134.2 | 116.7 |
| 5 | 125.6 | 113.3 | 130.5 | 113.5 |
| 6 | 116.0 | 95.0 | 120.7 | 95.0 |
| 7 | 112.9 | 92.4 | 117.7 | 92.5 |

The varactor bias source (XMpv, whose drain is the top of the tap stack) has 54.1 mV over its own
saturation voltage with high poly and 89.0 mV with low poly, the same at every band. Every margin
is above 50 mV. M5 and the ladder replicas at L = 0.35 have a lower threshold than at L = 0.5,
which lifted the ladder by about 80 mV against the tank common mode.

## Band map

Tuning bench on the extracted core, clean-clone `make check` of 2507b92, whose tuning circuits
this revision keeps (a `make signoff` of the same circuits in the working tree gave the same
values, and the check of 45a2f99 the same coverage, overlap and gain rows). Frequencies
are in MHz at the ends of the fine range, the first level held 120 ns, 0.6 and 0.8 V 60 ns and the
rest 45 ns, 60 ps steps. The overlap is the least of the seven pairs, the margin is the pair's
small-signal gm over the tank loss, and the drift is the largest change of frequency over the last
10 ns of a level.

| Corner | Band 0, 0.3 V | Band 7, 0.3 V | Band 7, 1.5 V | Overlap (%) | Fine gain (MHz/V) | Drift (%) | Duty (%) | Idd max (mA) | Pair margin | Swing across M5 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 337.1 | 489.7 | 541.5 | 39.3 | 40.8 to 58.8 | 0.020 | 49.1 to 49.7 | 2.50 | 1.74 to 2.79 | 152 to 280 |
| ss_cold | 365.8 | 539.9 | 595.6 | 39.3 | 40.8 to 61.1 | 0.017 | 49.1 to 50.0 | 2.12 | 1.49 to 2.40 | 112 to 222 |
| ss_hot | 301.5 | 445.9 | 488.9 | 33.7 | 28.7 to 45.9 | 0.018 | 49.5 to 50.1 | 2.21 | 1.59 to 2.55 | 146 to 279 |
| ff_cold | 377.3 | 537.7 | 594.0 | 36.8 | 51.4 to 67.8 | 0.015 | 49.0 to 49.8 | 2.90 | 1.92 to 3.12 | 156 to 283 |
| ff_hot | 313.8 | 439.7 | 482.3 | 35.5 | 37.0 to 51.8 | 0.011 | 49.1 to 50.1 | 2.90 | 1.83 to 2.90 | 172 to 311 |

A fixed code moves by about -10% to +10% about tt over the corners (model bench's transistor
points at 0.9 V). At the five CI corners the top band at ff_hot (482.3 MHz against 460) and band 0
at ff_cold (377.3 MHz against 398) leave more than the plan's 8 MHz to spare, and the crossings
bind instead (below). The centre gain of band 0 at ss_hot (28.7 MHz/V, under the plan's 30) and
of band 3 at ff_cold (67.8 MHz/V, over the plan's 62) are inside the specification's 25 to
70 MHz/V. The pair's margin stays under three at every band (see the pending list).

## Crossings

`make crossings` runs the tuning and startup benches on the extracted core at five crossings of
the supply, temperature and passive ranges that the CI corners leave out. It was run once on this
revision, and every row holds at all five.

| Crossing | Lowest edge (MHz) | Highest edge (MHz) | Least overlap (%) | Fine gain (MHz/V) | Largest drift (%) | t90 (ns) | Clock (ns) | Frequency to 0.1% (ns) |
|---|---|---|---|---|---|---|---|---|
| ss, -10 C, 1.62 V, low poly | 375.5 | 598.3 | 17.9 | 27.3 to 48.1 | 0.013 | 71.5 to 98.2 | 120.3 to 133.0 | 176.0 to 222.2 |
| ss, -10 C, 1.98 V, low poly | 396.8 | 627.8 | 22.9 | 31.4 to 52.7 | 0.015 | 43.1 to 65.9 | 82.9 to 93.0 | 162.5 to 179.1 |
| ss, -10 C, 1.98 V, high poly | 386.4 | 624.5 | 41.4 | 45.9 to 66.4 | 0.017 | 43.1 to 66.3 | 84.1 to 95.1 | 162.0 to 183.7 |
| ff, 70 C, 1.62 V, low poly | 302.1 | 465.9 | 33.8 | 33.8 to 48.7 | 0.030 | 68.4 to 72.6 | 89.7 to 95.8 | 175.4 to 220.1 |
| ff, 70 C, 1.98 V, high poly | 303.5 | 479.7 | 48.4 | 53.1 to 67.5 | 0.027 | 41.4 to 49.1 | 70.5 to 76.0 | 175.7 to 191.7 |

The binding crossings are ss at -10 C with low poly: at 1.98 V for the lowest edge (396.8 MHz
against 398) and at 1.62 V for the overlap (17.9% between bands 1 and 2) and the least gain
(27.3 MHz/V, band 0), and ff at 70 C, 1.62 V with low poly for the highest edge (465.9 MHz
against 460). Low poly here also means low MIM and varactor capacitance, which narrows each band's
fine range to 7.5 to 9.1% at ss and -10 C, while the supply moves a fixed code there by about 5.7%
over 1.62 to 1.98 V. The first settled revision (a8e5ac3) missed four of these crossings; the larger
MIMs on sections c and d, the taps set again and the 0.8 V level held 60 ns mended them (see Design
failures, The low-poly crossings lost overlap and coverage), with margins of 1.2 MHz, 5.9 MHz and
2.9 points.

## Frequency spread at band 4

The mismatch bench (30 fixed-seed samples at tt on the extracted core, band 4 at 0.9 V for the
frequency, then band 7 at 1.5 V for the duty cycle) gave 442.8 to 461.0 MHz with a sigma of 0.99% of
the 451.9 MHz mean in the sign-off run, and duty cycles of 49.0 to 49.9%, inside the plan's 1.0% and
the specification's 1.5%. It was 1.04% in the first settled revision, with 5.5 um MIMs on every
section, and 0.91% in the revision with a current through poly. The taps now follow the tap stack's
V_GS and the ladder sinks' current follows their own 12/1 fingers, so both add a mismatch term that
the mirror's area does not cover. The largest part is still the bias chain's error, which moves
every sink and the tail together (see Design failures for the steps from 2.04%).

## Start-up

The startup bench on the extracted core, bands 0 and 7 at the vfine extremes, from enable, in the
sign-off run: t90 is 45.5 to 71.1 ns at tt and 70.7 to 98.6 ns at ss_cold, and the buffer's
outputs keep their duty cycle from 68.6 to 137.7 ns over the five corners, against 250 ns at every
corner and the plan's 150 ns. The frequency comes within 0.1% of its final value 171.2 to
238.3 ns after enable, against the plan's 300 ns. It settles last because the ladder's control
line starts high: its replica nodes float up while en is low, and the pair's tail comes up with
the ladder sinks that pull them down (see Design failures). The start-up noise is a seeded sequence with the spectral
density of the phase_noise bench's .noise run, held for 0.2 ns a sample, so other sequences give
other t90 figures.

## Phase noise and pushing

The phase_noise bench's Leeson estimate (from .ac tank Q, .noise of the whole IP and a short
transient), with the taps' term below, is -98.8 dBc/Hz at 1 MHz at ss_cold and -99.8 to -100.7
dBc/Hz at the other corners on the extracted core (sign-off run). The bench also adds the varactor
taps' noise as FM: each of the ten gates' noise at 1 MHz (its tap, the tap stack and its own 18 kOhm
resistor, 15 to 69 nV/rtHz) times its section's gain, summed as fully correlated. Each section's
gain is the band's small-signal gain split by the sections' own capacitance steps, measured on
replica sections outside the IP at the IP's own node voltages, and the split is held to add up
within 3%. The replicas are the IP's own subcircuit of one side's five sections
(varactor_sections), so their MIMs and resistors cannot part from the IP's. That term is -117.3 to -118.8 dBc/Hz over the five corners. ngspice has no periodic noise
analysis, so these are estimates.

Supply pushing at bands 0, 4 and 7 is 31.9 to 92.2 MHz/V (sign-off run), largest at ss_cold,
against the stretch goal of 30 MHz/V. Taking section e and vbvar off the supply raised it at
first, since section e had hidden the control path's own pushing: vctrl lags the tank common
mode, which follows the supply, by about 1.3 mV per 50 mV, on M5's overdrive of about 105 mV at
ss_cold. The three attempts and the split between the blocks are in Design failures.

## Model

The Verilog-A model is a frequency integrated into phase, with no events, since OpenVAF compiles
cross, timer, transition, idtmod and absdelay but gets them wrong. Each band is a base frequency
plus six tanh steps, 0.15 V wide, at vfine of 0.3, 0.5, 0.7, 0.9, 1.1 and 1.3 V:

f(vfine) = f0 + sum over k of h_k (1 + tanh((vfine - vstep_k) / 0.15 V)) / 2, with every h_k >= 0

The steps stand for the varactor sections' C-V steps seen through their MIMs, so a band's
frequency cannot turn back at any vfine and saturates beyond both ends of the fine range, as the
transistors' does above about 1.3 V. The band pins select a band's base and heights through smooth
0-to-1 steps of 20 mV width about vdd/2, so a static code gives exactly its own curve. The phase
node is a unit capacitor fed by the frequency, and the outputs are a differential sine of the
band's fitted tank amplitude about vdd/2. Nothing in the model limits ngspice's time step, so
every deck that runs it sets a TMAX of a twentieth to a fortieth of the shortest period.

The model bench runs the transistor VCO at each corner, one ngspice run a band, the runs started
side by side while the machine has idle CPUs, with vfine stepped through 0.3, 0.6, 0.7, 0.8, 0.9,
1.0, 1.2 and 1.5 V (120 ns for the first level, 60 ns for 0.6 V, 50 ns for 0.7 V, 45 ns for 0.8
to 1.0 V and 40 ns for 1.2 and 1.5 V, 445 ns a band; see Design failures for the shorter cut), and
prints each level's drift over its last 10 ns. It fits each band's base and
heights by non-negative least squares to the six fit levels, with a penalty of 1e-3 on the
squared difference of neighbouring heights in percent of the band's mean frequency. Six levels
leave one unknown free, and the penalty picks the smoothest gain among the fits that pass them
(see Design failures). The bench then runs the compiled model at all eight levels and prints its
error at 0.9 V and its largest error at any level, 0.7 V (the calibration voltage) and 0.9 V
among them, neither of which is a fit point. From the transistor levels at 0.3, 0.7 and 1.5 V it
prints the lock margin (see Band calibration). The fit refuses
fewer than five distinct levels and a band whose frequency does not rise at every step. The model
takes the bands in the documented order, frequency rising with the code, so code k of the model
is the k-th band at 0.9 V, and the transistors at code k are held to it. The calibration bench
fits the same way at tt and holds each code that the counter keeps to the transistors at 0.7 V as
well as to the model. A circuit that decodes its band pins out of order therefore fails there:
with band0 and band1 crossed at the ladder (the planted fault band_bits_crossed), the codes kept
for 398 and 460 MHz select the neighbouring band on the transistors, and the bench counts two
failed checks.

On the extracted core the compiled model is within 0.064% of the transistors at every level of
every band at the five corners, within 0.064% at 0.7 V and within 0.054% at 0.9 V (sign-off run).
The cubic that it replaced missed 0.9 V by up to 0.26% and turned back above 1.2 V. Swept in
50 mV steps (model sweep note) the model has no reversal at any corner and covers the band map
without a gap. Against the static run, whose 0.1 V levels each start from their own operating
point, the model bench's transistor points at 0.7 and 0.9 V agree within 0.011% (static tuning
note). An earlier dev copy of that deck (bands 0 and 7 at ss_cold) held the fit of the same
transistor levels within 0.065% at all 26 levels, with 0.1 V gains within 3.8 MHz/V of the
transistors', including the flat top (0.7 MHz/V from 1.4 to 1.5 V in both). The fastest band at
the calibration voltage is band 7 at ss_cold, 567.7 MHz, which sets the divided clock of the
counter's flow (2.94 ns with 20% margin). The transistor frequencies (MHz) and the model's errors
and levels' drifts are:

| Corner | Band 0 at 0.7 V | Band 7 at 0.7 V | Band 0 at 0.9 V | Band 7 at 0.9 V | Model error at 0.7 V (%) | Model error at 0.9 V (%) | At any level (%) | Largest drift (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 352.9 | 513.6 | 362.8 | 526.3 | 0.029 | 0.041 | 0.041 | 0.023 |
| ss_cold | 385.8 | 567.7 | 396.0 | 581.0 | 0.017 | 0.035 | 0.035 | 0.027 |
| ss_hot | 318.9 | 469.8 | 326.3 | 480.5 | 0.064 | 0.040 | 0.064 | 0.027 |
| ff_cold | 389.4 | 557.6 | 400.2 | 571.8 | 0.038 | 0.035 | 0.038 | 0.030 |
| ff_hot | 325.2 | 457.3 | 333.8 | 468.5 | 0.047 | 0.054 | 0.054 | 0.011 |

The calibration bench runs the counter's RTL around the model fitted at tt. The counter, its
Icarus bench and the flow are described in the band calibration note.

## Band calibration

The counter keeps the band whose count lies closest to the target with vfine held at 0.7 V.
Each band's fine curve is compressed at the top (no C-V step above about 1.05 V), so its range is
centred in frequency well below the specification's band centre of 0.9 V: at 0.65 to 0.66 V at
ss_hot, 0.69 to 0.70 V at ss_cold, 0.73 V at tt, 0.76 to 0.77 V at ff_hot and 0.81 to 0.83 V at
ff_cold over the eight bands (the model's fits of the transistor levels, where each band reaches
the mean of its 0.3 and 1.5 V frequencies). A calibration at 0.9 V kept bands whose top lay below the target (-1.29% at
ss_hot). 0.7 V is the best single voltage of a 10 mV scan (lock margin note) and a transistor level
of the model bench that is never fitted, so the counter's band map and the lock margin come from
the transistors at the voltage the system holds.

The lock margin (vcomeas/lock.py) takes every target from 398 to 460 MHz in 0.25 MHz steps, every
band that the counter may keep for it (either reading of a count, either word for a target on a
half MHz) and the room between the target and that band's nearer end at 0.3 or 1.5 V, in percent
of the target. The model bench prints it at every corner, with the worst target and band:

| Corner | Lock margin (%) | Worst target (MHz), band, end |
|---|---|---|
| tt | 1.36 | 427.5, band 4, bottom |
| ss_cold | 1.64 | 419.5, band 1, top |
| ss_hot | 0.84 | 456.5, band 6, top |
| ff_cold | 0.79 | 440.5, band 3, bottom |
| ff_hot | 1.08 | 444.5, band 7, bottom |

The plan's 1% is missed at ss_hot and ff_cold, and the row stays pending after the three
attempts in Design failures. Every kept band still reaches its target, so the loop locks right
after calibration at every corner. At the fixed-code drift of 0.24 to 0.25%/K at 0.7 V the margin
holds for 3.1 K (ff_cold) to 6.9 K (ss_cold) of temperature change after one calibration (band
calibration note); the temperature-stable mode is the plan's answer to that. Above 1.24 to 1.34 V
the local gain is under a tenth of its peak and the fine range adds only 0.09 to 0.13% of
frequency (static tuning note), so a loop that uses the last of the margin at the top runs there
on a small gain.

## Simulation cost

Every finger that Magic extracts is a model instance of its own in every transient, so the cost of
a transient follows the whole simulated netlist's instance count rather than the schematic's. The
sink, cascode and tail fingers are therefore the widest that keep the bias mirror's ratios exact
across the core, the bias block and the ladder (sink 4/1, cascode 10/0.5, tail 12/0.5), and each
row's dummies are single fingers. The counts and times below come from the run folders, through
scripts/run_cost.py, which flattens each deck's netlist and times each deck from its folder.

| Netlist | 2 um fingers (51f4b13) | d815ecf | This revision |
|---|---|---|---|
| Extracted core, devices (MOS) | 742 (698) | 355 (311) | 364 (319) |
| Whole netlist of a transient, MOS (all kit devices) | 901 (966) | 514 (579) | 522 to 524 (588 to 590) |

CPU minutes of each bench. The 51f4b13 figures come from one `signoff sim` of its benches at tt in
a clean clone, d815ecf's from its sign-off run, and the others from each revision's clean-clone
check (below). Since 2507b92 the levels hold 120, 60, 60 and then 45 ns (375 ns a tuning band and
420 ns a model band against 305 and 350 ns), and the phase_noise bench adds ten gate noise runs.
In this revision the model bench and the calibration bench's own transistor runs add the
calibration voltage of 0.7 V as a level (445 ns a band, see Model).

| Bench | 51f4b13, tt | d815ecf, all runs | 2507b92, all runs | 8148567, all runs | e361045, all runs | This revision, all runs |
|---|---|---|---|---|---|---|
| tuning | 15.1 | 39.9 | 33.2 | 38.5 | 45.8 | 47.1 |
| model | 20.9 | 45.9 | 36.9 | 46.3 | 49.3 | 55.0 |
| mismatch, 30 samples | 65.0 | 26.8 | 18.9 | 22.7 | 27.4 | 27.4 |
| startup | 8.7 | 17.9 | 13.2 | 14.1 | 17.2 | 18.8 |
| pushing | 4.4 | 10.3 | 6.9 | 8.6 | 8.9 | 9.4 |
| function | 4.8 | 8.3 | 6.2 | 6.9 | 7.9 | 8.6 |
| calibration_sim, tt only | 20.4 | 9.2 | 7.3 | 10.4 | 10.6 | 11.1 |
| phase_noise | 0.9 | 3.0 | 2.5 | 3.2 | 3.2 | 3.1 |
| buffer_loop | 0.0 | 0.1 | 0.0 | 0.0 | 0.0 | 0.1 |

The model bench runs the compiled model at every level of every corner instead of at 0.9 V alone
since 8148567. Those model runs took 2.5 s in all in its check, so the bench's rise from 36.9 to
46.3 minutes is its transistor runs, which did not change: the tuning bench, which did not change
either, rose from 33.2 to 38.5 minutes between the same two checks, and the working-tree sign-off
of 4bd273f gave 41.6 minutes for the model bench and 41.3 for the tuning bench. From e361045 to
this revision the model bench's band run grew from 420 to 445 ns (6%) and the bench from 49.3 to
55.0 minutes (12%), while the unchanged tuning, startup and function benches grew by 3 to 9% at
the same time.

The planted faults now run on the shortest bench that judges them. The crossed band bits rerun the
calibration bench at tt (7.3 CPU minutes as a bench of its own in 2507b92's check) instead of
the model bench at five corners, the buffer's enable fault reruns the function bench at tt (1.4
minutes as a bench), and the counter that keeps its last
code and, since 45a2f99, the counter that judges fail on its last code's count fail the counter's
own Icarus bench (under a second) instead of the calibration bench. The
core's configuration holds one row from eight operating points of the drawn core (0.5 minutes over
five corners) instead of the start-up bench at five corners.

The transients take at most 60 ps a step instead of 40 ps, for about a fifth fewer Newton
iterations (29,718 against 37,547 in a 350 ns band run). On the tuning bench at ss_cold and
ff_hot, the highest and the gain-limited corners, 60 ps moved the frequencies by -0.14 to +0.03%,
the duty cycles by -0.22 to +0.22 points and the centre gains by -0.5 to +1.0% against 40 ps.
80 ps would have cut another 10% of the iterations but moved band 7 at ss_cold by -0.33% and its
duty cycle by up to -0.51 points. ngspice's device bypass was tried too and left out, since it
moved the frequencies by +0.4 to +0.8% and the amplitude by -1.7%.

| Clean-clone `make check`, 8 cores | Wall | CPU (user and system) |
|---|---|---|
| 51f4b13, 2 um fingers | 76.4 minutes | 575 minutes |
| d815ecf | 19.6 to 24.5 minutes | 135.4 to 169.8 minutes |
| First settled revision, first check (1b4396f) | 21.8 minutes | 152.4 minutes |
| First settled revision (08f8e46) | 19.4 minutes | 135.0 minutes |
| First settled revision (a8e5ac3) | 18.3 minutes | 124.6 minutes |
| 2507b92 | 19.4 minutes | 133.8 minutes |
| 8148567, with `make sim` | 25.7 minutes | 162.2 minutes |
| 8148567 after its review mends (e361045), with `make sim` | 28.7 minutes | 179.8 minutes |
| 45a2f99, with `make sim` | 29.2 minutes | 189.4 minutes |
| This revision after its review mends (ba477b4), with `make sim` | 27.7 minutes | 175.6 minutes |
| ab48e86, documents only, with `make sim` | 35.5 minutes | 230.0 minutes |

The machine's speed moves these figures by about a fifth from one hour to the next (the same
350 ns band deck took 58.7 s of CPU at one hour and 74.4 s at another, each time alone on the
machine), and the first check of the first settled revision shared the machine with the crossing
runs for its first minutes. The check of 2507b92, alone on the machine, took 133.8 CPU minutes,
inside the plan's 150 for settled levels, with the 0.8 V level held 60 ns and the first 120 ns
(35 ns more a tuning band and a model band than the first settled revision). The largest drift is
0.020% against 0.05%, so the levels are held longer than they need at the CI corners; the first
level's 120 ns and the 0.8 V level's 60 ns are set by the crossings (0.045 to 0.051% and 0.048 to
0.067% at 100 and 45 ns, see Design failures). The check of 8148567, also alone on the machine,
took 162.2 CPU minutes, of which the sign-off's benches account for 150.8 (scripts/run_cost.py)
and the function run of `make sim`, which .ci/run now runs first, for 0.8. It is inside the
plan's 200, and on a two-core machine it needs at least 81 minutes of CI's 120. A second check
of the same benches after the review mends (e361045, which changed tests, a comment and how the
calibration bench polls its log) took 179.8 CPU minutes an hour later, with every bench slower
(tuning 45.8, model 49.3, mismatch 27.4), and its values table equals the first's row for row. At
that hour a two-core machine needs at least 90 minutes of CI's 120.

This revision's check (45a2f99), alone on the machine, took 189.4 CPU minutes (user 186.5,
system 2.9), of which the sign-off's benches account for 180.3 (scripts/run_cost.py) and the four
planted faults' reruns (the calibration bench at tt, the function bench at tt and the counter's
Icarus bench twice) for most of the rest. It is inside the plan's 200, with 5% to spare, and on a
two-core machine it needs at least 95 minutes of CI's 120. The model bench's extra level costs
about 6 CPU minutes at this hour; the rest of the rise over e361045 is the hour's. The macro
configuration will need its CPU minutes found before it is added. The check of the review mends
(ba477b4, which moved the lock margin's band map into vcomeas/lock.py, read the calibration
voltage's frequency from the run's levels and renamed the bench's evidence line) took 175.6 CPU
minutes (user 172.6, system 3.0; model 50.3, tuning 42.0, mismatch 28.5) at another hour, and its
values table equals 45a2f99's row for row.
The check of ab48e86, which changed documents only, took 230.0 CPU minutes (user 226.8, system
3.1; model 66.8, tuning 60.3, mismatch 30.1, startup 22.3, calibration_sim 13.6, pushing 12.1 by
scripts/run_cost.py) at yet another hour, with no other run on the machine, every bench slower and a
values table equal to 45a2f99's row for row. That is over the plan's 150 for settled short levels
and its 200 with the macro, and on a two-core machine it needs at least 115 minutes of CI's 120
(signoff/pending).
