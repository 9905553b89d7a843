# Core layout

The core (vco_core) is drawn by one gdstk script, `layout/vco_core.py`. Magic's sky130 generators draw every device as a unit cell under build/layout/cells, and the script places those cells in rows and wires them. `make layout` writes build/layout/vco_core.gds, and `make layout-plot` renders the picture below from it.

![vco_core layout](vco_core_layout.png)

## Floorplan and matching

The rows run from top to bottom as follows:

- the sinks Ms3 and Ms4 with the tail groups Mta, Mtb and Mtc, four rows whose cells pair up under a half turn about the array's centre
- the cascodes Mc3 and Mc4, two rows, the second the mirror of the first
- the pair segments M7a to M8c, the transconductors M3 and M4, the control segments M5a to M6c, and M1 and M2 with M12
- the MIM caps, then the varactor sections with the park switch, then the bias resistors

Every MOS row is a palindrome with a dummy at each end, so each device's unit cells share one centroid. The control segments keep one n-well per unit cell, strapped through its guard ring to the segment's own tank node (tp for M5x, tn for M6x). The MIM caps, varactor sections and bias resistors of the tn half are the mirror images of those of the tp half about the axis of symmetry. Each 107 um bias resistor is drawn as two halves in series.

## Wiring

Every gate and resistor top rises on metal 1 to a metal-2 track above its row, and every source, drain, guard ring and resistor bottom drops to a track below it. The tank tracks lie nearest the devices. Where a row holds both nets of a pair (tp and tn, gp and gn), the track order is chosen so that the two halves collect the same length of drops over the whole core. Tracks of one net in different rows are joined by a metal-3 trunk just outside the net's outermost connection, on the left for the tp half and on the right for the tn half. The MIM top plates reach the tank trunks through a metal-4 bus, and their bottom plates drop on metal 4 to the varactor gate tracks. Every port is labelled on its metal-3 trunk.

## Changing sizes

The sizes sit in one table at the top of the script, in the schematic's terms (total w, l, nf, resistor length, MIM w and l). The number of unit cells of each device is the number of times the floorplan places it, and the script stops if the units cannot add up to the schematic's w within 1%. A size change is an edit of that table followed by `make layout`.

## Results

Figures from the layout as built at this revision. The wiring capacitance of a net is the sum of every extracted capacitor on it (to vss and to every other net) in the netlist that `signoff extract` writes.

| Figure | Value |
|---|---|
| Area | 151.3 x 265.7 um (40,205 um2) |
| Wiring capacitance on tp, tn | 208.4 fF, 211.0 fF |
| Wiring capacitance on gp, gn | 42.7 fF, 40.6 fF |
| Coupling tp to tn, gp to gn | 20.4 fF, 2.2 fF |
| Part of it inside each 11 x 11 um MIM cell (top to bottom plate) | 11.4 fF |
| N-well to substrate, M5a or M6a, M5b or M6b, M5c or M6c | 4.5 fF, 4.5 fF, 6.4 fF |

The n-well figures come from Magic's extraction of the unit cells alone (2.26 fF for a two-finger cell, 3.21 fF for a four-finger one, two cells a segment).

## Open items

- Magic's full rules report licon.16 in the gate area of every cap_var_lvt that the kit's generator draws. The generator's cap_var_hvt of the same size passes, and KLayout's deck passes both.
- The tank wiring is far above the 3% allowance of "Architecture of the 400 MHz active-inductor VCO" (Band control). With the extracted core, the zero-phase frequency of the tank's differential impedance (the tuning bench's small-signal analysis at tt, vfine 0.3 V) fell by 19.9 to 23.5% in every band against the schematic core. Both runs kept the top level's estimated wire loads. The next cut has to shorten the tank and gate-node wiring, for example with two-dimensional unit arrays in place of long palindromic rows.
- The tuning bench reads the operating points of M7a to M7c by their schematic names. Those devices are renumbered in the extracted netlist, so that bench voids its run on the extracted core.
