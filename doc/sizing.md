# Sizing study

The switch is three isolated sg13_hv_nmos shunt devices on an artificial line made of the two coupled halves of one symmetric spiral, with DC blocks at both ports and the line biased from ctl_b through a divider of two rhigh resistors (the architecture, section Switch). This note redoes the analysis of the E-band switch paper (section II.A, equations (1) to (3), figures 2 and 4) at 5.5 GHz, chooses the sizes on a schematic with kit devices and a spiral that gintar::spiral can draw, and gives the figures of that choice at every locked corner. `make sizing` runs the whole study (`build/venv/bin/python -m sizing`) and rewrites designs/spst.sizes, which the Tcl package (`gintar::read_sizes`) and sizing/ read alike. Every figure below comes from that command, run on 2026-12-23 (results in build/sizing/study/results.json and report.md), unless its line names another command. The run took 778 s, about 13 minutes, on 8 cores, with up to six ngspice processes at a time and one thread each.

## Chosen sizes

| name | value | meaning |
|---|---|---|
| device_finger_um | 10 | finger width of each shunt device, um |
| device_fingers | 44 | fingers of each shunt device |
| device_length_um | 0.45 | gate length, um |
| spiral_half_nh | 0.464526 | self inductance of each spiral half, nH (Greenhouse sum) |
| spiral_k | 0.359618 | coupling between the halves (Greenhouse sum) |
| spiral_rdc_ohm | 0.736312 | DC resistance of each half at 27 C and typical sheet resistance, ohm |
| spiral_turns | 2 | turns |
| spiral_outer_um | 250 | outer diameter, um |
| spiral_width_um | 12 | trace width, um |
| spiral_space_um | 20 | trace spacing, um |
| lead_nh | 0.15 | centre tap lead, nH (partial self inductance of the drawn run) |
| block_pf | 4 | each DC block, pF |
| gate_bypass_pf | 1 | gate to vss bypass of each device, pF |
| ctlb_bypass_pf | 2 | ctl_b node to vss bypass, pF |
| gate_feed_kohm | 2 | gate feed from ctl, kohm |
| pwell_feed_kohm | 10 | p-well feed to vss, kohm |
| nwell_feed_kohm | 10 | isolation-well feed to vdd, kohm |
| rbias_kohm | 520 | line bias resistor from ctl_b, kohm |
| rdown_kohm | 520 | line bias resistor to vss, kohm |
| strap_ohm | 1 | ground return of each device at 27 C, ohm |
| strap_ph | 49.7 | ground return of each device, pH (estimate) |

The device is 440 um in 44 fingers of 10 um at l = 0.45 um. The spiral has 2 turns, 250 um across, 12 um wide with 20 um spacing and a 162 um inner diameter. Each half is 0.4645 nH with k = 0.360 and 0.736 ohm at DC, and the whole winding is 1.263 nH between its ends. All three spiral figures are the Greenhouse sum of the drawn segments, read from gintar/spiral_table.tsv. The centre tap lead is 0.15 nH, which gintar::spst draws as a straight run of 188.8 um on Metal4 and Metal5. The divider is 1040 kohm in all, with a ratio a = rdown / (rbias + rdown) = 0.50.

## Devices

sizing/device.py runs the kit model of sg13_hv_nmos (l = 0.45 um, 10 um fingers, 50 to 600 um) at tt, ss_hot and ff_cold and writes sizing/devices.csv, which is committed with its generator. Ron is taken at Vgs = vdd with 10 mV on the drain. Roff and Coff are the real and imaginary parts of the drain admittance at 5.5 GHz with the gate at 0 V, the p-well floated through 10 kohm and the drain at half of vdd, near the line's pass-state bias (the divider below settles at half of vdd, and the schematic runs use the real bias).

| corner | Ron at 300 um (ohm) | Roff at 300 um (ohm) | Coff at 300 um (fF) |
|---|---|---|---|
| tt | 4.656 | 2415 | 95.91 |
| ss_hot | 7.247 | 2273 | 98.63 |
| ff_cold | 3.338 | 2552 | 93.36 |

Ron at tt agrees with a separate plain deck within 0.01 %, and Coff and Roff with a transient read by Fourier over 22 periods within 0.01 % (tests/test_sizing_physics.py). Coff and Roff step between odd and even finger counts because the kit model shares the source and drain areas differently, so the study uses even counts only.

## Stage count (figure 2 redone)

![Insertion loss and isolation for n = 1 to 4](sizing_stages.png)

The network is n equal shunt devices with n - 1 ideal series inductors between them and 50 ohm ports, as an ABCD cascade in scikit-rf (sizing/network.py). For each n and each device width, the section inductance is the one with the least worst pass-state |S11| over 5.15 to 5.85 GHz at tt. Loss rises with width, so the width chosen for n is the smallest whose matched network gives 35 dB of isolation at 5.5 GHz at ss_hot with |S11| at -15 dB or better. The curves are at tt.

| n | width (um) | section (nH) | line (nH) | worst S11 (dB) | IL worst (dB) | isolation tt (dB) | isolation ss_hot (dB) |
|---|---|---|---|---|---|---|---|
| 1 | 600 (widest, short of 35 dB) | 0.0000 | 0.0000 | -16.07 | 0.346 | 21.39 | 17.95 |
| 2 | 580 | 0.7978 | 0.7978 | -27.18 | 0.462 | 42.44 | 35.34 |
| 3 | 380 | 0.4262 | 0.8524 | -28.37 | 0.381 | 44.09 | 35.17 |
| 4 | 300 | 0.3088 | 0.9265 | -29.04 | 0.350 | 45.30 | 35.80 |

One device cannot reach 35 dB even at 600 um, and two devices need 580 um each and lose the most. With lossless inductors three and four stages come out close (0.38 and 0.35 dB). The paper found four stages worse once its lines carried their own loss, and here each extra section would be one more inductor with its series resistance. We take n = 3, as the paper does, because one spiral with a centre tap gives both inductors of three stages.

## Coupling (figure 4 redone)

![Insertion loss and isolation against k](sizing_coupling.png)

The hybrid network puts M1 and M3 at the ends of the spiral and M2 at its centre tap, with the two halves coupled by k. For each k the self inductance of each half is set so that the centre frequency stays at 5.5 GHz. The centre frequency is the lowest frequency at which the pass-state network with Roff left open is exactly matched, that is where Im(B/Z0 - C Z0) of its ABCD matrix turns positive. It falls monotonically as the inductance rises, so each k has exactly one inductance. The least |S11| with Roff in place lies near 6.7 GHz.

| k | L each half (nH) | M (nH) | centre (GHz) | least S11 (GHz) | worst S11 (dB) | IL worst (dB) | isolation 5.5 GHz (dB) |
|---|---|---|---|---|---|---|---|
| 0.0 | 0.4220 | 0.0000 | 5.500 | 6.820 | -28.35 | 0.380 | 43.95 |
| 0.1 | 0.3829 | 0.0383 | 5.500 | 6.780 | -28.37 | 0.379 | 42.35 |
| 0.2 | 0.3505 | 0.0701 | 5.500 | 6.750 | -28.39 | 0.378 | 40.41 |
| 0.3 | 0.3231 | 0.0969 | 5.500 | 6.725 | -28.41 | 0.377 | 38.60 |
| 0.4 | 0.2997 | 0.1199 | 5.500 | 6.705 | -28.42 | 0.376 | 37.07 |
| 0.5 | 0.2795 | 0.1398 | 5.500 | 6.690 | -28.43 | 0.376 | 35.82 |
| 0.6 | 0.2618 | 0.1571 | 5.500 | 6.675 | -28.45 | 0.375 | 34.81 |

With lossless inductors, coupling lowers the insertion loss by only 0.005 dB and costs isolation (44.0 dB at k = 0 against 34.8 dB at 0.6 at 5.5 GHz). The gain the paper reports comes from the smaller spiral that coupling allows. In a drawn symmetric spiral k is not free, because the two halves interleave and their coupling follows from the geometry. On the schematic below the inductance and k therefore come together from a drawable geometry, and the spiral is chosen with the device width.

## Python against ngspice

sizing/ideal_spice.py writes every network of both sweeps as an ngspice deck of ideal R, L, K and C with 50 ohm ports, in both states, and sizing/agreement.py compares |S21| and |S11| at every frequency point with the Python figures. The coupled halves are a T network in Python (arms L + M, centre branch -M in series with M2) and two inductors with a K element in ngspice, so the comparison also checks that the T is exact.

Over 2,684 points (11 networks, two states, |S21| and |S11|, 61 frequencies from 4 to 7 GHz) the largest difference is 5e-8 dB, in the stage sweep at n = 4, pass state, |S11| at 6.65 GHz (-29.4066 dB on both sides). The limit is 0.1 dB. The worst point of each sweep, state and quantity is below (`build/venv/bin/python -m sizing.ideal sizing/devices.csv OUTDIR`, which runs the same networks as the first step of make sizing). Differences of 5e-8 dB are the print resolution of the ngspice output.

| sweep | state | quantity | worst network | at (GHz) | Python (dB) | ngspice (dB) | difference (dB) |
|---|---|---|---|---|---|---|---|
| coupling | block | s11_db | k0.1 | 6.900 | -1.1786 | -1.1786 | 4.99e-09 |
| coupling | block | s21_db | k0.2 | 5.300 | -40.0599 | -40.0599 | 4.99e-08 |
| coupling | pass | s11_db | k0.5 | 6.900 | -28.9856 | -28.9856 | 4.99e-08 |
| coupling | pass | s21_db | k0.5 | 5.050 | -0.3758 | -0.3758 | 5.00e-10 |
| stage | block | s11_db | n4 | 6.400 | -1.3688 | -1.3688 | 4.93e-09 |
| stage | block | s21_db | n2 | 4.200 | -40.1773 | -40.1773 | 4.93e-08 |
| stage | pass | s11_db | n4 | 6.650 | -29.4066 | -29.4066 | 5.00e-08 |
| stage | pass | s21_db | n3 | 6.300 | -0.3812 | -0.3812 | 4.98e-10 |

The test test_ideal_sweeps_agree (tests/test_sizing_agreement.py) repeats this comparison in CI. One point is held to a hand calculation of equation (2): two devices of 10 ohm side by side give |S21| = 2 / (2 + 50 x 2 / 10) = 1/6, or -15.563 dB, and both the closed form and the network code give that within 0.001 dB.

## Choice on the kit-device schematic

sizing/switch.py writes the switch with kit devices, which every figure from here on uses:

- sg13_hv_nmos for the three devices, rhigh for the gate feeds (2 kohm), the p-well and isolation-well feeds (10 kohm) and the divider, and cap_cmim for the DC blocks and the gate and ctl_b bypasses;
- the spiral as the kit's inductor3 with the project's lumped model (models/spiral.lib, included by every deck), given lh, k and rdc from the size file, the geometry as w, s, d and nr_r, and the centre tap lead as its lead parameter (the partial self inductance of a straight bar from sizing/partial.py);
- a separate ground return from each source with 1 ohm at 27 C, which follows the TopMetal1 coefficient of 3700 ppm/K (SG13G2 Process Specification Rev. 1.2, section 2.13), in series with 49.7 pH (the Metal2 source bus of the drawn cell and 50 um of TopMetal1 at the bus width);
- the isolation-well junctions of each device as capacitors: the p-well to buried layer junction (the kit's dpwdnw) and the buried layer to substrate junction (ddnwpsub), from the kit's diode parameters at the lowest reverse bias of the corners (2.97 V, where they are largest), on the wells of the shunt cell that gintar::shunt draws for the chosen size, measured in its GDS with klayout.db (sizing/junctions.py), and a substrate resistance R = rho / (4 a) of a disc of equal area with rho = 50 ohm cm (RSBLK, section 2.13).

The spiral model adds the skin effect, the TopMetal2 temperature coefficient and the metal corner to rdc, so the spiral's resistance follows each corner. At ss_hot it is 1.8 times its 27 C typical value. The capacitance of the winding to substrate is estimated from the geometry as 3.233 aF/um2 of metal plus 31.175 aF/um along every edge of the metal, which are the TopMetal2 area and fringe capacitances of the kit's Magic extraction rules. Magic shields the edges that face a turn 2 um away, so the estimate errs high on tight windings and is close on wide ones. For the drawn 3-turn, 160 um spiral (8 um wide, 2 um space) it gives 124 fF, where Magic's extraction with the same rules (make pex) gives 101 fF. The substrate resistance is that of a disc with the winding's footprint, 2 tan(22.5 deg) (od^2 - inner^2), at 50 ohm cm, and cp is 0. The chosen spiral gets 146 fF and 1.28 kohm (the estimate of sizing/switch.py applied to its table row).

For 44 fingers the drawn isolated p-well is 623.8 um2 with a perimeter of 118.3 um, and the buried layer 841.7 um2 (48.9 by 17.2 um) with 132.2 um. At 2.97 V this gives 375.0 fF from p-well to buried layer and 65.5 fF from buried layer to substrate, and the substrate resistance is 7.64 kohm. The ss and ff diode corners of the kit change only its Schottky diode, so the same values hold at every corner. Junctions of ddnwpsub at 125 C are about 17 % below these 27 C values, which errs on the side of more load.

The spiral candidates come from gintar/spiral_table.tsv, which holds every geometry that gintar::spiral can draw on the grid of 2 to 4 turns, widths of 4 to 12 um, spacings of 2 to 40 um (the steps include 24 um, see Spiral) and outer diameters in 10 um steps up to 400 um, with the Greenhouse figures of its drawn segments. The table leaves out the 59 geometries whose whole inductance lies more than 10 % from the current sheet expression, and holds 3857 rows. We take the rows with halves of 0.25 to 0.65 nH and at most 250 um across, and in every cell of a grid of 0.05 nH in the half inductance and 0.05 in k keep two rows. These are the smallest (least outer diameter, then least rdc) and the one of least rdc (then least outer diameter). The smallest row is a 4 um trace in 62 of the 72 cells (6 um in nine and 8 um in one), and the row of least rdc is a 12 um trace in 33. Loss follows rdc, so the smallest rows alone would hide the wider traces that lose less. Keeping only the smallest row, as an earlier run did, chose a 4 um trace (42 fingers, 2 turns, 170 um) that loses about 0.35 dB more at tt (1.129 dB against 0.780 dB in this grid), which is why both rows are kept. The two rows are the same in 16 cells, which leaves 128 candidates. Every candidate is run with every even finger count from 36 to 56 (1408 points, with the junctions of each finger count). The choice is the point of least insertion loss, the worse of tt and ff_cold, among those with 35.5 dB or more of isolation at ss_hot and return loss of -12 dB or better at tt and ff_cold. We keep 0.5 dB over the 35 dB target for mismatch and for the drawn layout. When no point reaches 35.5 dB, the study says so and takes the point of most isolation at ss_hot among those that meet return loss. Here the target was met. The DC block and the gate bypass are then chosen by the same rule from 3, 4 and 6 pF and 1, 2 and 4 pF. No spiral is chosen while the grid runs, so its lead is an estimate of 22.5 pH (45 um of TopMetal2, 10 um wide). The blocks and bypasses run with the least lead that can be drawn for the chosen spiral, and the lead itself is chosen after them.

The chosen point is 44 fingers with the 2-turn, 250 um spiral of 12 um trace and 20 um spacing, which gave 35.74 dB at ss_hot and 0.780 dB of loss at tt with the 2 pF gate bypass that the grid used. The best point of each finger count lies between 0.780 and 1.191 dB.

| fingers | turns, od, width, space (um) | half nH | k | rdc ohm | IL tt dB | IL ff_cold dB | worst S11, S22 dB | isolation ss_hot dB |
|---|---|---|---|---|---|---|---|---|
| 36 | 2, 220, 4, 25 | 0.5009 | 0.302 | 2.307 | 1.191 | 0.882 | -23.25 | 35.77 |
| 38 | 2, 200, 4, 20 | 0.4518 | 0.332 | 2.161 | 1.150 | 0.858 | -25.69 | 35.64 |
| 40 | 2, 250, 8, 25 | 0.5140 | 0.325 | 1.143 | 0.888 | 0.714 | -25.53 | 35.84 |
| 42 | 2, 250, 10, 20 | 0.4954 | 0.365 | 0.904 | 0.828 | 0.683 | -27.64 | 35.69 |
| 44 | 2, 250, 12, 20 | 0.4645 | 0.360 | 0.736 | 0.780 | 0.658 | -25.19 | 35.74 |
| 46 | 2, 240, 12, 15 | 0.4509 | 0.402 | 0.718 | 0.790 | 0.669 | -24.29 | 35.82 |
| 48 | 2, 220, 12, 15 | 0.3937 | 0.385 | 0.657 | 0.796 | 0.686 | -17.98 | 35.62 |
| 50 | 2, 210, 12, 10 | 0.3806 | 0.440 | 0.639 | 0.808 | 0.700 | -17.67 | 35.62 |
| 52 | 2, 210, 12, 4 | 0.3993 | 0.541 | 0.654 | 0.815 | 0.701 | -20.80 | 35.57 |
| 54 | 2, 210, 12, 4 | 0.3993 | 0.541 | 0.654 | 0.837 | 0.722 | -20.14 | 35.98 |
| 56 | 2, 200, 12, 2 | 0.3773 | 0.578 | 0.629 | 0.849 | 0.737 | -18.55 | 35.86 |

Every row of the grid is kept in results.json under line, and report.md lists every candidate at the chosen finger count. Loss follows the spiral's resistance, so the least loss falls on the widest trace that still isolates within 250 um. From 40 fingers up the best point of every finger count is a trace of 8 to 12 um, and from 40 to 44 fingers it lies at the 250 um limit. At 36 and 38 fingers no trace of 8 um or more reaches 35.5 dB at ss_hot (34.41 and 35.14 dB at best), so a 4 um trace is best there. At 44 fingers and about 0.48 nH with 12 um traces, raising k from 0.410 (250 um, 15 um space) to 0.525 (240 um, 6 um space) costs 0.98 dB of isolation at ss_hot, as the ideal coupling sweep predicts, and adds 0.022 dB of loss.

| DC block pF | gate bypass pF | IL tt dB | IL ff_cold dB | worst S11, S22 dB | isolation ss_hot dB |
|---|---|---|---|---|---|
| 3 | 1 | 0.714 | 0.592 | -20.67 | 36.16 |
| 3 | 2 | 0.783 | 0.662 | -20.10 | 36.20 |
| 3 | 4 | 0.826 | 0.707 | -19.79 | 36.24 |
| 4 | 1 | 0.712 | 0.589 | -26.41 | 36.08 |
| 4 | 2 | 0.780 | 0.658 | -25.17 | 36.11 |
| 4 | 4 | 0.823 | 0.703 | -24.53 | 36.16 |
| 6 | 1 | 0.720 | 0.599 | -28.54 | 36.03 |
| 6 | 2 | 0.788 | 0.667 | -29.35 | 36.06 |
| 6 | 4 | 0.830 | 0.711 | -29.55 | 36.11 |

A gate bypass of 1 pF gives the least loss with every block. A larger bypass holds the gate closer to RF ground, so more of the off devices' gate-drain capacitance loads the line. Every pair meets the 35.5 dB target, and the 4 pF block with 1 pF of bypass loses least (0.712 dB at tt), so it is taken. The 3 pF block loses only 0.002 dB more but matches about 6 dB worse (-20.67 dB against -26.41 dB). The grid and this table run with 520 kohm in each divider resistor, because the divider ratio is chosen after them, and with the least lead of 34.3 pH. The ratio chosen below gives the same resistors, so the first row of the lead table repeats the figures of the chosen pair. With 1 pF, compression reaches 1 dB only at 23.9 dBm and the off devices stay clear of conduction at 12 dBm (below), so the gate bypass that the first review asked for is met with the smallest value tried.

## Centre tap lead

The T equivalent of the coupled halves puts -M in series with M2, and the lead from the centre tap to M2 adds its own inductance to that branch. A longer lead therefore cancels more of -M and raises isolation in the block state. The chosen spiral has M = k L = 0.167 nH. The layout draws the lead as a straight run on Metal4 and Metal5 from the centre tap on the inner turn down to M2, to the length that gives lead_nh. The shortest run crosses the winding and reaches M2 16 um past its outer edge, (od - inner) / 2 + 16 um = 60 um for the chosen spiral. A bar of that length, 10.9 um wide (the lead and the margin of its via stack) and 0.98 um thick (Metal4 and Metal5 together), has a partial self inductance of 34.28 pH, which we round up to 34.3 pH so that the lead is never drawn shorter.

The study runs the least lead and 0.05, 0.075, 0.10, 0.125 and 0.15 nH on the schematic with the chosen devices, blocks and bypass and the junctions and straps as above, at tt, ff_cold and ss_hot. It takes the lead of most isolation at ss_hot among those with return loss of -12 dB or better at tt and ff_cold, and a tie goes to the shorter lead. When no lead meets the return loss, the study says so and takes the lead of best return loss.

| lead nH | isolation ss_hot dB | IL tt dB | S11 tt dB | S22 tt dB | S11 ff_cold dB | S22 ff_cold dB |
|---|---|---|---|---|---|---|
| 0.0343 | 36.08 | 0.712 | -28.82 | -28.82 | -26.41 | -26.41 |
| 0.0500 | 36.55 | 0.713 | -28.76 | -28.76 | -26.37 | -26.37 |
| 0.0750 | 37.23 | 0.714 | -28.68 | -28.68 | -26.31 | -26.31 |
| 0.1000 | 37.80 | 0.715 | -28.60 | -28.60 | -26.25 | -26.25 |
| 0.1250 | 38.23 | 0.716 | -28.51 | -28.51 | -26.19 | -26.19 |
| 0.1500 | 38.53 | 0.717 | -28.43 | -28.43 | -26.13 | -26.13 |

Isolation at ss_hot rises by 2.45 dB from the least lead to 0.15 nH, while the loss at tt rises by 0.005 dB and the worst return loss moves from -26.41 to -26.13 dB. Every lead meets the return loss, so we take 0.15 nH, the longest lead of the grid (188.8 um as drawn). The gain per step shrinks to 0.30 dB over the last one, and the grid stops below M.

## Spiral

Because the two halves interleave, the geometry that gives a half inductance also fixes k. Among the drawable rows whose half inductance is within 3 % of the chosen 0.4645 nH, k runs from 0.302 to 0.723.

| spiral | turns, od, width, space (um) | inner um | half nH | k | whole nH | rdc ohm | metal um2 |
|---|---|---|---|---|---|---|---|
| least k | 2, 210, 4, 24 | 146 | 0.4711 | 0.302 | 1.2268 | 2.224 | 4777 |
| greatest k | 4, 100, 4, 2 | 56 | 0.4688 | 0.723 | 1.6153 | 2.576 | 4314 |
| chosen | 2, 250, 12, 20 | 162 | 0.4645 | 0.360 | 1.2632 | 0.736 | 16890 |
| k = 0.3 | 2, 210, 4, 24 | 146 | 0.4711 | 0.302 | 1.2268 | 2.224 | 4777 |

The least k comes from two turns far apart and the greatest from four tight turns. The current sheet expression gives 1.319 nH for the chosen spiral, 4.4 % above its Greenhouse sum, within the 10 % that the architecture allows for this check (the table holds no geometry further apart). TopMetal2 allows 2 um width and space (SG13G2 Layout Rules, section 5.25, TM2.a and TM2.b). TM2.bR asks for 5 um beside lines wider than 5 um, which the chosen 12 um trace at 20 um spacing meets. The best points of 52 to 56 fingers (12 um at 4 and 2 um spacing) would not.

The first sizing assumed k = 0.3. For `-k 0.3`, gintar::spst takes a drawable geometry whose half inductance is within 3 % of the one asked for and whose k is within 0.02 of 0.3 (gintar::spiral_for_k, with the rule of at_coupling in sizing/drawable.py). Widely spaced turns lower k, but gintar::spiral needs straight sides long enough to hold each crossover, and that need grows with the space, so a wide space forces a large outer diameter and more inductance. On the table's 10 um steps of the outer diameter, 2 turns of 4 um at a space of 25 um draw only from 220 um on (0.5006 nH, 7.8 % high), and a space of 20 um gives at best k = 0.332 near 0.4645 nH. We searched the range that gintar::spiral accepts with the rules and segments of sizing/greenhouse.py: 2 to 5 turns, 14 widths from 2.01 to 20 um, spaces of 2 to 60 um in 0.5 um steps, and for each the least outer diameter in 0.01 um steps that draws and lies within 3 % of 0.4645 nH. Only two turns reach k = 0.32 or less, and the least k is 0.263 (198.96 um, 2.01 um wide, 27 um space). The table therefore also holds a space of 24 um, which adds 151 rows. Among them, 2 turns of 4 um at 210 um give 0.4711 nH (1.4 % high) and k = 0.302, the only row near 0.4645 nH within 0.02 of k = 0.3, so gintar::spst -k 0.3 draws it. It gets 91.2 fF and 1.61 kohm to substrate by the estimate above, and it is run with the chosen devices, blocks, bypasses, lead and divider, beside the chosen spiral.

| corner | IL dB, chosen | IL dB, k = 0.302 | isolation dB, chosen | isolation dB, k = 0.302 | S11 dB, chosen | S11 dB, k = 0.302 | S22 dB, chosen | S22 dB, k = 0.302 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.72 | 1.19 | 46.32 | 46.66 | -28.43 | -24.00 | -28.43 | -24.00 |
| ss_hot | 0.89 | 1.63 | 38.53 | 39.95 | -30.10 | -21.12 | -30.10 | -21.12 |
| ss_cold | 0.73 | 1.20 | 49.52 | 49.64 | -29.75 | -24.79 | -29.75 | -24.79 |
| ff_hot | 0.71 | 1.16 | 40.27 | 40.82 | -25.39 | -22.68 | -25.39 | -22.68 |
| ff_cold | 0.59 | 0.88 | 52.39 | 51.82 | -26.13 | -24.00 | -26.13 | -24.00 |
| sf_cold | 0.66 | 1.03 | 50.99 | 50.77 | -28.60 | -25.13 | -28.60 | -25.13 |
| fs_hot | 0.80 | 1.40 | 39.89 | 40.88 | -28.05 | -22.35 | -28.05 | -22.35 |

The spiral at k = 0.302 isolates 0.12 to 1.42 dB better at five corners (most at ss_hot), in the direction that the ideal coupling sweep predicts for less coupling, and 0.22 and 0.57 dB worse at sf_cold and ff_cold. The lead was chosen for the chosen spiral, whose M is 0.167 nH. The spiral at k = 0.302 has M = 0.142 nH and gains less from the same 0.15 nH lead, so the difference is smaller than the 1.5 to 2.3 dB that the estimate of 22.5 pH gave. It loses 0.29 to 0.74 dB more, because each half of its 4 um trace has 2.224 ohm at DC against 0.736 ohm, and its return loss is 2.1 to 9.0 dB worse. Both meet the 30 dB isolation row at every corner with more than 8 dB to spare, and the study keeps the spiral of least loss.

## Line bias divider

In the pass state the line sits at a fraction a of vdd, set by rbias from ctl_b and rdown to vss. The upper limit on a is the rating of the 3.3 V devices. The SG13G2 Process Specification Rev. 1.2, section 2.6 (HV-iNMOS) gives VGS at most 3.3 V, stated for gate lengths of 0.6 um and more, and the switch uses 0.45 um, so we hold every peak to 3.3 V. The lower limit is physical. At ss_cold and ff_hot, the lowest drain voltage must not turn the off device on (gate to drain and gate to source stay below the threshold that the kit model gives at the corner) and must not forward bias the drain junction to the p-well by more than 0.3 V.

The divider must also draw at most 5 uA from ctl_b in the pass state without RF at every corner (project row divider_current), with rhigh at the sheet resistance and temperature of the corner. The kit's rhigh falls by 0.23 % per K (with a small square term), so at ff_hot the bcs sheet (1020 against 1360 ohm/sq) and 125 C put it at 0.75 x 0.795 = 0.596 of nominal. The earlier run, with 800 kohm, drew 6.26 uA at ff_hot without RF, and the review found 5.20 uA at ff_cold. We take rbias + rdown = 1040 kohm, for which rhigh at ff_hot still gives 620 kohm.

The divider scan runs every corner in the pass state at 12 dBm and 5.8 GHz in windows of 100 ns, with rbias + rdown = 1040 kohm, and reads the peaks at the device nodes (drains a, c and b, gates, sources behind the strap), not at the ports. Each run starts at the operating point. A point is taken once two consecutive window means of the line agree within 10 mV and the last three do not close on a value more than 10 mV away. When they do, the run is repeated from an operating point with the line held at that value (Aitken's delta-squared on the window means). At ff_hot the line sinks with a time constant of about a microsecond at 12 dBm, which 25 ns windows alone would not see.

| a | largest peak V (corner) | ss_cold lowest drain / margin / forward V | ff_hot lowest drain / margin / forward V | least margin V | result |
|---|---|---|---|---|---|
| 0.30 | 2.344 (sf_cold) | -0.352 / 0.483 / -0.048 | -0.500 / 0.139 / 0.129 | 0.139 | meets every limit |
| 0.35 | 2.530 (sf_cold) | -0.207 / 0.617 / -0.188 | -0.489 / 0.149 / 0.119 | 0.149 | meets every limit |
| 0.40 | 2.716 (sf_cold) | -0.063 / 0.618 / -0.328 | -0.480 / 0.158 / 0.110 | 0.158 | meets every limit |
| 0.45 | 2.901 (sf_cold) | 0.082 / 0.620 / -0.468 | -0.469 / 0.169 / 0.100 | 0.169 | meets every limit |
| 0.50 | 3.087 (sf_cold) | 0.227 / 0.621 / -0.609 | -0.437 / 0.200 / 0.070 | 0.200 | meets every limit |
| 0.55 | 3.272 (sf_cold) | 0.371 / 0.622 / -0.750 | -0.348 / 0.288 / -0.015 | 0.028 | meets every limit |
| 0.60 | 3.457 (sf_cold) | 0.516 / 0.623 / -0.891 | -0.189 / 0.379 / -0.168 | -0.157 | ff_cold: M1 vds 3.448 V above 3.3 V; sf_cold: M1 vds 3.457 V above 3.3 V |

Every ratio from 0.30 to 0.55 meets both limits, and 0.60 puts 3.45 V and 3.46 V from drain to source on M1 at ff_cold and sf_cold. The least margin, taken over the rating at every corner and over conduction and forward bias at ss_cold and ff_hot, is largest at a = 0.50 (0.200 V, set by conduction at ff_hot), so we take rbias = rdown = 520 kohm. With 800 kohm the best ratio was 0.45 (0.209 V). The larger divider resupplies the line less against the rectified carrier, so at ff_hot and a = 0.45 the conduction margin falls from 0.209 to 0.169 V, and a = 0.50 now gives more. The rating at sf_cold leaves 0.213 V at a = 0.50, so conduction at ff_hot sets the least margin there too. At ff_hot the off devices' leakage and the rectified carrier pull the line down to 0.79 V at 12 dBm, against 1.47 V without RF.

The study runs an operating point of the whole switch in the pass state without RF at every corner for the chosen divider, so the off devices' leakage is counted with the divider.

| corner | vdd V | rhigh sheet | ctl_b uA | line V |
|---|---|---|---|---|
| tt | 3.3 | typ | 3.173 | 1.650 |
| ss_hot | 2.97 | wcs | 2.877 | 1.484 |
| ss_cold | 2.97 | wcs | 1.964 | 1.485 |
| ff_hot | 2.97 | bcs | 4.828 | 1.473 |
| ff_cold | 3.63 | bcs | 3.999 | 1.815 |
| sf_cold | 3.63 | typ | 3.000 | 1.815 |
| fs_hot | 2.97 | typ | 3.612 | 1.477 |

The most is 4.83 uA at ff_hot, within the 5 uA limit. By hand, each 520 kohm body at ff_hot is (1020 ohm/sq over the drawn squares plus 320 ohm of heads) x 0.795 = 310.0 kohm, so 2.97 V over 620.0 kohm gives 4.790 uA. The operating point reads 0.8 % more, which is the off devices' leakage, and at the cold corners the two agree within 0.001 % (tests/test_sizing_divider.py holds tt, ff_hot, ss_cold and ff_cold to the hand value within 1 %). With RF the current rises, to 7.03 uA at ff_hot and 12 dBm in the divider scan, because the rectified carrier pulls the line down.

## Figures at every corner

Small-signal figures are worst over 5.15 to 5.85 GHz, insertion loss and return loss in the pass state and isolation in the block state.

| corner | IL dB (GHz) | isolation dB (GHz) | S11 dB (GHz) | S22 dB (GHz) |
|---|---|---|---|---|
| tt | 0.72 (5.85) | 46.32 (5.15) | -28.43 (5.15) | -28.43 (5.15) |
| ss_hot | 0.89 (5.85) | 38.53 (5.15) | -30.10 (5.15) | -30.10 (5.15) |
| ss_cold | 0.73 (5.85) | 49.52 (5.15) | -29.75 (5.15) | -29.75 (5.15) |
| ff_hot | 0.71 (5.85) | 40.27 (5.15) | -25.39 (5.15) | -25.39 (5.15) |
| ff_cold | 0.59 (5.85) | 52.39 (5.15) | -26.13 (5.15) | -26.13 (5.15) |
| sf_cold | 0.66 (5.85) | 50.99 (5.15) | -28.60 (5.15) | -28.60 (5.15) |
| fs_hot | 0.80 (5.85) | 39.89 (5.15) | -28.05 (5.15) | -28.05 (5.15) |

Isolation is least at ss_hot (38.53 dB), and every corner isolates 2.8 to 5.6 dB more than in the earlier run with the estimated lead of 22.5 pH. The loss is 0.59 to 0.89 dB. Each half of the 12 um trace has 0.736 ohm at DC, and the skin effect, the hot corners and the wcs metal add to that, so the loss is worst at ss_hot and fs_hot. At tt and 5.5 GHz the insertion loss is 0.678 dB with the line at its bias and 0.837 dB with ctl_b held at 0 V, so the line bias gain is +0.159 dB. The bias helps, as the paper's section II.B reports for its drain bias.

### Peak device voltages at 12 dBm

| corner | state | Vgd V | Vds V | Vgs V | largest V | line V | lowest drain V | conduction margin V | forward bias V | 3.3 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | pass | 2.814 | 2.924 | 0.121 | 2.924 (M1 vds) | 1.651 | 0.392 | 0.518 | -0.755 |  |
| tt | block | 3.447 | 0.135 | 3.382 | 3.447 (M1 vgd) | 0.000 |  |  |  | over |
| ss_hot | pass | 2.623 | 2.725 | 0.115 | 2.725 (M1 vds) | 1.440 | 0.169 | 0.538 | -0.544 |  |
| ss_hot | block | 3.180 | 0.200 | 3.061 | 3.180 (M1 vgd) | 0.001 |  |  |  |  |
| ss_cold | pass | 2.657 | 2.759 | 0.113 | 2.759 (M1 vds) | 1.486 | 0.227 | 0.621 | -0.609 |  |
| ss_cold | block | 3.106 | 0.122 | 3.052 | 3.106 (M1 vgd) | 0.000 |  |  |  |  |
| ff_hot | pass | 1.906 | 2.033 | 0.142 | 2.033 (M1 vds) | 0.790 | -0.437 | 0.200 | 0.070 |  |
| ff_hot | block | 3.149 | 0.176 | 3.055 | 3.149 (M1 vgd) | 0.000 |  |  |  |  |
| ff_cold | pass | 2.960 | 3.077 | 0.129 | 3.077 (M1 vds) | 1.816 | 0.567 | 0.468 | -0.916 |  |
| ff_cold | block | 3.739 | 0.100 | 3.704 | 3.739 (M1 vgd) | 0.000 |  |  |  | over |
| sf_cold | pass | 2.980 | 3.087 | 0.119 | 3.087 (M1 vds) | 1.816 | 0.558 | 0.581 | -0.924 |  |
| sf_cold | block | 3.752 | 0.110 | 3.707 | 3.752 (M1 vgd) | 0.000 |  |  |  | over |
| fs_hot | pass | 2.207 | 2.322 | 0.128 | 2.322 (M1 vds) | 1.057 | -0.193 | 0.423 | -0.178 |  |
| fs_hot | block | 3.161 | 0.182 | 3.059 | 3.161 (M1 vgd) | 0.000 |  |  |  |  |

In the pass state every peak stays below 3.3 V at every corner, the largest being 3.09 V from drain to source on M1 at sf_cold. The off devices never reach their threshold (the least margin is 0.20 V at ff_hot). At ff_hot the lowest drain swing forward biases the drain junction by 0.07 V, well inside the 0.3 V limit, and at every other corner the junction stays reverse biased. M1 carries the largest swing, as the plan expects.

The block state does not meet the rating. The on devices hold vdd on their gates, so Vgs is vdd itself, 3.63 V at ff_cold and sf_cold, and the RF left on M1's drain adds to it. Peak Vgd is 3.45 V at tt, 3.74 V at ff_cold and 3.75 V at sf_cold. No divider ratio changes this, because the line sits at 0 V in the block state. Meeting 3.3 V needs a gate drive below vdd in the block state, which is a change to the driver and to the architecture, so the case is listed (pending row gintar:sizing:block_stress) and is not settled here.

### Compression

Input P1dB at 5.8 GHz is 24.65 dBm at tt and 23.85 dBm at ff_hot, with each power point run from the operating point and taken once the line has settled (windows of 25 ns, restarts as above).

| corner | Pin dBm | compression dB | line V | ctl_b uA |
|---|---|---|---|---|
| tt | 0 | 0.000 | 1.650 | 3.17 |
| tt | 12 | 0.005 | 1.651 | 3.17 |
| tt | 16 | 0.010 | 1.581 | 3.31 |
| tt | 19 | 0.009 | 1.800 | 2.88 |
| tt | 21 | 0.040 | 2.202 | 2.11 |
| tt | 23 | 0.377 | 2.465 | 1.61 |
| tt | 25 | 1.134 | 2.659 | 1.23 |
| tt | 27 | 2.226 | 2.785 | 0.99 |
| ff_hot | 0 | 0.000 | 1.473 | 4.83 |
| ff_hot | 12 | 0.062 | 0.809 | 6.97 |
| ff_hot | 16 | 0.061 | 1.153 | 5.86 |
| ff_hot | 19 | 0.111 | 1.610 | 4.39 |
| ff_hot | 21 | 0.273 | 1.936 | 3.33 |
| ff_hot | 23 | 0.699 | 2.223 | 2.41 |
| ff_hot | 25 | 1.404 | 2.463 | 1.63 |
| ff_hot | 27 | 2.458 | 2.596 | 1.21 |

Above about 16 dBm the carrier pumps the line up, which drives the off devices deeper into cut-off, so at tt the compression stays at or below 0.04 dB up to 21 dBm and sets in only near 23 dBm. At tt and 16 dBm the line first dips to 1.58 V, and at ff_hot and 12 dBm it sinks to 0.81 V, as the divider scan showed.

The same corner was run with 25 ns and 1 us windows at 0, 12, 21, 25 and 27 dBm. The compressions agree within 0.001 dB and give 23.57 dBm with either window, the limit being 0.2 dB. With only these five points the interpolation gives 23.57 dBm rather than the 23.85 dBm of the full run. The line at 12 dBm reads 0.809 V with the short windows and 0.797 V with the long ones.

| Pin dBm | compression, 25 ns dB | line, 25 ns V | compression, 1000 ns dB | line, 1000 ns V |
|---|---|---|---|---|
| 0 | 0.000 | 1.473 | 0.000 | 1.462 |
| 12 | 0.062 | 0.809 | 0.063 | 0.797 |
| 21 | 0.273 | 1.936 | 0.272 | 1.936 |
| 25 | 1.404 | 2.463 | 1.403 | 2.463 |
| 27 | 2.458 | 2.596 | 2.457 | 2.596 |

### Switching time

At ss_cold with ideal control edges (ctl and ctl_b together, 10 ps), a 5.5 GHz carrier at -10 dBm and the final envelope from a steady run of each state, the envelope at port 2 reaches 90 % of its pass level 8.15 ns after the edge from block to pass, and makes 90 % of its change 2.43 ns after the edge from pass to block. The gate feed of 2 kohm and the 1 pF bypass set both times. The line bias has made only 0.1 % of its own change at the 90 % point of the block to pass edge and 2.3 % after 150 ns, so the envelope settles long before the bias does. The pass to block edge discharges the line through the on devices and puts a step of -0.35 V on both ports.

### Planted faults on the schematic

| corner | intact dB | shared width halved dB | middle device disconnected dB |
|---|---|---|---|
| tt | 46.32 | 35.23 | 36.37 |
| ss_hot | 38.53 | 28.06 | 30.88 |
| ss_cold | 49.52 | 38.03 | 38.50 |
| ff_hot | 40.27 | 29.74 | 32.22 |
| ff_cold | 52.39 | 41.33 | 40.45 |
| sf_cold | 50.99 | 39.68 | 39.50 |
| fs_hot | 39.89 | 29.37 | 31.90 |

Halving the width that the three devices share takes isolation below the 30 dB row at ss_hot (28.06 dB), ff_hot (29.74 dB) and fs_hot (29.37 dB), and leaves it above the row at tt, ss_cold, ff_cold and sf_cold (35.23 dB or more). The longer lead raises these figures too, so at ff_hot the fault now falls only 0.26 dB below the row. Disconnecting the middle device costs 7.7 to 11.9 dB, because the lead no longer carries current and its gain goes with it. That is more than the 1.5 to 2.3 dB that the plan gives, but isolation stays at 30.88 dB or more, so the fault is caught at no corner. Its closest approach is at ss_hot, 0.88 dB above the row. On this schematic the isolation half of the centre-tap fault would therefore not be caught, and the case is listed as the plan says (pending row gintar:fault:centre_tap_open). The figures on the drawn and extracted switch will decide.

## Open points

- The block state exceeds the 3.3 V rating at tt, ff_cold and sf_cold (3.45 to 3.75 V peak Vgd), listed as gintar:sizing:block_stress.
- The rating of section 2.6 is stated for gate lengths of 0.6 um and more, while the devices use 0.45 um.
- Without RF the divider draws at most 4.83 uA (ff_hot), and the largest 12 dBm figure is 7.03 uA (ff_hot, in the divider scan at a = 0.50). The 5 uA limit applies without RF only.
- On this schematic the opened centre tap would not fail the isolation row (30.88 dB at ss_hot).
- The chosen lead of 0.15 nH is the longest of the grid, and isolation still rises there. The return loss never limits the lead on the schematic (-26.13 dB at worst), so the choice rests on isolation alone until the extracted netlist (make pex) gives the return loss of the drawn switch with its lead.
- The candidate rule now keeps the row of least rdc beside the smallest row of every cell. The chosen 12 um trace lies at the 250 um limit of the candidates, as do the best points of 40 and 42 fingers, so a run with a larger limit would show whether more area buys less loss.
- gintar::spst -k 0.3 draws a 4 um trace (2.224 ohm per half), because the pick takes the least outer diameter within tolerance, and that spiral loses 0.29 to 0.74 dB more than the chosen one.
- The winding capacitance and substrate resistance are estimates from the geometry. All figures here are on the schematic, and the layout, the extracted netlist with the junctions and the Greenhouse sum of the drawn spiral (make pex) and the driver will replace them, so the rows of the specification stay open in signoff/pending.
