# Design notes

The oscillator is a negative-gm oscillator whose inductor is a differential gyrator, after the
differential tunable active inductor of "Design of VCO with a Differential Tunable Active
Inductor" (Section III.A). M3 and M4 (LVT PMOS, 160/0.4) drive the tank nodes tp and tn from
cascoded NMOS sinks of 0.35 mA each. The control devices M5 and M6 run in triode from each tank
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
| M5a to M5d, M6a to M6d | pfet_01v8_lvt at L = 0.5 in 2 um fingers: 12, 4, 6 and 12 um | a thermometer of widths 12, 16, 22 and 34 um, about 1.35 apart; L = 0.5 gives four times the g_ds5 per fF of gate that L = 1 gave, and 1 um fingers fall into broken model bins |
| M1, M2 | nfet_01v8 5/0.15 | gm1 near a quarter of g_ds5 at every band, from a tail (M12a to M12c, 4, 2 and 4 um of the tail unit) that switches with the segments |
| M7, M8 | nfet_01v8_lvt 48/0.3, 12 fingers | near weak inversion; one pair, since segments that grew with the tail doubled the tank capacitance |
| Tail | 80, 30 and 70 units of nfet_01v8 6/0.5 at 5 uA on taila, tailb and tailc | 0.4, 0.55, 0.75 and 0.9 mA over the four width steps; the unit saturates near 60 mV at ss_cold |
| Sinks | 70 fingers of 2/1 at 5 uA under 35 cascode fingers of 2/0.5 | the bias block's unit finger |
| Varactors | five sections a side of cap_var_lvt 11/0.5 behind 8 x 8 um MIM caps, 100 kOhm bias resistors | taps 0.28 V apart from 1.29 V on a 10 uA string, section e on vdd, section d parked by band2 |
| Replica stacks | eight units of 44/0.5 (A) and of 10/0.5 (B) in series, each unit in its own well | 176 and 40 um2; density ratio 4.4 sets the overdrive span |
| Ladder sinks | 4 x 4 and 2 x 2 series-parallel stacks of the tail unit | four and two times the unit's area at its density |

## Band control

The code switches segments b, c and d in as a thermometer (b from code 2, c from code 4, d from
code 6), so the width steps by about 1.35 every second band. Within each pair of codes band0
picks one of two taps of a 15-step string between the replica stacks A (lowest overdrive, ra)
and B (highest, rb), and the tap of each code was set from transient level runs so that the map
steps by about 7%. The taps are ratios of two replica voltages, so they follow neither the supply
nor the poly sheet resistance. An off segment parks its gate on the sensed common mode.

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

## Headroom at ss_cold

Margins are each node's voltage less its own device's saturation voltage, both from the operating
point of the tuning bench at ss (1.62 V, -10 C, high poly), for every band. The control path is
the top device of each ladder sink stack, the tail is the pair's tail node against a tail unit.

| Band | Control, schematic (mV) | Tail, schematic (mV) |
|---|---|---|
| 0 | 82.6 | 177.5 |
| 1 | 80.0 | 175.0 |
| 2 | 72.1 | 152.7 |
| 3 | 69.5 | 150.4 |
| 4 | 57.6 | 123.4 |
| 5 | 55.9 | 121.8 |
| 6 | 47.0 | 103.4 |
| 7 | 45.6 | 102.1 |

Bands 6 and 7 miss the 50 mV margin by 3 to 4 mV, because the tail current of the upper bands
flows through M3 and lowers the tank common mode to 0.86 V. On the extracted core the least
control margin is 47.6 mV. The same table with low poly at ss_cold needs the crossing runs, which
have not been made on this revision. Both items stand in the pending list.

## Band map

Tuning bench, tank frequency in MHz at the ends of the fine range, levels held 45 ns.

| Corner | Schematic, band 0 at 0.3 V | Schematic, band 7 at 1.5 V | Extracted, band 0 at 0.3 V | Extracted, band 7 at 1.5 V |
|---|---|---|---|---|
| tt | 306.7 | 575.4 | 251.7 | 479.5 |
| ss_cold | 330.0 | 640.3 | 263.6 | 523.8 |
| ss_hot | 277.7 | 535.0 | 225.8 | 442.2 |
| ff_cold | 336.2 | 616.6 | 279.2 | 518.1 |
| ff_hot | 275.1 | 503.1 | 231.3 | 424.6 |

The schematic figures are from `signoff sim` of the tuning bench with the core as schematic, one
revision before the last two tap changes (band 4 one tap lower, band 7 at rb). The extracted
figures are from `signoff sim` of the same bench with the drawn core (capacitance extraction),
after those changes. A fixed code moves from -10% to +10% about tt over the corners, against
-15% to +12% in the first cut, but the drawn core loses 15 to 20% in every band, and at ff_hot
and ss_hot the top band no longer reaches 460 MHz. The band overlap and the fine gain of the
lowest bands fail on the extracted core for the same reason (see the pending list).

## Frequency spread at band 4

The mismatch bench (30 fixed-seed samples at tt, band 4 at 0.9 V) gave a sigma of 1.01% on the
schematic and 0.99% over the 22 samples that finished on the extracted core before the run was
stopped; the whole run is part of `signoff run`. The largest part was the bias chain's error,
which moves every sink and the tail together, so the bias and ladder mirrors were given four times
the unit's area (see Design failures for the steps from 2.04%).

## Start-up

The startup bench on the schematic, bands 0 and 7 at the vfine extremes, from enable: t90 is 20 to
37 ns at tt and 38 to 60 ns at ss_cold, and the buffer's outputs keep their duty cycle from 49 to
88 ns, against 250 ns. The bias lines settle within 60 ns because vbn, vbc and taila are driven
from 100, 20 and 100 uA copies of iref.

## Phase noise

The phase_noise bench's Leeson estimate (from .ac tank Q, .noise of the whole IP and a short
transient) was -101.8 dBc/Hz at 1 MHz at ff_hot and -100.7 dBc/Hz at ss_cold on the schematic.
The poly resistors make 0.3% of the noise current. ngspice has no periodic noise analysis, so
these are estimates.

## Simulation cost

The drawn core extracts as 648 devices, since every finger of the sink and tail arrays is a
device of its own, against about 150 in the schematic. A tuning run of eight bands on the
extracted core took about 40 minutes a corner with 20 ps steps on a loaded machine, so the benches
now take 40 ps steps. The whole `make check` (tests, the layout and `signoff run` of both configurations) took 61
minutes of wall time and 353 CPU minutes on 8 cores in a clean clone with an empty HOME.
