# Gintar

Gintar is a Tcl package for Magic that draws parameterised 3.3 V RF primitives on IHP SG13G2, and the blocks built from them: a reflective SPST shunt switch for the 5 GHz band and its 1.2 V to 3.3 V control driver. Every layout is drawn by the package with Magic's paint, box and label commands. No kit generator is called and no kit cell is copied. Each primitive writes its schematic subcircuit from the option values by code that never reads the drawn geometry, so a drawing fault shows up in LVS.

Today the package draws the isolated shunt device, the rhigh bias resistor, the MIM capacitor, the symmetric spiral and the switch assembled from them (gintar::spst). The control driver exists as a schematic written from its sizes (gintar::lshift_schematic) and is not drawn yet. `signoff/pending` lists every part of the specification that is not built or not met.

## Quick start

On a fresh machine of the project's kind, from the repository root:

| what | command |
|---|---|
| set-up and the main job (layout, views, sign-off) | `make setup signoff` |
| set-up and every test (own tests, then sign-off) | `make setup test` |

CI runs `.ci/run`, which calls `make setup` and `make test` and then prints the open items and the wall time of each stage.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 with the kit's tech | drawing, GDS and LEF |
| KLayout Python module (`$PYTHON_EXE`) | adding the resistor layers Magic leaves out, tests |
| ngspice 45 | benches |
| netgen | LVS, inside signoff |
| signoff | the project's sign-off |
| IHP SG13G2 in `$PDK_ROOT` | models, rules, Magic tech |
| scikit-rf 2.3.0, matplotlib 3.11.2 (with numpy and scipy) | the sizing study |
| pytest 9.2.0 | the own tests |

`make setup` installs the Debian packages the flow uses (make, python3) and stops with a message when a tool that comes with the machine is missing. It then makes a Python venv in `build/venv` that also sees the KLayout module of `$PYTHON_EXE`, and installs the pinned packages of `sizing/requirements.txt` and `tests/requirements.txt` into it from PyPI (scikit-rf 2.3.0 and matplotlib 3.11.2, which bring numpy and scipy, and pytest 9.2.0). The own tests and the sizing study run in that venv.

`make own-tests` runs pytest on tests/ one test at a time, and `make own-tests ARGS='-k guard_ring'` runs a subset. `tests/misses` lists the known failures, one a line as `test_file.test_function reason`, and `#` starts a comment line. A listed test still runs and is reported with its reason as xfailed, or as xpassed once it passes, and neither outcome fails the run. A run of the whole suite fails when `tests/misses` names a test that does not exist, and any run fails on a line of another shape.

signoff is the sign-off of this project. A design is signed off only when the last line of `signoff run` on its configuration is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## Using the package in Magic

Start Magic with the kit's tech and load the package:

```
PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
% lappend auto_path /path/to/gintar/gintar
% package require gintar
% gintar::shunt sw2 -w 40 -nf 10 -iso buried -ring closed
```

The call draws cell `sw2` into the open session, saves it to `gintar::mag_dir` (default `build/mag`) and writes its subcircuit to `gintar::netlist_dir` (default `build/netlist`). `gintar::write_views sw2` writes its GDS and LEF to `build/gds` and `build/lef`. Options are checked before anything is drawn. An unknown option, a missing value, a word where a number belongs, a value off the 5 nm grid or outside the range below ends in a Tcl error that names the option, and no cell or file is left behind.

### gintar::shunt

An sg13_hv_nmos in an isolated p-well over the n-buried layer, with a closed p+ ring on the p-well and a closed n+ ring on the n-well that contacts the isolation well.

| option | meaning | default | range |
|---|---|---|---|
| -w | width of one finger, um | 10 | 0.3 to 50 |
| -nf | number of fingers | 10 | 1 to 100 |
| -l | gate length, um | 0.45 | 0.45 to 10 |
| -iso | isolation | buried | buried |
| -ring | p-well ring | closed | closed |

The kit's models are characterised on fingers up to 10 um wide (process specification, section on effective channel width). Wider fingers are drawn for the package's example call but are outside that range, and the switch uses 10 um fingers.

| port | layer | net |
|---|---|---|
| line | Metal3 bus above the device | drains |
| gate | Metal4 lead below the source bus | gates |
| gnd | Metal2 and Metal3 bus below the device | sources |
| bulk | Metal1 on the p+ ring | isolated p-well |
| well | Metal1 on the n+ ring | n-well and buried layer |

Source regions are 0.60 um long and drain regions 0.38 um. Each finger runs on narrow Metal1 (0.16 um on the source, 0.20 um on the drain) and takes Via1 and Metal2 only at the end where it leaves the device: the lower 40 % of a source finger and the upper 30 % of a drain finger. The source bus is Metal2 and Metal3, one sixtieth of the total width wide. The drain bus is Metal3 alone, one hundred and fiftieth of the total width wide, over a 1 um Metal2 pad with a Via2 array at each drain finger. Both buses are at least 2 um wide. doc/shunt_layout.md gives every layout tried with its figures.

### gintar::rbias

One rhigh resistor with a poly head and contacts at each end, and Metal1 ports a and b on the heads. `-kohm` asks for a value, and the proc chooses the body from the kit's formula for rhigh. `-l` sets the body directly instead.

| option | meaning | default | range |
|---|---|---|---|
| -kohm | value asked for, kohm | | see below |
| -w | body width, um | 1 | 0.5 to 10 |
| -l | length of each straight segment, um | | 0.5 to 200 |
| -bends | number of bends of the serpentine | chosen with -kohm, 0 with -l | 0 or 2 to 40 |

Exactly one of -kohm and -l must be given. The value of a body of b bends and mean segment length l is the one the kit's rhigh subcircuit gives at res_typ and 27 C:

R = 1360 ohm x ((b + 1) l + (2 / 1.85 x (w - 0.04) + 0.18) b) / (w - 0.08) + 2 x 80 ohm um / w

The model narrows the body by 0.08 um. The process specification (section 2.9) gives a line width delta of 0.04 um, so its hand value is 4 % lower for a 1 um body and 9 % lower at 0.5 um. With -kohm and no -bends, the body is folded until no segment is longer than 40 um, except that a wide body whose first fold would leave segments under 1 um stays straight. The accepted range at width w runs from a straight 0.5 um body to 2,000 kohm or 40 bends of 40 um, whichever is less (0.899 to 2,000 kohm at 1 um, 0.0845 to 285 kohm at 10 um), and a value outside it is refused with the range. With -bends given, the range is that of segments from 1 to 200 um.

Segments are 0.18 um apart, which is the spacing the kit's formula assumes, so signoff extracts the bent body with the segment length that the schematic gives. The two end segments are drawn w + 0.4 um longer so that each head clears the neighbouring bend by 0.4 um (Sal.c plus Sal.d), and the schematic's l is the mean. One bend would put both heads side by side 0.18 um apart, so -bends 1 is refused. Each contact lies exactly 0.2 um from the body (Rhi.d). The schematic ties the resistor's substrate terminal to node 0, as the extraction does. Left floating, the kit model's dependence on the body voltage moved rbias_line by 17 % in a schematic simulation.

### gintar::cblock

One cap_cmim: a MIM plate over Metal5, which encloses it by 0.6 um (MIM.c), with Vmim cuts over the whole plate and TopMetal1 above. The top plate is the first port (LVS expects it first).

| option | meaning | default | range |
|---|---|---|---|
| -w | plate width, um | 10 | 1.14 to 75 |
| -l | plate length, um | 10 | 1.14 to 75 |

The plate area must lie between 1.30 and 5,625 um2 (MIM.f, MIM.g). TopMetal1 is widened to 1.64 um (TM1.a) around a smaller plate. The Metal5 strip around the plate is 0.6 um wide, too narrow for a Via4 that must stay 0.81 um from the plate (MIM.i in the kit's Magic rules), so a block wires the bottom plate out on Metal5. The value asked for is 1.5 fF/um2 x w x l + 0.04 fF/um x 2 (w + l) (process specification, section 2.12).

| port | layer |
|---|---|
| top | TopMetal1 over the plate |
| bottom | Metal5, the strip left of the plate |

### gintar::spiral

A symmetric octagonal spiral with a centre tap, marked as the kit's inductor3. The turns are TopMetal2, and each crossover carries one half on a TopMetal2 jumper over the other half's TopMetal1 jumper, which lands on TopVia2 at both ends. The crossover between turns i and i + 1 (turn 0 outside) lies on the top for even i and on the bottom for odd i, so the two halves interleave. The cell ends at the winding midpoint, and the block that uses the spiral draws the lead from there.

| option | meaning | default | range |
|---|---|---|---|
| -turns | turns | 3 | 2 to 5 |
| -od | outer diameter across the flats, um | 160 | 20 to 400 |
| -width | TopMetal2 width, um | 8 | 2.01 to 20 |
| -space | space between turns, um | 2 | 2 to 60 |
| -tap | centre tap | center | center |

-od, -width and -space must be multiples of 0.01 um, which puts every centre line on the 5 nm grid. A single turn is refused, because its two halves face each other across the hole and couple negatively, which the model can't take. Above 400 um the GatPoly nofill that Magic writes over the marker breaks the kit's GFil.i rule, and at 2 um the rounding of the octagon narrows the diagonals below TM2.a. A straight side of each turn must hold its crossovers and port vias, and the inner diameter must be at least 20 um. A geometry that can't be drawn is refused, and the message gives the range of -od that draws with the other options (for example, 3 turns of 8 um at 2 um space need an -od of at least 122.25 um). The rings of a crossover end where they clear the other half's jumper by the asked space, so wide spacing needs a large spiral (2 turns of 8 um at 30 um space need 281.86 um, and no spiral draws above 58.34 um of space within 400 um). The rule is conservative: 3 turns of 8 um at 2 um space also draw clean from 110 um, and are refused.

| port | layer | place |
|---|---|---|
| a | TopMetal1 stub through TopVia2 | left end of the outer turn, at the bottom, crossing the marker's outer edge |
| b | TopMetal1 stub through TopVia2 | right end of the outer turn |
| ct | TopMetal2 stub | winding midpoint on the inner turn (top for an odd number of turns, bottom for an even one), reaching into the hole |

The hole carries the kit's fill block (160/0), so that fill stays out of it as it stays out of the marker. The IND marker covers the winding alone, from the outer edge of the outer turn to the inner edge of the inner turn, because the kit's LVS deck takes a port where a pin crosses the marker's edge. The kit's deck names the ports LA, LC and LB in the order of their x position and adds a substrate terminal, so the schematic reads `XL1 a ct b 0 inductor3 w= s= d= nr_r=`. The ends of the outer turn are s apart and every other TopMetal2 gap in the marker is at least s, so the deck measures the space that the schematic gives. The octagon sides round down on outer edges and up on inner edges, which keeps each diagonal gap at least s.

The schematic also carries the model values (lh, k, rdc, cs, rsub) of a geometry found in gintar/spiral_table.tsv, the table of drawable geometries that sizing/spiral_table.py generates from the Greenhouse sum. Another geometry gets only the kit's parameters, and its model values come from make pex.

### gintar::spst

The 3-stage hybrid distributed shunt switch, drawn from the package's own primitives as subcells. Sizes come from a size file (designs/spst.sizes by default, written by make sizing), and any size can be given as an option of the same name, for example `-device_fingers 40` or `-rbias_kohm 600`. designs/spst.tcl draws gintar_spst with the sizes as they are.

| option | meaning | default |
|---|---|---|
| -stages | stages of the network | 3, the only count drawn, because the hybrid network has one centre tap |
| -k | coupling of the spiral's halves | the sizes' spiral |
| -sizes | size file | designs/spst.sizes |
| -NAME | any size of the file (device, spiral, lead, capacitors, resistors) | the file's value |

`-k` picks the spiral from gintar/spiral_table.tsv (gintar::spiral_for_k): among the geometries whose half inductance lies within 3 % of the sizes' spiral_half_nh and whose k lies within 0.02 of the one asked, the one of least DC resistance wins, then the smallest. A k that no geometry reaches is refused with the range the table reaches. `gintar::spst top -stages 3 -k 0.3` draws 2 turns of 4 um at 24 um space, 210 um across (k 0.302, 0.471 nH per half). The spiral of the sizes and every spiral that -k picks must be in the table, because the schematic takes its model values from there.

| pin | layer | place |
|---|---|---|
| rf_in, rf_out | TopMetal2 | left and right ends of the line |
| ctl | Metal2 | left end of the gate feed bus |
| ctl_b | Metal4 | bottom end of the line bias feed |
| vdd | Metal3 | left end of the isolation-well feed bus |
| vss | TopMetal2 | the coplanar ground |

The spiral sits above the three devices. a and b leave the winding on TopMetal1 and rise to short TopMetal2 node lines over the drain buses of M1 and M3. The centre tap lead drops from the spiral's ct stub to Metal5 inside the hole, where no marker lies, and runs straight down under the winding on Metal4 and Metal5 to M2's drain bus. Its length is set so that the bar formula that make pex applies to it gives the sizes' lead_nh, so M2 hangs below M1 and M3 by as much as the lead asks. The DC blocks sit at both ends of the line, their TopMetal1 plates on the ports.

Each device's source bus rises through a via stack into the coplanar ground on TopMetal2. The ground below the devices is split between M2 and M3 down to a bridge at the bottom, so M1 and M2 return to the ground of rf_in and M3 to that of rf_out, and no strap carries both. Upper grounds above each port join the lower one on TopMetal1 under the port line. The ground is holed on a 14 um lattice (Slt.c.TM2), clear of every TopVia2, and leaves a window over M2 and its lead. The gate feed (rhigh) and the 1 pF gate bypass hang below each device, and the p-well and isolation-well feeds beside it. rbias and rdown lie inside the spiral's hole, off the marker and off every buried layer, with both heads next to the lead, and their vss and ctl_b ends leave the hole on Metal4. The ctl_b bypass sits below the buses. Every p-well and isolation well is labelled in the top cell (pw1 to pw3, nw1 to nw3), and so are the line nodes a, b and c, so that make pex finds them.

The schematic is written from the sizes by code that never reads the drawing: three sg13_hv_nmos of the sizes' fingers, the inductor3 with the model values of the spiral's table row and the sizes' lead, the divider, the DC blocks and bypasses as cap_cmim with their top plate first, and the rhigh feeds. The divider resistors fold an odd number of times, in layout and schematic alike, so that both heads lie at the bottom.

### gintar::lshift_schematic

The control driver, 1.2 V logic in and complementary 3.3 V controls out, as a schematic subcircuit. It is not drawn yet. `gintar::lshift_schematic NAME SIZES` writes the subcircuit from a size dictionary, which `gintar::lshift_sizes PATH` reads and checks (designs/lshift.sizes by default, read alike by `sizing.sizes.read`). designs/lshift.tcl writes gintar_lshift, so `make gds` leaves build/netlist/gintar_lshift.spice.

| pin | dir | function |
|---|---|---|
| in | in | 1.2 V logic, high blocks |
| ctl, ctl_b | out | switch controls, ctl high in the block state |
| vddl | supply | 1.2 V input stage |
| vdd, vss | supply | 3.3 V and ground |

`supply_form` picks how the 3.3 V side is fed, and each form needs its own sizes:

| form | 3.3 V side |
|---|---|
| drop | on vr, one hv pmos diode below vdd, with a bleeder and a MIM reservoir (the chosen form) |
| diode | on vdd, with an hv pmos diode in ctl's pull-up only and a bleeder on ctl |
| rail | on vr from an hv pmos pass device, a weak-inversion error amplifier and a reference one pmos diode below vdd, with compensation, bleeder and reservoir |
| split | ctl as in drop; ctl_b pulled up from vdd through a cascoded stack whose pull-up gate swings down to a floor a pmos diode stack below vdd |

A size that the form does not use, a missing size, a value that is not a positive number and an unknown form are refused with the reason. Gate lengths above 20 um are written as equal devices in series, and the reservoir as equal square plates of at most 75 um, each repeated, since a subcircuit of the project takes no m=. doc/driver.md gives the circuit, the forms tried and their figures.

## Layout

| path | holds |
|---|---|
| gintar/ | the package: pkgIndex.tcl, option parsing, geometry, schematic writer, size file reader, one file per primitive |
| designs/ | design scripts (primitives.tcl draws the primitive variants, spst.tcl the switch, lshift.tcl writes the driver's schematic), spst.sizes, the switch sizes that make sizing writes, and lshift.sizes, the driver's sizes chosen by the driver study |
| sizing/ | the sizing study in Python (`make sizing`), and devices.csv, the device table it generates |
| flow/ | Magic batch runner, the KLayout layer step, make pex (pex.py, spiral_pex.py, spst_pex.py), the spiral LEF writer, set-up and stage timing |
| models/ | spiral.lib, the lumped model of the spiral as the kit's inductor3, and the fit of its skin-effect ladder |
| benches/ | ngspice decks and their post-processing |
| signoff/ | configurations, the locked limits copied unchanged, pending |
| checks/ | the project's own layout checks (guard_ring.py, resistor_layers.py) |
| build/pex/ | the project's own extracted netlists, written by make pex (not committed) |
| doc/ | design_review.rst, sizing.md and the study's plots, shunt_layout.md, passives.md, spiral_model.md, spst_layout.md with the switch's picture (`make layout-image`) |
| tests/ | own tests for pytest with their set-up in conftest.py, inputs in tests/cases, planted faults in tests/faults, listed misses in tests/misses |

Magic writes rppd and rhigh without EXTBlock and rhigh without nSD. `flow/gds_layers.py` adds both from the resistor bodies of each cell's .mag view, grown by 0.18 um. For a cell whose .mag view draws the inductor marker, it also adds what the kit's LVS deck looks for: an IND pin (27/2) on each port label a, b and ct, the names LA, LB and LC (27/25) where the pins cross into the marker, and the text inductor3 (63/0) inside the marker. Magic's LEF writer follows connectivity, and the winding joins all three ports in metal, so `flow/spiral_lef.py` writes the LEF of a spiral with one pin for each port and the rest of its metal as obstruction.

## Extracted netlist

Magic extracts no junction of the isolation well, so its netlist lets the p-well float at RF, while in silicon the p-well is tied through the p-well to buried-layer junction, the buried-layer to substrate junction and the substrate. The shunt cells are therefore signed off on the project's own extracted netlist (`extracted` in signoff/primitives.toml). `make pex` writes it to build/pex/CELL.spice for every shunt cell:

- Magic's extraction with wire resistance comes from `signoff extract` with the `extracted` entry taken away (`-D extracted=`).
- `flow/pex.py` finds every isolation well of the cell's GDS with klayout.db: an island of NWell and nBuLay whose NWell ring holds one pocket of p-well, wholly over nBuLay and free of NWell. It takes the net of the p-well from the Metal1 label of the top cell on its p+ tap, and the net of the isolation well from the one on its n+ tap. An NWell that joins the ring belongs to the same n-region, so its area counts in the junction to the substrate.
- For each well it adds the kit's dpwdnw and ddnwpsub junctions as capacitors, from the measured areas and perimeters and the capacitance cards of the kit's diode library. The isolation well sits at vdd and the p-well and substrate at 0 V, so both junctions are reverse biased by vdd. The corner with the lowest vdd (ss_hot, 2.97 V) gives the largest capacitance and is used, and the file says so.
- The substrate node of Magic's netlist (untied_substrate) returns to the ground port through the spreading resistance of the buried-layer footprint at the kit's 50 ohm cm, in place of Magic's ties of that node to node 0 or to the ground port.
- Every extracted metal resistor gets `tc1` of the metal: 3400 ppm/K for Metal1, 3500 for Metal2 to Metal5, 3700 for TopMetal1 and 3800 for TopMetal2 (process specification, section 2.13), from 27 C. Magic's resistor network mixes layers, so every resistor of a cell takes the largest coefficient among the metals the cell draws. The process specification gives no coefficient for contacts and vias, and they take the same one.

`make pex` stops with a message, and leaves no netlist for the cell, when an isolation well can't be measured (no pocket or two, a pocket not wholly over nBuLay or holding NWell, a tap without a Metal1 label in the top cell, labels of two nets on one tap), when the netlist has no substrate node or a resistor from it to another net, when a corner has no positive finite vdd, and when a GDS, netlist or limits file is missing or unreadable. The netlist may hold only X device cards and R and C cards of the form NAME A B VALUE, as Magic writes them. A cell without nBuLay gets no junction. The labels of a subcell are not read, so a block that places the shunt as a subcell must label its wells in the top cell.

tests/test_pex.py compares the capacitors with an ngspice AC run of the kit's own dpwdnw and ddnwpsub at the same area, perimeter and bias (within 5 %), and holds a 1 ohm Metal2 strap at 125 C to the hand value of 1.343 ohm.

Limits of the netlist:

- The junctions are fixed capacitors at the models' 27 C. In ngspice AC runs of the kit's diodes on the shunt300 well at 2.97 V, dpwdnw is 1.3 % higher at 125 C than at 27 C, and ddnwpsub is 17 % lower.
- Parallel fingers are not merged. With wire resistance every finger has its own nodes, so nothing in the shunt cells is parallel.
- Metal resistance is Magic's typical value at every corner. The kit's metal sheet corners are not applied.

### Spirals

The kit has no inductor model, and Magic extracts an inductor only as a device cell, so a spiral is signed off on the project's own netlist too. signoff runs the kit's KLayout LVS deck on the GDS after the layer step, which finds inductor3 from the marker, its pins and its name. `make pex` writes build/pex/CELL.spice for each spiral cell with `flow/spiral_pex.py`:

- Magic extracts a ports-only abstract of the cell, marked as a device cell, inside a wrapper with metal on each port, and the instance must come out on three distinct nets named a, b and ct. The winding joins all three ports in metal, so Magic can't take the real cell as a device.
- The Greenhouse sum of the segments read from the GDS (sizing/greenhouse.py) gives the self inductance of each half and the mutual between them, and the DC resistance of each half at 27 C.
- Magic extracts the winding's metal alone, read back from the GDS as one net, for its capacitance to substrate, and the TopMetal2 pieces alone for the capacitance between turns. Half of the latter goes across each half of the model (cp).
- The substrate resistance is the spreading resistance of the marker's footprint at 50 ohm cm (RSBLK).
- The netlist holds `inductor3` with the schematic's w, s, d and nr_r and the model values, and the capacitance to substrate as explicit capacitors (a quarter at a and b, half at ct), each through its share of the substrate resistance with the silicon's own capacitance beside it. signoff's pex check wants at least half of Magic's capacitance as capacitors in the netlist, so the instance gets cs=0.

make pex stops with a message, and leaves no netlist, when the instance comes out on fewer than three nets or on other names, when a port label is missing or given twice, when Magic's netlists are not what the steps expect, and when the Greenhouse sum can't be computed. doc/spiral_model.md gives the model and its constants. No field solver is installed, so every figure of the spiral is an estimate of this lumped model.

### The switch

gintar_spst holds the spiral, so it too is signed off on the project's own netlist, and signoff runs the kit's KLayout LVS deck on its GDS after the layer step, which marks the spiral subcell as the kit's deck expects. `make pex` writes build/pex/gintar_spst.spice with `flow/spst_pex.py`:

- The spiral subcell gets its own run of flow/spiral_pex.py (probe, drawing check, Greenhouse sum, capacitance), from the switch's GDS and the subcell's schematic. Its w, s, d and nr_r must equal those of the switch's schematic.
- Magic extracts the switch with wire resistance from copies of the .mag views, in which the spiral subcell is replaced by its ports-only abstract, flattened with the top cell's labels only. Its hierarchical resistance extraction would leave out the vias that the top cell stacks on a subcell's buses, and the junction areas of every device instance but the first. A first pass reads which top-cell labels share a net, and one label of each net is made a port of the copy, so that the resistance network keeps a node there. Magic's extresist crashes on two ports of one net, which a short in the layout can make.
- Magic gives every rhigh body a node that only capacitors touch, which leaves ngspice's operating point singular. Such nodes go with their capacitors: the kit's rhigh model carries the body's capacitance to its bulk pin, and the bodies' coupling to other nets is a few fF (2.15 fF in gintar_spst). make pex stops when these nodes couple more than 10 fF to other nets.
- The spiral goes back in as `XL1 a c b 0 inductor3` with the model values of its extraction and cs=0, on the nets of the top-cell labels a, c and b (on another net when a layout fault joins them). Its substrate pin sits on node 0, as in the schematic, because the substrate resistance would merge the substrate into vss when signoff reduces the wiring. The spiral's capacitance to substrate goes on a, c and b as explicit capacitors through its shares of the substrate resistance to vss.
- The lead's inductance is the bar formula (sizing/partial.py) of the piece of Metal4 and Metal5 through the label c. It runs from the piece's lowest point, at M2's drain, up as far as the piece stays as wide as at the label, so that a narrower stub past the pad is not counted, at the width of its narrowest section, with Metal4 and Metal5 together as its thickness. The return of the lead's current is not counted (a listed miss).
- `flow/pex.py` then adds the junctions of the three isolation wells from their labels, the metal coefficient and the substrate resistance, as for the shunt cells.

make pex stops with a message when the top cell lacks a port or line label, when the flattened copy loses one, when the view uses no spiral or two, when more or fewer than one piece of Metal4 and Metal5 runs through the label c, and on any failure of the spiral's own steps. rhigh with bends comes out of Magic with its whole length and no b, about 2 % more than the kit's formula for the same body. `make pex-tests` (part of `make test`) compares the extracted switch's insertion loss and isolation at ss_hot from signoff's sparams bench with a second simulation of the same netlist by the sizing study's own AC path (tests/pex_crosscheck.py), within 0.2 dB.

## Sizing study

`make sizing` runs the sizing study of the switch (`build/venv/bin/python -m sizing`), which doc/sizing.md describes with its figures. It characterises sg13_hv_nmos at three corners into sizing/devices.csv, redoes the stage-count and coupling sweeps of the E-band switch paper on ideal networks and compares each with an ngspice run of the same network, then chooses the device width, the spiral, the DC blocks, the gate bypass and the line bias divider on a schematic with kit devices. It writes designs/spst.sizes, which `gintar::read_sizes` and `sizing.sizes.read` read alike: one `name value` pair a line, where a value is a decimal number or a word that starts with a letter, and `#` starts a comment line. The study took about 12 minutes on 8 cores and is not part of `make test`. The own tests hold its measurement code, the ideal-network agreement within 0.1 dB and the size file readers. tests/slow_sizing_p1db.py compares P1dB at ff_hot from 25 ns and 1 us windows at all eight powers and takes about 15 minutes, so it runs by hand (on 2026-12-23 it gave 23.891 and 23.893 dBm).

## Driver study

`make driver-study` (`build/venv/bin/python -m sizing.driver`) drives the switch's kit-device schematic from the sizing study with each supply form of the driver at every locked corner and prints the tables of doc/driver.md: the levels of ctl, ctl_b and the rail, isolation and loss with the driver's own levels, the static current, the trip points of a DC sweep of the input, the largest |Vgs|, |Vgd| and |Vds| of every device of both blocks at 12 dBm in both states and through both edges, the conducting Vds, the conduction margin and forward bias of the off devices, the switching times and port steps, and the power-up figures. Each measurement that fails is printed as failed with its reason, never as a figure. The driver's netlist is written by the Tcl package itself, run in tclsh, so the study simulates the same subcircuit that `make gds` writes. The switching times and the power-up figures are taken by the functions of benches/switching_figures.py and benches/powerup_figures.py. The whole study took 28 minutes on 8 cores and is not part of `make test`. The own tests hold the schematic writer, the study's measurements, a switching time against a hand calculation from the gate feed's time constant and the static current against a second simulation of each device alone (tests/test_driver_study.py, tests/test_driver_hand.py), and the cases of the driver's review (tests/test_driver_review.py, listed misses).

## Guard ring check

Extraction cannot see a missing guard ring or buried layer, so LVS passes a shunt device that has lost either. `checks/guard_ring.py` covers this. It reads a GDS and the names of the cells to check, flattens each cell, and finds every sg13_hv_nmos device as an n-type Activ island with a gate (Activ under GatPoly inside ThickGateOx, outside pSD). Each device must pass every rule below, and a cell without a device fails. `make checks` runs it on every shunt cell and on gintar_spst after `make gds`, and `make test` fails when it fails. In `signoff run signoff/spst.toml` it is the command bench guard (`--figure --extracted`), which prints `guard.findings` and `guard.devices`. With `--extracted` the number of devices found must equal the number of isolated p-wells of sg13_hv_nmos in that netlist (bulk nets, with nodes joined by wiring resistors counted once), or the check adds a finding. The project rows guard_ring and guarded_devices hold the findings at zero and the devices at three.

| rule | requires | limit |
|---|---|---|
| device.pwell | the device's Activ lies off NWell | |
| pring.closed | a ring of p+ Activ (Activ and pSD, less GatPoly) with the device inside one of its holes | |
| pring.pwell | that ring lies in the device's own p-well | |
| nmosi.d | NWell and nBuLay overlap in a closed ring around the device and its p+ ring | 0.62 um wide (nmosi.d) |
| nring.closed | a ring of n+ Activ (Activ outside pSD, nSD:block and GatPoly) around the p+ ring | |
| nring.nwell | that ring lies on NWell joined to the NWell-nBuLay ring through NWell or nBuLay | |
| pring.width, nring.width | each ring wide enough to hold a contact | 0.30 um (Cnt.a + 2 x Cnt.c) |
| pring.contact, nring.contact | Cont lying wholly on the ring, and no part of the ring farther than 6 um from one | LU.d1, LU.d |
| nbl.cover | nBuLay under the whole device, both rings and the whole p-well inside the NWell-nBuLay ring | |
| nmosi.b | nBuLay encloses every Activ in that p-well | 1.24 um (nmosi.b) |

nBuLay is the drawn layer plus the layer that the process generates under NWell wider than 3 um, less nBuLay:block, as the kit's DRC deck derives them (NWell shrunk by 1.5 um and grown by 0.5 um). A ring counts as closed only when its merged polygon has a hole that holds what it surrounds, so a cut of one grid step opens it. Where several closed rings qualify, the innermost one that passes is taken. A failure line names the cell, the rule and the place in um, and the place of an open ring is the gap that closing it fills. The check exits with 1 on a finding and with 2 when the file, a named cell or the layout can't be read, or when a cell lies so close to the edge of the 32-bit coordinate range that sizing it would overflow. The limits stand in one table at the top of the check.

In `make checks` on the drawn shunt cells the check reports rings of 0.50 um, an NWell-nBuLay ring of 1.74 um and an nBuLay enclosure of 2.36 um. These are the drawing's values: 2 x 0.62 + 0.5 um of NWell across the n+ ring, and 0.62 + 1.74 um from the p+ ring to the outer edge of the NWell ring, where nBuLay ends.

The check does not cover these points:

- Metal1 is not read. Whether the rings are wired to the right nets is left to LVS (ports bulk and well), and Cnt.h to the kit's DRC.
- The spacing rules of the rings (nmosi.c, NW.e1, NW.f1) are left to the kit's DRC in signoff.
- The reach of a Cont is measured as a square around it, so along a diagonal a point up to 8.5 um away passes.
- An NWell ring of exactly 3.0 um generates no nBuLay in the deck's derivation, while the layout rules (section 4.2) say NWell of 3.0 um or more does. The check follows the deck, so such a ring fails when it depends on that nBuLay.
- Widths and enclosures over 100 um are printed as "over 100".

## Resistor layer check

Magic's GDS of an rhigh body lacks nSD and EXTBlock, which `flow/gds_layers.py` adds. Without nSD the body is rppd in silicon (about 260 instead of 1,360 ohm per square), while DRC still passes. `checks/resistor_layers.py` reads every drawn cell's .mag view (subcells included), its schematic and its final GDS, and reports a fault when

- nSD, pSD or EXTBlock encloses an rhigh body by less than 0.18 um (Rhi.c, Rhi.e), or SalBlock or the resistor marker RES (128/0) leaves part of it bare,
- a body lies under a layer for which the kit's KLayout LVS deck drops a poly resistor: Activ, Activ:mask, PWell:block, nSD:block, nBuLay, ThickGateOx, TRANS, EmWind, EmWiHV, Recog:diode, Recog:esd, IND, IND:pin or Substrate,
- the number of bodies differs from the number of rhigh resistors in the schematic (through its subcircuits, included files and .lib sections, times m), or
- an extracted netlist given with `--extracted` holds another number of rhigh devices (X cards, or R cards as the kit's deck writes them) for that cell than the cell has bodies.

Bodies that meet only at a corner count as two, as Magic extracts them. `make resistor-layers` runs the check on every GDS in build/gds (or on `LAYER_GDS`) and exits with 1 on a fault. signoff/spst.toml runs it on the switch's final GDS with its extracted netlist as the bench layers. In `signoff run` it is the command bench layers, which prints the number of faults as `layers.faults`, and the project row resistor_layers holds that at zero. The bench also passes signoff's extracted netlist of rbias_line, so the rhigh devices read back from the final GDS are counted too. The check exits with 2 when a file is missing or unreadable, a schematic lacks the cell's subcircuit, a subcell is arrayed or a body has a slanted edge. It reads the drawn nBuLay only, not the nBuLay that the process derives from wide NWell.

## Sign-off configurations

| configuration | cells | state |
|---|---|---|
| signoff/primitives.toml | the shunt, bias resistor, capacitor and spiral variants below | drc, lvs, pex with wire resistance, lef, spec, faults (p+ ring opened, buried layer removed, nSD left off an rhigh body) |
| signoff/spst.toml | gintar_spst (drawn), gintar_lshift (not drawn) | drc, lvs with the kit's deck, pex, lef, the S-parameter rows at every corner and over 30 mismatch samples, core area, the project rows divider_current, guard_ring, guarded_devices and resistor_layers, faults (shared width halved, centre tap lead opened, line bias resistor shorted, two entries each for the last two); the switching, quiescent and powerup benches run on the schematic with `signoff sim --schematic` until the driver is drawn, and the p1db and linebias rows wait for their benches |

The variants drawn by designs/primitives.tcl:

| cell | options | why |
|---|---|---|
| sw2 | -w 40 -nf 10 | the package's example call |
| shunt300 | -w 10 -nf 30 | the switch's first device size (300 um), `[vars] shunt` |
| shunt_min | -w 0.3 -nf 1 | smallest finger, single finger |
| shunt_long | -w 1 -nf 3 -l 10 | longest gate, odd finger count |
| shunt_many | -w 0.5 -nf 100 | most fingers |
| rb | -kohm 14 | the package's example call |
| rbias_gate | -kohm 2 | gate feed of the switch |
| rbias_well | -kohm 10 | p-well and isolation-well feeds |
| rbias_line | -kohm 440 | line bias resistor of the divider (rbias), `[vars] rbias` |
| rbias_min | -w 10 -kohm 0.0846 | least value the proc accepts |
| rbias_max | -kohm 2000 | greatest value the proc accepts |
| rbias_narrow | -w 0.5 -l 0.5 | smallest body |
| cin | -w 40 -l 40 | the package's example call |
| cblock_dc | -w 51.59 -l 51.59 | 4 pF DC block of the switch, `[vars] cblock` |
| cblock_bypass | -w 25.77 -l 25.77 | 1 pF gate bypass |
| cblock_min | -w 1.14 -l 1.145 | smallest plate (MIM.a, MIM.f) |
| cblock_max | -w 75 -l 75 | largest plate (MIM.g) |
| lc | -turns 3 -od 160 -width 8 -tap center | the package's example call |
| spiral_sw | -turns 2 -od 250 -width 12 -space 20, read from designs/spst.sizes | the switch's spiral, chosen by make sizing, `[vars] spiral` |

benches/shunt.sp measures shunt300. It prints Ron from the operating point at full gate drive, and Coff from the imaginary part of the drain admittance at 5.5 GHz with the gate at RF ground, the p-well floated through 10 kohm and the drain at vdd. The extracted netlist carries wire resistance (`parasitics = "rc"`), so the straps and buses are part of Ron.

The shunt cells are signed off on make pex's netlist, the bias resistors and capacitors on signoff's own extraction, which has nothing that make pex would add. benches/rbias.sp puts vdd across every rbias variant and prints its DC resistance and its distance from the value asked for. benches/cblock.sp drives every cblock variant's top plate with 1 V AC at 5.5 GHz over vdd of bias and reads the current that leaves the bottom plate, so the plates' capacitance to the substrate is not counted. It prints the series capacitance and its distance from the plate's value. The stretch rows rbias_error and cblock_error judge rbias_line and cblock_dc, and every other variant's figures are printed beside them. doc/passives.md gives them per corner.

benches/sparams.sp measures gintar_spst with 50 ohm ports, one instance in the pass state (ctl at 0 V, ctl_b at vdd) and one in the block state, both fed from sources until the driver exists. An AC sweep of 29 points from 5.15 to 5.85 GHz drives the input ports, and a second one drives the pass instance's output. benches/sparams_figures.py prints the worst over the band: il_db (largest -20 log|S21| in the pass state), iso_db (smallest in the block state), s11_db and s22_db (largest 20 log|S11| and |S22| in the pass state), the frequency of each, and divider_ua, the current that the pass instance draws from its ctl_b source at the operating point. It fails on a log with a missing, repeated, unparsed or out-of-range line, a sweep off its grid, or an ngspice error. doc/spst_layout.md gives the switch's figures per corner beside those of the schematic.

The spirals are signed off on make pex's netlist. benches/spiral.sp measures spiral_sw and lc at 5.5 GHz: the inductance of the whole winding between its ends with the centre tap open, driven in antiphase (l_nh), the halves as a two-port on the grounded centre tap (lh_nh, k), Q and the resistance of the whole winding (q, r_ohm), and the DC resistance with vdd across it (r_dc_ohm). It runs the whole winding again at 27 and 125 C with the corner's metal (q_27, q_125). The figures of lc carry the prefix lc_. The stretch row spiral_q judges spiral_sw. doc/spiral_model.md gives the model and the figures per corner.

benches/switching.sp drives gintar_spst through gintar_lshift from a logic edge at 5 ns with a 5.5 GHz carrier at 12 dBm, in four transients: the pass and block states held from their own operating points, then one edge each way. benches/switching_figures.py prints t_pass_ns and t_block_ns (from the input's crossing of vddl/2 to 90 % of the envelope's change, the envelope being the carrier's component over a sliding window of one period, with the final envelope from the steady run of the new state), the largest step of the one-period mean at each port, each device's peak Vds while its drain current exceeds 1 % of its largest value, and the two envelopes. It refuses a run coarser than 40 points a carrier period, an input that crosses more than once, an edge that moves no RF and an envelope that never reaches its 90 % level. The drain currents are device probes, which exist on the schematic only, so the bench stops at its probe check on make pex's netlist. benches/quiescent.sp prints the driver's static current alone, outputs unloaded, input low and high (idd_na, the larger), and the switch's own ctl_b current in the pass state (ctlb_ua). benches/powerup.sp ramps vdd to 3.63 V in 1 us with the input high at every corner's process and temperature, and prints the peaks of the rail and ctl, their time above 3.2 V in a 20 us run, and the operating point at 3.63 V where they come to rest. doc/driver.md gives the figures.
