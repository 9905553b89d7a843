# Design notes

The oscillator is a negative-gm oscillator whose inductor is a differential gyrator, after the
differential tunable active inductor of "Design of VCO with a Differential Tunable Active
Inductor" (Section III.A). M3 and M4 (LVT PMOS, 160/0.4) drive the tank nodes tp and tn from
cascoded NMOS sinks of 0.45 mA each. The control devices M5 and M6 run in triode from each tank
node to its transconductor's gate, each in a well on its own tank node, and set the inductance
through their drain conductance. A small NMOS pair M1 and M2 on the gate nodes cancels part of
g_ds5 and raises the inductor's Q. M7 and M8 restore the loss from a tail that scales with the
band code, and five AC-coupled sections of cap_var_lvt a side tune the frequency. Figures below
say which run made them and whether they come from the schematic or the extracted core.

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
| Varactors | five sections a side of cap_var_lvt 20/0.5 behind 5.5 x 5.5 um MIM caps, 18 kOhm bias resistors | taps on a diode stack and a 6 kOhm-a-step string, section e between taps b and c below band 4 and parked above |
| Tap stack | nfet_01v8_lvt 40/0.5 over nfet_01v8 40/1, 4 fingers each, on 70 uA | the two V_GS put the top tap at 1.26 V at tt and 1.35 V at ss_cold, under the bias source's dropout at 1.62 V |
| Replica stacks | eight units of 44/0.35 (A) and of 10/0.35 (B) in series, each unit in its own well | M5's own length; density ratio 4.4 sets the overdrive span |
| Ladder sinks | four deep of two 12/1 fingers and two deep of one | the tail finger's width at twice its length, which halves their channel-length modulation and with it the control path's share of the supply pushing |

## Band control

The code switches segments b, c and d in as a thermometer (b from code 2, c from code 4, d from
code 6). Within each pair of codes band0 picks one of two taps of a 15-step string between the
replica stacks A (lowest overdrive, ra) and B (highest, rb). The taps (t7, t11, t9, t13, t6, t11,
t9 and rb for codes 0 to 7) were set on the extracted core so that the map steps by 5 to 6.5% at
the slow, cold crossing with low poly, whose fine range is the narrowest. The taps are ratios of
two replica voltages, so they follow neither the supply nor the poly sheet resistance. An off
segment parks its gate on the sensed common mode.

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

- Section e steps between b and c in bands 0 to 3, where the fractional gain is lowest, and band2
  parks it at vss in bands 4 to 7. With section e at the bottom of the string, bands 0 to 3 and
  4 to 7 had the same fractional gain and the centre gain spread from 26.7 MHz/V (band 0, ss_hot)
  to 60.5 MHz/V (band 7, ss_cold) over the five corners.
- The network's slowest mode is the stack's few kOhm times the ten gates, about 7 ns, plus each
  gate's own 18 kOhm times its 130 to 150 fF, about 2.5 ns. A 0.3 V step of vfine settles to 2 mV
  at every gate within 29 ns (our own deck of the varactor pair and its source, tt and ss_cold).
- The 18 kOhm resistors load each gate by 55 uS, which the MIM passes to the tank as 10 to 38 uS
  a gate, 3 to 10% of the tank's differential loss of about 1 mS.
- With no step above about 1.05 V, the upper part of the fine range rests on the steps' tails, so
  the local gain falls above 1.1 V.

## Bias

vco_bias takes iref into four fingers of nfet_01v8 4/2 at 5 uA and copies it once into a PMOS
mirror of the same finger. The mirror drives 100 uA into vbn, 20 uA into vbc and 70 uA into
the varactor pair's tap stack (vbvar), so the sink gates on vbn (about 700 um at L = 1) charge in tens of ns rather than the
160 ns they took on 20 uA. The vbn diode is 10 fingers of the core's 4/1 sink finger under a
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
unit. High poly is the ss_cold corner of the sign-off run of this revision, low poly its crossing run.

| Band | Control, high poly (mV) | Tail, high poly (mV) | Control, low poly (mV) | Tail, low poly (mV) |
|---|---|---|---|---|
| 0 | 149.0 | 156.7 | 154.1 | 156.8 |
| 1 | 148.3 | 156.2 | 153.5 | 156.2 |
| 2 | 139.5 | 133.5 | 144.7 | 133.5 |
| 3 | 138.9 | 132.9 | 144.0 | 133.0 |
| 4 | 138.3 | 116.7 | 143.6 | 116.9 |
| 5 | 134.6 | 113.4 | 139.9 | 113.7 |
| 6 | 124.7 | 94.8 | 129.9 | 95.0 |
| 7 | 122.3 | 92.7 | 127.5 | 92.9 |

Every margin is above 50 mV. M5 and the ladder replicas at L = 0.35 have a lower threshold than
at L = 0.5, which lifted the ladder by about 80 mV against the tank common mode.

## Band map

Tuning bench on the extracted core, clean-clone `make check` of this revision (the sign-off run
below). Frequencies are in MHz at the ends of the fine range, levels held 45 ns, 60 ps steps. The
overlap is the least of the seven pairs, the margin is the pair's small-signal gm over the tank
loss.

| Corner | Band 0, 0.3 V | Band 7, 0.3 V | Band 7, 1.5 V | Overlap (%) | Fine gain (MHz/V) | Duty (%) | Idd max (mA) | Pair margin | Control margin (mV) | Tail margin (mV) | Swing across M5 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 336.0 | 486.0 | 544.9 | 44.8 | 32.3 to 50.2 | 48.9 to 49.9 | 2.45 | 1.58 to 2.47 | 546 | 376 | 136 to 260 |
| ss_cold | 356.4 | 529.8 | 605.0 | 48.1 | 39.8 to 63.3 | 49.1 to 50.0 | 2.06 | 1.42 to 2.26 | 122 | 93 | 108 to 220 |
| ss_hot | 305.4 | 447.4 | 510.5 | 50.0 | 34.0 to 53.6 | 49.4 to 50.3 | 2.16 | 1.45 to 2.25 | 313 | 182 | 133 to 265 |
| ff_cold | 368.5 | 527.3 | 585.5 | 42.6 | 35.0 to 54.0 | 49.0 to 49.7 | 2.85 | 1.75 to 2.78 | 795 | 580 | 142 to 258 |
| ff_hot | 313.9 | 438.6 | 483.8 | 39.9 | 25.5 to 39.5 | 49.4 to 50.1 | 2.87 | 1.61 to 2.50 | 985 | 671 | 148 to 275 |

A fixed code moves by about -10% to +10% about tt over the corners. The binding figures are the
top band at ff_hot (483.8 MHz against 460) and the centre gain of band 0 at ff_hot (25.5 MHz/V
against 25), which sits in the dip between the C-V steps of sections b and a. The wider sink,
cascode and tail fingers took 10.8 fF off tp and 5.3 fF off tn and moved the band edges up by
0.2 to 1.8% against the revision with 2 um fingers and 40 ps steps, with the same taps. The pair's margin stays under three at
every band (see the pending list).

## Crossings

`make crossings` runs the tuning and startup benches on the extracted core at five crossings of
the supply, temperature and passive ranges that the CI corners leave out. It was run once on this
revision, with the same taps as before the finger change (9.8 minutes wall, 61 CPU minutes on 8
cores).

| Crossing | Lowest edge (MHz) | Highest edge (MHz) | Least overlap (%) | Fine gain (MHz/V) | t90 (ns) | Clock (ns) |
|---|---|---|---|---|---|---|
| ss, -10 C, 1.62 V, low poly | 368.1 | 608.8 | 38.1 | 38.4 to 61.0 | 70.2 to 113.6 | 147.8 to 151.9 |
| ss, -10 C, 1.98 V, low poly | 392.2 | 626.1 | 25.3 | 37.6 to 59.4 | 35.2 to 78.5 | 107.2 to 113.1 |
| ss, -10 C, 1.98 V, high poly | 379.0 | 615.9 | 37.2 | 35.0 to 53.8 | 34.1 to 78.4 | 110.4 to 114.9 |
| ff, 70 C, 1.62 V, low poly | 301.7 | 478.8 | 50.9 | 31.9 to 48.5 | 86.6 to 91.6 | 107.1 to 116.4 |
| ff, 70 C, 1.98 V, high poly | 304.6 | 464.2 | 27.4 | 31.2 to 43.4 | 68.1 to 72.5 | 89.8 to 94.3 |

Every crossing meets every tuning and start-up row. The slow, cold crossing at 1.98 V with low
poly sets the bottom (392.2 MHz against 398) and the narrowest fine range, because section e sits
on vdd and its step leaves the fine range at 1.98 V. The fast, hot crossing at 1.98 V with high
poly sets the top (464.2 MHz against 460). Duty cycle stays within 48.0 to 50.6% and the supply
current under 2.9 mA.

## Frequency spread at band 4

The mismatch bench (30 fixed-seed samples at tt on the extracted core, band 4 at 0.9 V for the
frequency, then band 7 at 1.5 V for the duty cycle) gave 431.5 to 445.8 MHz with a sigma of
0.91% of the 438.0 MHz mean in the sign-off run, and duty cycles of 49.3 to 50.4%. The sinks,
cascodes and tail now have a fifth to a half as many fingers of the same total area, so their
Pelgrom sigma is unchanged, and the spread moved from 0.95% with 2 um fingers. The largest part
was the bias chain's error, which moves every sink and the tail together, so the bias and ladder
mirrors were given four times the unit's area (see Design failures for the steps from 2.04%).

## Start-up

The startup bench on the extracted core, bands 0 and 7 at the vfine extremes, from enable, in the
sign-off run: t90 is 42.6 to 84.7 ns at tt and 69.5 to 112.6 ns at ss_cold, and the buffer's
outputs keep their duty cycle from 86.2 to 153.8 ns, against 250 ns at every corner. The start-up
noise is a seeded sequence with the spectral density of the phase_noise bench's .noise run, now
held for 0.2 ns a sample instead of 0.1 ns, so the same design gives other t90 figures with another
sequence (34.2 to 109.5 ns and 77.6 to 140.6 ns with 0.1 ns samples and 2 um fingers). In the
ss_cold runs of the previous revision the amplitude rose to 1.7 (band 0) and 2.7 (band 7) times its
final value near 150 ns and fell to it by 200 ns. Its cause was not traced, and t90 counts the
first rise. The bias lines settle within 60 ns because vbn, vbc and taila are driven from 100, 20
and 100 uA copies of iref.

## Phase noise and pushing

The phase_noise bench's Leeson estimate (from .ac tank Q, .noise of the whole IP and a short
transient) is -99.2 dBc/Hz at 1 MHz at ss_cold and -100.9 dBc/Hz at ff_cold and ff_hot on the
extracted core (sign-off run). The poly resistors change it by under 0.1 dB. ngspice has no
periodic noise analysis, so these are estimates. Supply pushing at bands 0, 4 and 7 is 29.6 to
85.5 MHz/V, above the stretch goal of 30 MHz/V except at band 0 at ff_hot, and largest at ss_cold,
partly through section e on vdd. Each pushing run now solves its operating point with gmin stepping
ahead of source stepping, since at ss_cold, band 4 and 1.67 V source stepping alone failed and
the transient fallback overflowed the varactor model.

## Model

The Verilog-A model is a frequency integrated into phase, with no events, since OpenVAF compiles
cross, timer, transition, idtmod and absdelay but gets them wrong. Each band is a cubic in
vfine - 0.9 V, and the band pins select it through smooth 0-to-1 steps of 20 mV width about
vdd/2, so a static code gives exactly its own polynomial. The phase node is a unit capacitor fed
by the frequency, and the outputs are a differential sine of the band's fitted tank amplitude
about vdd/2. Nothing in the model limits ngspice's time step, so every deck that runs it sets a
TMAX of a twentieth to a fortieth of the shortest period.

The model bench runs the transistor VCO at each corner, one ngspice run a band, the runs started
side by side while the machine has idle CPUs, with vfine stepped through 0.3, 0.6, 0.8, 0.9, 1.0,
1.2 and 1.5 V (80 ns for the first level, 45 ns for the rest, as in the tuning bench). It fits
each band's cubic by least squares to the six fit levels and then runs the compiled model at
0.9 V. The fit refuses fewer than five distinct levels and a band whose frequency does not rise at
every step. The model takes the bands in the documented order, frequency rising with the code,
so code k of the model is the k-th band at 0.9 V, and the transistors at code k are held to it.
The calibration bench fits the same way at tt and holds each code that the counter keeps to the
transistors at 0.9 V as well as to the model. A circuit that decodes its band pins out of order
therefore fails there: with band0 and band1 crossed at the ladder (the planted fault
band_bits_crossed), the codes kept for 398 and 460 MHz select the neighbouring band on the
transistors, and the bench counts two failed checks.

On the extracted core the model agrees with the transistors at 0.9 V within 0.0025 to 0.133% over
the 40 band centres of the five corners (sign-off run). The fastest band at 0.9 V is band 7 at
ss_cold, 561.9 MHz, which sets the divided clock of the counter's flow (2.966 ns with 20% margin).
The transistor frequencies at 0.9 V are:

| Corner | Band 0 | Band 7 | Largest model error (%) |
|---|---|---|---|
| tt | 352.1 | 509.0 | 0.077 |
| ss_cold | 377.1 | 561.9 | 0.048 |
| ss_hot | 323.1 | 474.4 | 0.063 |
| ff_cold | 387.5 | 551.8 | 0.133 |
| ff_hot | 329.1 | 456.8 | 0.081 |

The calibration bench runs the counter's RTL around the model fitted at tt. The counter, its
Icarus bench and the flow are described in the band calibration note.

## Simulation cost

Every finger that Magic extracts is a model instance of its own in every transient, so the cost of
a transient follows the whole simulated netlist's instance count rather than the schematic's. The
sink, cascode and tail fingers are therefore the widest that keep the bias mirror's ratios exact
across the core, the bias block and the ladder (sink 4/1, cascode 10/0.5, tail 12/0.5), and each
row's dummies are single fingers. The counts and times below come from the run folders, through
scripts/run_cost.py, which flattens each deck's netlist and times each deck from its folder.

| Netlist | 2 um fingers (51f4b13) | This revision |
|---|---|---|
| Extracted core, devices (MOS) | 742 (698) | 355 (311) |
| Whole netlist of a transient, MOS (all kit devices) | 901 (966) | 514 (579) |

CPU minutes of each bench. The 51f4b13 figures come from one `signoff sim` of its benches at tt in
a clean clone (the whole tt set took 139.7 CPU minutes), this revision's from the sign-off run.

| Bench | 51f4b13, tt | This revision, tt | This revision, each corner | This revision, all runs |
|---|---|---|---|---|
| tuning | 15.1 | 8.1 | 7.3 to 8.9 | 39.9 |
| model | 20.9 | 9.2 | 8.7 to 9.8 | 45.9 |
| mismatch, 30 samples | 65.0 | 26.8 | | 26.8 |
| startup | 8.7 | 3.9 | 2.9 to 4.0 | 17.9 |
| pushing | 4.4 | 1.9 | 1.8 to 2.5 | 10.3 |
| function | 4.8 | 1.5 | 1.5 to 1.9 | 8.3 |
| calibration_sim, tt only | 20.4 | 9.2 | | 9.2 |
| phase_noise | 0.9 | 0.7 | 0.5 to 0.7 | 3.0 |
| buffer_loop | 0.0 | 0.0 | 0.0 | 0.1 |

The planted faults now run on the shortest bench that judges them. The crossed band bits rerun the
calibration bench at tt (8.3 minutes) instead of the model bench at five corners, the buffer's
enable fault reruns the function bench at tt (1.1 minutes), and the counter that keeps its last
code fails the counter's own Icarus bench (under a second) instead of the calibration bench. The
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
| This revision | 24.5 minutes | 169.8 minutes |
| This revision, after a tidy of the layout script with the same geometry | 22.8 minutes | 157.5 minutes |

The machine's speed moves these figures. The same 350 ns band deck took 58.7 s of CPU at one hour
and 74.4 s at another, each time alone on the machine. An earlier clean-clone check of the same
tree but for the logic bench's band map and docs took 26.4 minutes and 183.3 CPU minutes in a
slower hour, with the same figures in every row. On a two-core machine 170 CPU minutes need at
least 85 minutes of CI's 120.
