# Switch layout

gintar_spst is the 3-stage hybrid shunt switch of the architecture, drawn by gintar::spst from designs/spst.sizes and signed off in signoff/spst.toml on make pex's netlist. The sizes are those of make sizing (doc/sizing.md): three sg13_hv_nmos of 44 fingers of 10 um at 0.45 um, a spiral of 2 turns, 250 um across, 12 um wide at 20 um space (0.4645 nH per half, k 0.360), a 0.15 nH centre tap lead, 4 pF DC blocks, 1 pF gate bypasses, a 2 pF ctl_b bypass, 2 kohm gate feeds, 10 kohm well feeds and a divider of 520 and 520 kohm.

![gintar_spst](spst_layout.png)

The picture is written by `make layout-image` (flow/layout_image.py) from the final GDS. TopMetal2 is blue, TopMetal1 green, Metal5 orange, the MIM plates yellow and the inductor marker red.

## Floorplan

- The spiral sits at the top. a and b leave the outer turn on TopMetal1 at the bottom and rise to TopMetal2 node lines 7 um high, which reach over the drain buses of M1 and M3 through a stack from Metal3 to TopMetal2.
- M1 and M3 hang 10 um below the winding, one device pitch left and right of the centre (device width plus 21 um).
- The centre tap lead leaves the ct stub inside the hole, drops to Metal5 and runs straight down on Metal4 and Metal5 together, 10 um wide, under the winding to M2's drain bus. Its length (185.9 um for 0.15 nH) comes from the bar formula that make pex applies to it, so M2 hangs below M1 and M3.
- rbias and rdown lie inside the hole, both folded an odd number of times so that their heads lie at the bottom next to the lead. A Metal3 bar joins the two c heads to the lead. The vss end of rdown and the ctl_b end of rbias leave the hole on Metal4, 3 um beside the lead on either side. vss lands on M2's source stack and ctl_b runs on to the 2 pF bypass below the buses, where the ctl_b pin is.
- The DC blocks sit at both ends of the line with their TopMetal1 plates on the ports and their Metal5 plates on the node lines.
- Below each device hang its 2 kohm gate feed and 1 pF gate bypass. The p-well and isolation-well feeds stand beside the device and are joined to its rings on Metal2. The gate feeds end on a Metal2 ctl bus and the isolation-well feeds on a Metal3 vdd bus below everything.

## Ground

The coplanar ground is TopMetal2. It runs below the devices, where each source bus rises into it through a stack from Metal3, and above each port line, where TopMetal1 under the line joins it to the lower ground. The ground of rf_in holds M1 and M2, that of rf_out holds M3, and the two stay 6 um apart up to a 10 um bridge at the bottom edge, so no strap carries the return of both M1 and M3. The ground keeps 6 um from the line and the DC blocks, and leaves a window over M2's drain and the lead.

Slt.c.TM2 allows no TopMetal2 wider than 30 um without a slit, and Magic has no slit layer, so the ground is holed. The holes are 4 um squares on one 14 um lattice over the whole ground, each held 2.5 um inside one rectangle of it, and a hole that would come within 2.5 um of a TopVia2, another hole or the window moves just past it or is left out.

## Extraction

make pex extracts a flattened copy of the switch with Magic's wire resistance, with the spiral as the kit's inductor3 (README, The switch). Magic's hierarchical resistance extraction left out the vias that the top cell stacks on a subcell's buses and gave no junction areas to the fingers of M2 and M3, so the switch is extracted flat. The netlist holds 3135 fF of wiring capacitance and 1175 resistors, the 132 fingers as separate devices, the junctions of the three isolation wells, the spiral's model and substrate network, and the lead at 150.0 pH from the drawn Metal4 and Metal5. signoff's lvs runs the kit's KLayout deck on the GDS after the layer step and matches 21 devices and 6 ports.

## Figures

`signoff run signoff/spst.toml` on make pex's netlist, ctl and ctl_b from sources at vdd and 0 V, worst over 5.15 to 5.85 GHz. The schematic figures are those of the sizing study (doc/sizing.md).

| corner | IL dB | IL dB, schematic | isolation dB | isolation dB, schematic | S11 dB | S22 dB | S11 dB, schematic | divider uA |
|---|---|---|---|---|---|---|---|---|
| tt | 1.23 | 0.72 | 47.00 | 46.32 | -13.06 | -13.05 | -28.43 | 3.10 |
| ss_hot | 1.58 | 0.89 | 38.41 | 38.53 | -13.78 | -13.78 | -30.10 | 2.81 |
| ss_cold | 1.13 | 0.73 | 50.89 | 49.52 | -12.98 | -12.98 | -29.75 | 1.92 |
| ff_hot | 1.35 | 0.71 | 40.24 | 40.27 | -12.98 | -12.97 | -25.39 | 4.71 |
| ff_cold | 0.99 | 0.59 | 55.04 | 52.39 | -12.43 | -12.43 | -26.13 | 3.90 |
| sf_cold | 1.04 | 0.66 | 52.93 | 50.99 | -12.77 | -12.77 | -28.60 | 2.93 |
| fs_hot | 1.46 | 0.80 | 39.84 | 39.89 | -13.46 | -13.46 | -28.05 | 3.53 |

Over 30 mismatch samples at tt the insertion loss lies between 1.2286 and 1.2293 dB and the isolation between 46.987 and 47.025 dB. The core is 183,400 um2 (its bounding box, 368.9 by 497.2 um) against the 250,000 um2 row. Every binding row holds at every corner, and so do the stretch rows on loss (1.8 dB) and isolation (35 dB). The divider row also has a floor of 1 uA of our own, so that an open divider, which leaves the line at vdd, fails it.

The extracted switch loses 0.40 to 0.69 dB more than the schematic, and its return loss is 12 to 16 dB worse. Runs of the same netlist with parts taken out (the sizing study's AC path) show where this comes from:

| netlist | corner | IL dB | isolation dB | worst S11, S22 dB |
|---|---|---|---|---|
| whole | ss_hot | 1.576 | 38.41 | -13.78 |
| whole | ff_cold | 0.987 | 55.04 | -12.43 |
| without the capacitance from the line nodes to the substrate | ss_hot | 1.444 | 38.11 | -16.00 |
| the same | ff_cold | 0.881 | 54.44 | -14.36 |
| without any wire resistance | ss_hot | 0.921 | 43.08 | -12.56 |
| without the wire resistance of the gate nets | ss_hot | 1.206 | 38.18 | -12.81 |
| without the wire resistance of the line nets a, b and c | ss_hot | 1.370 | 42.44 | -13.56 |
| without the wire resistance of vss | ss_hot | 1.569 | 39.41 | -13.76 |

- Each line node carries about 95 fF to the substrate that the schematic does not have, mostly under the Metal5 plates of the DC blocks and along the lead. This lowers the line impedance and costs 2 dB of return loss.
- The gate of each device reaches its bypass through about 38 ohm of its own gate lead and bar. In the pass state the off device's gate capacitance draws current through it, which costs 0.37 dB of loss.
- The drain fingers and the node lines cost 4 dB of isolation and the ground 1 dB. The device layout is the one chosen for Ron times Coff (doc/shunt_layout.md).

## Centre tap lead

The coupled halves put -M (about 0.167 nH) in series with M2, and the lead cancels part of it. The same netlist with the lead set by hand gives:

| lead pH | IL dB, ss_hot | isolation dB, ss_hot | isolation dB, ff_cold | worst S11, S22 dB, ff_cold |
|---|---|---|---|---|
| 34.3 | 1.542 | 35.88 | 47.85 | -12.63 |
| 75 | 1.553 | 36.88 | 50.67 | -12.56 |
| 150 | 1.576 | 38.41 | 55.04 | -12.43 |
| 200 | 1.593 | 39.03 | 55.57 | -12.33 |

The sizing study chooses the lead on the schematic, where each device carries a further 49.7 pH of strap, and took 0.15 nH, the longest lead of its grid (doc/sizing.md). The lead is the partial self inductance of its own metal. Its return runs in the ground beside the window, and counting it would lower the loop to about 70 to 111 pH by estimate, which gives 35.9 to 37.3 dB at ss_hot (a listed miss, test_lead_in_a_ground_window_counts_its_return). The strap inductance is left out of the signed-off netlist, because signoff takes no inductor in a project's own netlist.

## Planted faults

| fault | entry | must fail | result on make pex's netlist |
|---|---|---|---|
| device fingers 44 to 22 in designs/spst.sizes | halved_width | spec:isolation | caught: 26.63 dB at ss_hot, 28.03 at ff_hot, 27.75 at fs_hot |
| 4 um opening in the lead, layout only | centre_tap_open | lvs | caught |
| the same opening, and M2's drain off the centre tap in the schematic writer | centre_tap_open_both | spec:isolation | not caught: 32.47 dB at ss_hot, the closest corner, 33.67 at fs_hot and 34.06 at ff_hot |
| Metal1 link across the heads of rbias, layout only | rbias_short | lvs | caught |
| the same link, and rbias a wire in the schematic writer | rbias_short_both | spec:insertion_loss | caught at every corner, 29.01 to 29.76 dB |

With the lead opened, the coupled halves still carry the signal past M2. 6 dB of isolation goes with it, but 2.5 dB stays above the row at ss_hot. The fault is listed (spst:faults:centre_tap_open_both), and the design is not weakened to catch it. Opening an outer device's drain costs more (25.45 dB at ss_hot on the schematic), but the architecture plants the centre tap.

## What is left

- The p1db, switching, quiescent and linebias benches and the off_stress row wait for the driver.
- The driver is not drawn, so every bench feeds ctl and ctl_b from sources. Isolation with the real gate level below vdd will be lower.
- The strap and ground inductance are not in the signed-off netlist.
- rhigh with bends comes out of Magic with its whole length and no b, which reads 2.46 % high against the kit's formula for the same body.
- The switch has no substrate tie. make pex returns the substrate to vss through its spreading resistance (4409 ohm). On the netlist before the flat extraction a tie of 10 ohm cost 0.24 dB of loss and brought the return loss at ff_cold to -10.3 dB.
