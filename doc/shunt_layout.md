# Shunt device layout

The shunt primitive holds its Ron times Coff row on the project's own extracted netlist (make pex), which carries Magic's wire resistance and capacitance, the isolation-well junctions and the metal temperature coefficients. On that netlist the layout of issue 8 gave 1027.9 fs at ss_hot, against the limit of 1000 fs and the goal of 900 fs. The device alone, with its junctions but without wiring, gives 606.5 fs. This note records the layouts we tried on shunt300 (30 fingers of 10 um, l = 0.45 um), so that the next device size can start from the best one.

## Chosen layout

- Source regions are 0.60 um long and drain regions 0.38 um, the least that holds a contact row. A longer source region moves the source Metal1 away from the drain Metal1 and adds junction area only on the grounded side.
- Finger Metal1 is narrow, 0.16 um on the sources and 0.20 um on the drains, and widens to 0.26 um only where it carries Via1.
- A source finger takes Via1 and Metal2 over its lower 40 % and drops to the source bus under the gate bar. A drain finger takes Via1 and Metal2 over its upper 30 % and rises to the drain bus. Drain and source Metal2 therefore never run side by side over the device.
- The drain bus is Metal3 alone, 2 um wide, over a 1 um Metal2 pad with a Via2 array at each drain finger. The source bus stays on Metal2 and Metal3, 5 um wide.

The extracted capacitance that loads the line fell from 39.6 to 29.5 fF. The signoff run of the CI gives:

| corner | Ron (ohm) | Coff (fF) | Ron x Coff (fs) |
|---|---|---|---|
| tt | 5.264 | 107.51 | 565.9 |
| ss_hot | 8.064 | 110.88 | 894.1 |
| ff_cold | 3.804 | 104.03 | 395.7 |

ss_hot holds the 900 fs goal with 0.7 % to spare. The cell is 35.72 x 19.90 um (710.8 um2).

## What is left

The same bench on the same netlist with parts taken out shows where the rest comes from at ss_hot:

| netlist | Ron (ohm) | Coff (fF) | Ron x Coff (fs) |
|---|---|---|---|
| device and junctions, no wiring | 7.247 | 83.69 | 606.5 |
| wire resistance only | 8.064 | 82.25 | 663.2 |
| wire capacitance only | 7.247 | 112.95 | 818.5 |
| whole netlist without the junction capacitors | 8.064 | 107.89 | 870.0 |
| whole netlist | 8.064 | 110.88 | 894.1 |

- Wiring adds 0.82 ohm (0.51 ohm on the line side, 0.31 ohm on the ground side) and 27 fF.
- Of the extracted capacitance, 16.2 fF lies between line and gnd and comes mostly from the Metal1 of neighbouring fingers. A further 7.4 fF lies between gate and line, mostly poly beside the drain Metal1. These two set the floor of this style of layout.

| extracted capacitance (fF) | issue 8 layout | chosen layout |
|---|---|---|
| line to gnd | 20.74 | 16.21 |
| gate to line | 9.71 | 7.36 |
| line to bulk | 2.67 | 2.68 |
| line to well | 2.88 | 1.71 |
| line to substrate | 3.57 | 1.55 |

## Layouts tried

Each row was drawn in a scratch copy of the package, run through make gds, `signoff extract` and flow/pex.py, and measured with benches/shunt.sp at tt and ss_hot (2026-12-23). The scratch knobs are not in the repository. Rows build on the row named in the second column.

| row | from | change | tt (fs) | ss_hot (fs) | area (um2) |
|---|---|---|---|---|---|
| A | | issue 8 layout: drain Metal1 0.26 um with Metal2 over the whole finger, one Via1 per source finger, both buses Metal2 and Metal3, 5 um | 658.3 | 1027.9 | 706.5 |
| B1 | A | source Via1 and Metal2 over the lower 1 um | 632.7 | 993.8 | 706.5 |
| B2 | A | the same over 2 um | 622.3 | 981.1 | 706.5 |
| B4 | A | the same over 4 um | 636.3 | 1003.6 | 706.5 |
| B10 | A | the same over the whole finger | 698.3 | 1098.6 | 706.5 |
| C4 | B2 | drain Via1 and Metal2 over the upper 4 um only | 584.2 | 923.2 | 706.5 |
| C2 | B2 | the same over 2 um | 584.4 | 922.8 | 706.5 |
| C1 | B2 | the same over 1 um | 601.6 | 946.2 | 706.5 |
| D | C2 | drain bus 2 um wide | 581.4 | 916.8 | 640.8 |
| E1 | D | drain bus on Metal3 alone, one Via2 per drain finger | 626.0 | 976.0 | 640.8 |
| E2 | D | the same with a 1 um column of Via2 | 597.7 | 937.3 | 640.8 |
| F20 | D | finger Metal1 0.20 um except at Via1 | 575.1 | 907.0 | 640.8 |
| F16 | D | the same at 0.16 um | 577.1 | 909.8 | 640.8 |
| G60 | F20 | source regions 0.60 um | 572.5 | 903.6 | 710.8 |
| G80 | F20 | source regions 0.80 um | 572.7 | 904.4 | 774.5 |
| G120 | F20 | source regions 1.20 um | 577.4 | 912.3 | 901.9 |
| H | G60 | source Via1 over 4 um, drain over 3 um, the best of 48 combinations | 568.6 | 898.9 | 710.8 |
| I6 | H | drain bus on Metal3 over 0.6 um Metal2 pads with Via2 arrays | 570.3 | 899.8 | 710.8 |
| I10 | H | the same with 1.0 um pads | 567.0 | 895.8 | 710.8 |
| I12 | H | the same with 1.2 um pads | 566.4 | 895.2 | 710.8 |
| J | I10 | source Metal1 0.16 um, drain 0.20 um (chosen) | 566.2 | 894.5 | 710.8 |
| P8 | J | gate bar of 0.5 um poly alone, contacted at both ends; source Metal1 of 0.20 um carried over it to a 0.8 um Metal1 strip with Via1 to the source bus | 619.2 | 970.6 | 744.6 |
| P16 | P8 | the same with a 1.6 um strip | 573.7 | 907.4 | 744.6 |
| P24 | P8 | the same with a 2.4 um strip | 571.4 | 904.3 | 744.6 |
| K5 | C2 | 60 fingers of 5 um, source and drain Via1 over 1 um | 619.6 | 977.6 | 850.8 |
| K15 | C2 | 20 fingers of 15 um, source and drain Via1 over 3 um | 573.6 | 901.6 | 595.1 |

- The 48 combinations of row H were source Via1 over 2, 3 or 4 um, drain Via1 over 2 or 3 um, source regions of 0.60 or 0.80 um, finger Metal1 of 0.20 or 0.16 um and a drain bus of 2 or 3 um. All of them fell between 898.9 and 913 fs.
- Drain Via1 placed past the end of the active area, with the drain Metal1 carried over the poly end caps, was also tried. Magic then found 15 devices for 30 gates and LVS failed, so it was not pursued.
- Row J differs from the committed cell by 0.4 fs because the committed code rounds the via spans to the grid.
- Rows P8 to P24 take the source Via1 off the device. The Via1 array under the source strip then carries the whole source current, and Ron at ss_hot rose from 8.06 to 8.76 ohm with the 0.8 um strip. A taller strip wins most of it back but enlarges the p-well, and no strip beat row J.
- Every variant ends near 895 fs at ss_hot. The floor is set by the Metal1 of neighbouring fingers and by the poly beside the drain Metal1, which no change of strap layers removes.

## Other variants

The cells sw2, shunt_min, shunt_long and shunt_many use the same code. Every one is clean in the kit's DRC and matches in LVS in the same signoff run.

| cell | fingers | area (um2) |
|---|---|---|
| sw2 | 10 of 40 um | 872.5 |
| shunt300 | 30 of 10 um | 710.8 |
| shunt_min | 1 of 0.3 um | 62.8 |
| shunt_long | 3 of 1 um, l = 10 um | 319.6 |
| shunt_many | 100 of 0.5 um | 783.7 |
