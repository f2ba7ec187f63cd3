# Ring core layout

![The drawn ring core](ring_core_layout.png)

The ring core is drawn by layout/ring_core.py, a KLayout script that places the kit's PCells and wires them by hand
with named sizes. `make layout` writes build/layout/ring_core.gds, and `make layout-picture` writes the picture
above with layout/render.py. The drawing follows circuits/ring_core.spice device for device. The schematic lost its
three estimated wire loads when the drawing took their place, and every bench of signoff/gyrex.toml simulates the
extracted ring. Magic writes each drawn finger as its own transistor (105 in all), so `make extracted` writes the
same netlist with equal fingers given once with m (48 instances, layout/merge_fingers.py), which is what
gyrex.toml points its extracted key at. The osc bench gave the same figures to the last digit with either netlist.
signoff/ring_core.toml signs the drawn cell off on Magic's own netlist.

## How it is drawn

Each stage is a column 9 um wide, and the three columns sit side by side. From the top, a column holds the starving
PMOS, the inverter's PMOS and NMOS and the starving NMOS, with the fingers upright. Each pair of stacked devices
shares one Metal1 bar for the node between them, so the internal nodes need no via. The inverter's PMOS and NMOS
share one poly bar for the gate and one Metal1 bar for the output, and the output bar runs on Metal1 into the next
column's gate contact. The third stage's output returns to the first stage's gate on Metal2, about 25 um, which is
the one long ring wire.

The pbias and nbias gates of all three columns hang from two Metal1 bars along the top and bottom, next to the
supply rails and their taps. Under the stages lies a row of auxiliary devices, with each node's hold device, and the
dummy loads of a and b, in that node's column and the enable inverter in the third. Under that come the band
switches, three a node, and the band lines on Metal4. Each node drops on a Metal3 spine through these rows to its
capacitor bank.

Each node's bank is two columns of four cap_cmim under its stage. The left column holds c0, c1a, c1b and the fixed
capacitor, and the right column holds c2a to c2d. The top plate, which is the ring node, is a TopMetal1 strap down
each column, joined by a bar above the bank where the spine comes up through TopVia1. The bottom plates of a group
are joined on Metal5 and reach their switch's drain on Metal3 under the bank.

## Results

These come from `signoff run signoff/ring_core.toml` (SIGNOFF PASS, 19 to 24 s) and from `signoff sim` runs of the
same bench at each corner. The bench, benches/ring_fmax.sp, runs code 0 with vctrl at 0.8 vdd, as the osc bench does
for osc.fmax_mhz, with bias, ring_control and the clock buffer as schematics.

| Check | Result |
|---|---|
| DRC, KLayout deck of the kit | no violation |
| LVS | 54 devices and 9 ports match |
| Area (ring_core.area_um2) | 1371.9 um², 28.2 um by 48.7 um |
| Wiring capacitance (ring_core.wiring_fF) | 139.65 fF over all nets |
| Wiring capacitance on a, b and out | 16.3, 17.3 and 17.6 fF |

| Corner | Extracted ring (MHz) | Schematic without wire loads (MHz) | Ratio | Schematic with 3 fF estimates (MHz) | Ratio |
|---|---|---|---|---|---|
| typical | 1560.3 | 1810.2 | 0.86 | 1743.0 | 0.90 |
| slow | 1217.2 | 1437.3 | 0.85 | 1379.2 | 0.88 |
| fast | 1949.0 | 2219.4 | 0.88 | 2145.0 | 0.91 |

The extracted ring keeps 0.85 to 0.88 of the bare schematic's top frequency, above the 0.45 to 0.8 that was planned
for. The 3 fF estimate a node is about a fifth of the drawn wiring. About 4.4 fF of node a's 16.3 fF is to vss, 2.2
fF is between the inverter's drain and source fingers, and 3.3 fF couples the node to its own bottom plates, mostly
through the top-plate straps, where it adds to the switched capacitance. The band plan has not been re-centred on
the extracted ring yet.
