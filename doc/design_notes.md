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
| Varactors | five sections a side of cap_var_lvt 20/0.5 behind 8 x 8 um MIM caps, 100 kOhm bias resistors | taps 0.28 V apart from 1.29 V on a 10 uA string, section e on vdd, section d parked by band2 |
| Replica stacks | eight units of 44/0.35 (A) and of 10/0.35 (B) in series, each unit in its own well | M5's own length; density ratio 4.4 sets the overdrive span |
| Ladder sinks | four deep of two tail fingers and two deep of one | eight and two times the finger's area at its density |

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

Each section's C-V step falls at vfine = tap - 0.27 V at tt (0.36 V at ss_cold, 0.13 V at
ff_hot). The string taps at about 1.29, 1.0, 0.72 and 0.44 V put four steps 0.28 V apart, and
section e, whose gate bias comes from vdd, puts a fifth near 1.26 V at ss_cold, above what the
string's current source can reach at 1.62 V. band2 parks section d at vss, where its C-V is flat.
Parking the centre section was tried first and flattened the upper bands (see Design failures).

## Bias

vco_bias takes iref into four fingers of nfet_01v8 4/2 at 5 uA and copies it once into a PMOS
mirror of the same finger. The mirror drives 100 uA into vbn, 20 uA into vbc and 10 uA into
vbvar, so the sink gates on vbn (about 700 um at L = 1) charge in tens of ns rather than the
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

## Headroom at ss_cold

Margins are each node's voltage less its own device's saturation voltage, both from the operating
point of the tuning bench at ss (1.62 V, -10 C) on the extracted core, for every band. The control
path is the top device of each ladder sink stack, the tail is the pair's tail node against a tail
unit. High poly is the ss_cold corner of the clean-clone sign-off run, low poly the crossing run.

| Band | Control, high poly (mV) | Tail, high poly (mV) | Control, low poly (mV) | Tail, low poly (mV) |
|---|---|---|---|---|
| 0 | 154.4 | 158.4 | 158.3 | 158.4 |
| 1 | 153.7 | 157.8 | 157.6 | 157.8 |
| 2 | 144.9 | 135.1 | 148.8 | 135.1 |
| 3 | 144.2 | 134.5 | 148.1 | 134.5 |
| 4 | 144.7 | 119.2 | 148.5 | 119.2 |
| 5 | 140.4 | 115.5 | 144.5 | 115.7 |
| 6 | 130.3 | 96.7 | 134.2 | 96.8 |
| 7 | 127.6 | 94.3 | 131.6 | 94.5 |

Every margin is above 50 mV. M5 and the ladder replicas at L = 0.35 have a lower threshold than
at L = 0.5, which lifted the ladder by about 80 mV against the tank common mode.

## Band map

Tuning bench on the extracted core, clean-clone sign-off run of this revision. Frequencies are in
MHz at the ends of the fine range, levels held 45 ns. The overlap is the least of the seven
pairs, the margin is the pair's small-signal gm over the tank loss.

| Corner | Band 0, 0.3 V | Band 7, 0.3 V | Band 7, 1.5 V | Overlap (%) | Fine gain (MHz/V) | Duty (%) | Idd max (mA) | Pair margin | Control margin (mV) | Tail margin (mV) | Swing across M5 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 333.0 | 483.9 | 541.9 | 44.1 | 31.8 to 49.3 | 49.1 to 49.8 | 2.45 | 1.59 to 2.50 | 549 | 376 | 140 to 257 |
| ss_cold | 350.2 | 524.7 | 598.2 | 46.8 | 38.8 to 61.9 | 49.1 to 50.0 | 2.04 | 1.44 to 2.32 | 128 | 94 | 115 to 218 |
| ss_hot | 300.9 | 443.0 | 504.8 | 49.2 | 33.4 to 52.5 | 49.4 to 50.3 | 2.14 | 1.45 to 2.28 | 318 | 184 | 132 to 259 |
| ff_cold | 367.5 | 528.2 | 585.5 | 41.9 | 34.8 to 54.3 | 48.8 to 49.6 | 2.87 | 1.76 to 2.83 | 796 | 577 | 144 to 263 |
| ff_hot | 312.9 | 438.4 | 483.1 | 39.1 | 25.3 to 39.1 | 49.2 to 50.1 | 2.88 | 1.62 to 2.52 | 986 | 669 | 150 to 277 |

A fixed code moves by about -10% to +10% about tt over the corners. The binding figures are the
top band at ff_hot (483.1 MHz against 460) and the centre gain of band 0 at ff_hot (25.3 MHz/V
against 25), which sits in the dip between the C-V steps of sections b and a. The pair's margin
stays under three at every band (see the pending list).

## Crossings

`make crossings` runs the tuning and startup benches on the extracted core at five crossings of
the supply, temperature and passive ranges that the CI corners leave out. The tuning figures are
from the final taps; the startup runs (bands 0 and 7, whose taps did not change) are from the
run before the last tap change.

| Crossing | Lowest edge (MHz) | Highest edge (MHz) | Least overlap (%) | Fine gain (MHz/V) | t90 (ns) | Clock (ns) |
|---|---|---|---|---|---|---|
| ss, -10 C, 1.62 V, low poly | 362.7 | 602.8 | 36.8 | 37.6 to 59.9 | 74.7 to 99.0 | 137.5 to 138.7 |
| ss, -10 C, 1.98 V, low poly | 386.5 | 620.2 | 23.7 | 36.9 to 58.1 | 39.4 to 69.8 | 94.5 to 100.9 |
| ss, -10 C, 1.98 V, high poly | 372.5 | 609.4 | 35.6 | 34.1 to 52.4 | 38.9 to 69.5 | 95.3 to 102.6 |
| ff, 70 C, 1.62 V, low poly | 300.5 | 477.6 | 50.1 | 31.6 to 48.0 | 81.3 to 85.6 | 97.2 to 106.2 |
| ff, 70 C, 1.98 V, high poly | 303.4 | 463.6 | 26.1 | 30.7 to 42.7 | 60.6 to 64.5 | 81.1 to 87.1 |

Every crossing meets every tuning and start-up row. The slow, cold crossing at 1.98 V with low
poly sets the bottom (386.5 MHz against 398) and the narrowest fine range, because section e sits
on vdd and its step leaves the fine range at 1.98 V. With the taps before the last change its
bands 6 and 7 overlapped by only 8%, so the taps were set again for even steps. The fast, hot
crossing at 1.98 V with high poly sets the top (463.6 MHz against 460). Duty cycle stays within
48.2 to 50.6% and the supply current under 2.9 mA.

## Frequency spread at band 4

The mismatch bench (30 fixed-seed samples at tt on the extracted core, band 4 at 0.9 V for the
frequency, then band 7 at 1.5 V for the duty cycle) gave a sigma of 0.95% of the 435.4 MHz mean
in the clean-clone sign-off run, and duty cycles of 49.2 to 50.2%. The largest part was the bias
chain's error, which moves every sink and the tail together, so the bias and ladder mirrors were
given four times the unit's area (see Design failures for the steps from 2.04%).

## Start-up

The startup bench on the extracted core, bands 0 and 7 at the vfine extremes, from enable, in the
clean-clone sign-off run: t90 is 42 to 80 ns at tt and 75 to 110 ns at ss_cold, and the buffer's
outputs keep their duty cycle from 78 to 141 ns, against 250 ns at every corner. The start-up
noise is a seeded sequence, so the same design gives other t90 figures with another sequence
(67 to 90 ns at ss_cold when the noise ran to 300 ns and the run to 600 ns). In the ss_cold
runs the amplitude rises to 1.7 (band 0) and 2.7 (band 7) times its final value near 150 ns and
falls to it by 200 ns. Its cause was not traced, and t90 counts the first rise. The bias lines
settle within 60 ns because vbn, vbc and taila are driven from 100, 20 and 100 uA copies of iref.

## Phase noise and pushing

The phase_noise bench's Leeson estimate (from .ac tank Q, .noise of the whole IP and a short
transient) is -99.5 dBc/Hz at 1 MHz at ss_cold and -101.1 dBc/Hz at ff_cold on the extracted
core. The poly resistors change it by under 0.1 dB. ngspice has no periodic noise analysis, so
these are estimates. Supply pushing at bands 0, 4 and 7 is 30 to 85 MHz/V, above the stretch goal
of 30 MHz/V, and largest at ss_cold, partly through section e on vdd.

## Model

The Verilog-A model is a frequency integrated into phase, with no events, since OpenVAF compiles
cross, timer, transition, idtmod and absdelay but gets them wrong. Each band is a cubic in
vfine - 0.9 V, and the band pins select it through smooth 0-to-1 steps of 20 mV width about
vdd/2, so a static code gives exactly its own polynomial. The phase node is a unit capacitor fed
by the frequency, and the outputs are a differential sine of the band's fitted tank amplitude
about vdd/2. Nothing in the model limits ngspice's time step, so every deck that runs it sets a
TMAX of a twentieth to a fortieth of the shortest period.

The model bench runs the transistor VCO at each corner, one ngspice run a band, the runs started
side by side while the machine has idle CPUs, with vfine stepped through 0.3, 0.6, 0.8, 0.9, 1.0, 1.2 and 1.5 V (80 ns for the first
level, 45 ns for the rest, as in the tuning bench). It fits each band's cubic by least squares to the six fit levels and then runs the compiled model
at 0.9 V. The fit refuses fewer than five distinct levels and a band whose frequency does not
rise at every step. The model takes the bands in the documented order, frequency rising with the
code, so code k of the model is the k-th band at 0.9 V, and the transistors at code k are held to
it. A circuit that decodes its band pins out of order then misses the model by about a band step
at the codes it swaps (the planted fault band_bits_crossed, with band0 and band1 crossed at the
ladder, misses at codes 1, 2, 5 and 6). The calibration bench fits the same way but refuses a
band map out of order.

On the extracted core the model agrees with the transistors at 0.9 V within 0.0006 to 0.127%
over the 40 band centres of the five corners. The fastest band at 0.9 V is band 7 at ss_cold,
556.0 MHz, which sets the divided clock of the counter's flow. A model bench run takes about 16
minutes a corner on a quiet machine and 25 under CI's load. The transistor frequencies at 0.9 V
are:

| Corner | Band 0 | Band 7 | Largest model error (%) |
|---|---|---|---|
| tt | 348.9 | 506.5 | 0.071 |
| ss_cold | 370.3 | 556.0 | 0.042 |
| ss_hot | 318.2 | 469.4 | 0.068 |
| ff_cold | 386.2 | 552.3 | 0.127 |
| ff_hot | 327.9 | 456.3 | 0.080 |

The calibration bench runs the counter's RTL around the model fitted at tt. The counter and the
flow are described in the band calibration note.

## Simulation cost

The drawn core extracts as 742 devices, since every finger of the sink and tail arrays is a
device of its own, against about 150 in the schematic. A tuning run of eight bands on the
extracted core takes 17 to 25 minutes a corner with 40 ps steps, depending on the machine's load.
The whole `make check` (tests, the layout and `signoff run` of both configurations) took 104
minutes of wall time and 558 CPU minutes in a clean clone once the model, the calibration benches
and their faults were in, and CI's own run of the next revision ran over its 120-minute limit
(see Design failures). Three changes brought the clean-clone `make check` to 70 minutes and 526
CPU minutes on 8 cores. The model fit starts its band runs side by side while the machine has idle
CPUs, which matters in the fault runs, where seven long runs (the crossed-band fault's five
corners, the counter fault's tt fit and the buffer fault's function run) would otherwise each run
their bands one after another on a machine with idle CPUs. The core's configuration runs beside the main
one on two cores. The start-up noise stops at 200 ns and the run at 400 ns. The main
configuration's rows took 53 minutes and its faults 16, and the core's configuration 31 minutes
beside them.
