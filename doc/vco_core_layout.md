# Core layout

The core (vco_core) is drawn by one gdstk script, `layout/vco_core.py`. Magic's sky130 generators draw each device as a few multi-finger cells under build/layout/cells, and the script places those cells in rows and wires them. `make layout` writes build/layout/vco_core.gds, and `make layout-plot` renders the picture below from it.

![vco_core layout](vco_core_layout.png)

## Floorplan and matching

The rows run from top to bottom as follows:

- the tail groups Mta, Mtb and Mtc (5-finger cells of 12/0.5 fingers), then the sinks Ms3 and Ms4 (5-finger cells of 4/1 fingers), each array two rows of nine cells
- the cascodes Mc3 and Mc4, two rows of 3-finger cells of 10/0.5 fingers in a checkerboard
- the pair M7 and M8, then M1 and M2 with the tail devices M12a to M12c, then the transconductors M3 and M4
- the control segments, two rows, then the MIM caps, the varactor sections with the park switch and the tap stack, and the bias resistors with the tap string

The sink, cascode and tail fingers are the widest that keep the bias mirror's ratios exact across the core, the bias block and the ladder (see the design notes), so every extracted finger is one model instance fewer in each transient. They leave every one of those devices an odd number of cells, which no array of two rows can centre exactly. Each array is therefore a checkerboard whose centroids coincide along the rows and lie a fraction of a row apart across them: a ninth of a row between Ms3 and Ms4, a third between Mc3 and Mc4. The tail groups share one node and only set the tail current of each band, and Mtc and Mtb lie 0.07 and 0.17 of a row from Mta's centroid.

The large tail and sink arrays sit at the top, away from the tank. Their drains stop at s7, c3 and c4, and only the cascodes reach tp and tn, so the tank rows form one stack from the cascodes down to the MIM caps.

M3 and M4 (two 4-finger cells each), M7 and M8 (two 6-finger cells each) and segments a, b and d are drawn as ABBA rows. Every row with dummies has a single-finger dummy of its end device's finger at each end, all terminals on vss (NMOS rows) or vdd (PMOS rows). Every control segment keeps its own n-well, strapped through the cell's guard ring to the segment's own tank node (tp for M5x, tn for M6x). Segment c has 3 fingers, which do not split into two equal cells. It is therefore a mirrored pair of single cells about the axis, M5c on the tp side and M6c on the tn side, inside the quad of segment d. M1 and M2 are single fingers and sit as a mirrored pair about M12b. The MIM caps, varactor sections and bias resistors of the tn half are the mirror images of those of the tp half, and each 16.5 um bias resistor is drawn as two halves in series.

## Wiring

Every gate and resistor top rises on metal 1 to a metal-2 track above its row, and every source, drain, guard ring and resistor bottom drops to a track below it. The tank tracks lie nearest the devices with an empty track beside each. Where a row holds both nets of a pair, the track order is chosen so that the two halves collect the same length of drops over the whole core.

The trunks of tp, tn, gp and gn run on metal 3 over the middle of the tank stack, tp and gp left of the axis and tn and gn right of it. Each takes the place nearest its nominal one (1.5 um from the axis for gp and gn, 4.5 um for tp and tn), on either side, that keeps 0.5 um from its own drops and 2 um from the centre trunks already placed. The cells are placed unmirrored, so the drops of the two halves do not mirror each other, and the trunks sit at -5.45 and 4.65 um (tp, tn) and -1.05 and 1.3 um (gp, gn). Every interdigitated row has drops of both halves across its whole width, so a tank track ends at its outermost drop and needs no run out to the edge. The other nets have trunks just outside their outermost connection. The MIM top plates reach the tank trunks through a metal-4 bus above the MIM row, and their bottom plates drop on metal 4 to the varactor gate tracks. Every port is labelled on its metal-3 trunk.

## Changing sizes

The sizes sit in one table at the top of the script, in the schematic's terms (total w, l and nf, resistor length, MIM w and l). The number of cells of each device is the number of times the floorplan places it, and the script stops if its fingers do not split evenly over them. A size change is an edit of that table followed by `make layout`.

## Results

Figures from the layout as built at this revision, with MIMs of 5.5 um on sections a and b, 6.5 um on c and d and 5 um on e, the tap stack and the 16 um park switch of the settled varactor bias, from the netlist that `signoff run signoff/vco.toml` extracted for its sign-off run. The wiring capacitance of a net is the sum of every extracted capacitor on it (to vss and to every other net) in the netlist that `signoff extract` writes.

| Figure | Value |
|---|---|
| Area | 118.2 x 313.1 um (37,008 um2) |
| Extracted devices | 364 (319 MOS, 10 varactors, 10 MIM caps, 25 resistors and resistor halves) |
| Wiring capacitance on tp, tn | 141.6 fF, 138.1 fF |
| Wiring capacitance on gp, gn | 49.5 fF, 47.0 fF |

With 2 um sink, cascode and tail fingers the core was 135.4 x 366.2 um with 742 devices and 167.8,
164.3, 49.8 and 46.8 fF on tp, tn, gp and gn.


Most of the tank wiring comes with the device cells themselves. For the previous revision (M5 at L = 0.5, 70 sink fingers, varactors of 11 um) we extracted each generated cell alone and added up what it puts on tp:

| Source on tp | Capacitance |
|---|---|
| MIM caps, top to bottom plate outside the model (5 x 6.7 fF) | 33.5 fF |
| M3 drain stripes against gate and source (20 um fingers) | 23.4 fF |
| Control segments, source stripes and n-wells | 27.8 fF |
| M7 drains and M8 gates | 12.6 fF |
| Mc3 drain stripes | 10.7 fF |
| Sum, before any wire | about 108 fF |

The wires themselves add about 51 fF on tp. On gp the cells put about 19 fF (M3's gates 11.9 fF, the segments' drains 6.5 fF, M1 and M2 about 1 fF), and the wires add about 28 fF.

The MIM figure needs care. Magic extracts the plates' perimeter as a separate capacitor of 6.2 fF per 8 x 8 um cap, while the kit's cap_mim_m3_1 model already holds a perimeter term (cperim), so the extracted netlist counts that part twice.

## Frequency cost

On an earlier revision (M5 at L = 0.5, before the settled varactor bias) the tuning bench ran at tt once with the schematic core and once with the extracted core, both with the top level's estimated wire loads. The frequencies are those of the transient, at the ends of the fine range.

| Band | Schematic, vfine 0.3 V | Extracted | Change | Schematic, vfine 1.5 V | Extracted | Change |
|---|---|---|---|---|---|---|
| 0 | 319.5 MHz | 263.0 MHz | -17.7% | 354.4 MHz | 284.7 MHz | -19.7% |
| 1 | 343.4 MHz | 284.7 MHz | -17.1% | 381.6 MHz | 308.6 MHz | -19.1% |
| 2 | 364.9 MHz | 303.7 MHz | -16.8% | 406.9 MHz | 330.6 MHz | -18.8% |
| 3 | 391.8 MHz | 327.3 MHz | -16.5% | 437.5 MHz | 356.6 MHz | -18.5% |
| 4 | 426.4 MHz | 361.5 MHz | -15.2% | 477.7 MHz | 393.8 MHz | -17.6% |
| 5 | 454.3 MHz | 385.7 MHz | -15.1% | 509.8 MHz | 420.5 MHz | -17.5% |
| 6 | 482.9 MHz | 410.9 MHz | -14.9% | 543.7 MHz | 449.7 MHz | -17.3% |
| 7 | 520.2 MHz | 442.7 MHz | -14.9% | 586.4 MHz | 484.7 MHz | -17.3% |

Every band falls by 15 to 20%, the lower bands a little more than the upper ones. The first cut, drawn for the provisional netlist, lost 19.9 to 23.5% in the bench's small-signal analysis. The present band map and varactors were set on the extracted netlist, so this loss is part of the map (see the design notes). The tuning bench now probes the gate node by its flattened name, so it no longer runs on the schematic core.

## Headroom

The core's configuration holds one specification row, core_tail_headroom: the pair's tail node s7
less the saturation voltage of a tail unit at the same bias, at every band, from eight operating
points of the whole VCO with the extracted core (benches/core_headroom.sp). That configuration
lists the core alone, and its deck includes the bias, ladder and buffer schematics. The start-up
row on the extracted core is judged in the main configuration.

| Corner | Tail margin over the eight bands (mV) |
|---|---|
| tt | 377.7 to 453.4 |
| ss_cold | 92.4 to 155.4 |
| ss_hot | 183.6 to 260.9 |
| ff_cold | 581.3 to 655.6 |
| ff_hot | 674.1 to 761.2 |

These come from the whole `signoff run` of the core's configuration (`make signoff` in the working
tree of this revision, the sign-off run of the design notes); the plan asks for 50 mV.

## Open items

- The wiring stays far above the 3% allowance of "Architecture of the 400 MHz active-inductor VCO" (Band control). The device cells alone put about 108 fF on each tank node and 19 fF on each gate node, above the 60 fF and 15 fF the allowance leaves, so no wiring can meet it with these cells. The band map and varactor sizes therefore absorb the extracted load.
- Magic's full rules report licon.16 in the gate area of every cap_var_lvt that the kit's generator draws, and in a lone 20/0.5 cap_var_lvt that the generator draws with its default parameters. Guard ring on or off, nf 2 at 5.5 um, no top contact, no diffusion overlap and half contact coverage all give the same error on our layout, while the generator's cap_var_hvt of the same size passes and KLayout's deck passes both. It stands in the pending list as a fault of the kit's Magic rules, with the KLayout half of the same check as the stand-in.
