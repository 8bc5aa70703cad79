# Sizing study

The switch is three isolated sg13_hv_nmos shunt devices on an artificial line made of the two coupled halves of one symmetric spiral, with DC blocks at both ports and the line biased from ctl_b through a divider of two rhigh resistors (the architecture, section Switch). This note redoes the analysis of the E-band switch paper (section II.A, equations (1) to (3), figures 2 and 4) at 5.5 GHz, chooses the sizes on a schematic with kit devices, and gives the figures of that choice at every locked corner. `make sizing` runs the whole study (`build/venv/bin/python -m sizing`) and rewrites designs/spst.sizes, which the Tcl package (`gintar::read_sizes`) and sizing/ read alike. Every figure below comes from that command, run on 2026-12-23 (results in build/sizing/study/results.json and report.md), unless its line names another command. The run took about 12 minutes on 8 cores, with up to six ngspice processes at a time and one thread each.

## Chosen sizes

| name | value | meaning |
|---|---|---|
| device_finger_um | 10 | finger width of each shunt device, um |
| device_fingers | 44 | fingers of each shunt device |
| device_length_um | 0.45 | gate length, um |
| spiral_half_nh | 0.45 | self inductance of each spiral half, nH |
| spiral_k | 0.3 | coupling between the halves |
| spiral_q | 10 | Q of each half at 5.5 GHz, as assumed |
| spiral_turns | 3 | turns |
| spiral_outer_um | 122 | outer diameter, um |
| spiral_width_um | 8 | trace width, um |
| spiral_space_um | 2 | trace spacing, um |
| lead_nh | 0.0225 | centre tap lead, nH (estimate) |
| block_pf | 4 | each DC block, pF |
| gate_bypass_pf | 1 | gate to vss bypass of each device, pF |
| ctlb_bypass_pf | 2 | ctl_b node to vss bypass, pF |
| gate_feed_kohm | 2 | gate feed from ctl, kohm |
| pwell_feed_kohm | 10 | p-well feed to vss, kohm |
| nwell_feed_kohm | 10 | isolation-well feed to vdd, kohm |
| rbias_kohm | 440 | line bias resistor from ctl_b, kohm |
| rdown_kohm | 360 | line bias resistor to vss, kohm |
| strap_ohm | 1 | ground return of each device at 27 C, ohm |
| strap_ph | 49.7 | ground return of each device, pH (estimate) |

The device is 440 um in 44 fingers of 10 um at l = 0.45 um. Each spiral half is 0.45 nH with k = 0.3, which the current sheet expression gives for a spiral of 3 turns, 122 um across, 8 um wide with 2 um spacing (1.170 nH between its ends, 2 x 0.45 x 1.3). The divider ratio is a = rdown / (rbias + rdown) = 0.45.

## Devices

sizing/device.py runs the kit model of sg13_hv_nmos (l = 0.45 um, 10 um fingers, 50 to 600 um) at tt, ss_hot and ff_cold and writes sizing/devices.csv, which is committed with its generator. Ron is taken at Vgs = vdd with 10 mV on the drain. Roff and Coff are the real and imaginary parts of the drain admittance at 5.5 GHz with the gate at 0 V, the p-well floated through 10 kohm and the drain at half of vdd, near the line's pass-state bias (the divider below settles at 0.45 of vdd, and the schematic runs use the real bias).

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

With lossless inductors, coupling lowers the insertion loss by only 0.005 dB and costs isolation (44.0 dB at k = 0 against 34.8 dB at 0.6 at 5.5 GHz). The gain the paper reports comes from the smaller spiral that coupling allows. On the schematic below, where each half has a fixed Q of 10 and so a series resistance that scales with its inductance, k is chosen together with the inductance and the device width.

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
- ideal coupled halves with a series resistance for Q = 10 at 5.5 GHz, and the centre tap lead as an inductor 22.5 pH (45 um of TopMetal2, 10 um wide, partial self inductance from sizing/partial.py);
- a separate ground return from each source with 1 ohm at 27 C, which follows the TopMetal1 coefficient of 3700 ppm/K (SG13G2 Process Specification Rev. 1.2, section 2.13), in series with 49.7 pH (the Metal2 source bus of the drawn cell and 50 um of TopMetal1 at the bus width);
- the isolation-well junctions of each device as capacitors: the p-well to buried layer junction (the kit's dpwdnw) and the buried layer to substrate junction (ddnwpsub), from the kit's diode parameters at the lowest reverse bias of the corners (2.97 V, where they are largest), on the wells of the shunt cell that gintar::shunt draws for the chosen size, measured in its GDS with klayout.db (sizing/junctions.py), and a substrate resistance R = rho / (4 a) of a disc of equal area with rho = 50 ohm cm (RSBLK, section 2.13).

For 44 fingers the drawn isolated p-well is 623.8 um2 with a perimeter of 118.3 um, and the buried layer 841.7 um2 (48.9 by 17.2 um) with 132.2 um. At 2.97 V this gives 375.0 fF from p-well to buried layer and 65.5 fF from buried layer to substrate, and the substrate resistance is 7.64 kohm. The ss and ff diode corners of the kit change only its Schottky diode, so the same values hold at every corner. Junctions of ddnwpsub at 125 C are about 17 % below these 27 C values, which errs on the side of more load.

The device width, the half inductance and k are chosen on a grid of even finger counts from 36 to 56, half inductances from 0.25 to 0.6 nH and k from 0.2 to 0.5 (352 points, with the junctions of each finger count). The choice is the point of least insertion loss, the worse of tt and ff_cold, among those with 35.5 dB or more of isolation at ss_hot and return loss of -12 dB or better at tt and ff_cold. We keep 0.5 dB over the 35 dB target for mismatch and for the drawn layout. The DC block and the gate bypass are then chosen the same way from 3, 4 and 6 pF and 1, 2 and 4 pF.

The chosen point is 44 fingers with 0.45 nH halves and k = 0.3, which gave 35.57 dB at ss_hot and 0.73 dB of loss with the 2 pF gate bypass that the grid used. The best point of each finger count lies between 0.73 and 0.83 dB (36 fingers need 0.6 nH halves and lose 0.82 dB, 56 fingers lose 0.83 dB). Smaller devices need more inductance for isolation, and with Q fixed the spiral's resistance grows with it, while larger devices add capacitance that the line must absorb. At 44 fingers and 0.45 nH, raising k from 0.2 to 0.5 moves the loss by less than 0.02 dB and takes 1.5 dB of isolation at 5.15 GHz, so k = 0.3 is the largest that keeps the target. Every row of the grid is kept in results.json under line.

| DC block pF | gate bypass pF | IL tt dB | IL ff_cold dB | worst S11, S22 dB | isolation ss_hot dB |
|---|---|---|---|---|---|
| 3 | 1 | 0.672 | 0.652 | -19.96 | 35.62 |
| 3 | 2 | 0.743 | 0.725 | -19.49 | 35.66 |
| 3 | 4 | 0.787 | 0.772 | -19.24 | 35.70 |
| 4 | 1 | 0.664 | 0.639 | -25.38 | 35.54 |
| 4 | 2 | 0.734 | 0.712 | -24.48 | 35.57 |
| 4 | 4 | 0.778 | 0.758 | -23.99 | 35.62 |
| 6 | 1 | 0.666 | 0.641 | -31.29 | 35.49 |
| 6 | 2 | 0.735 | 0.712 | -34.14 | 35.52 |
| 6 | 4 | 0.779 | 0.757 | -34.72 | 35.57 |

A gate bypass of 1 pF gives the least loss. A larger bypass holds the gate closer to RF ground, so more of the off devices' gate-drain capacitance loads the line. The DC block of 4 pF gives the least loss, and 6 pF only improves a return loss that is already well inside the target. With 1 pF, compression reaches 1 dB only near 24 dBm and the off devices stay clear of conduction at 12 dBm (below), so the gate bypass that the first review asked for is met with the smallest value tried.

## Line bias divider

In the pass state the line sits at a fraction a of vdd, set by rbias from ctl_b and rdown to vss. The upper limit on a is the rating of the 3.3 V devices. The SG13G2 Process Specification Rev. 1.2, section 2.6 (HV-iNMOS) gives VGS at most 3.3 V, stated for gate lengths of 0.6 um and more, and the switch uses 0.45 um, so we hold every peak to 3.3 V. The lower limit is physical. At ss_cold and ff_hot, the lowest drain voltage must not turn the off device on (gate to drain and gate to source stay below the threshold that the kit model gives at the corner) and must not forward bias the drain junction to the p-well by more than 0.3 V.

The divider scan runs every corner in the pass state at 12 dBm and 5.8 GHz, with rbias + rdown = 800 kohm, and reads the peaks at the device nodes (drains a, c and b, gates, sources behind the strap), not at the ports. Each run starts at the operating point. A point is taken once two consecutive window means of the line agree within 10 mV and the last three do not close on a value more than 10 mV away. When they do, the run is repeated from an operating point with the line held at that value (Aitken's delta-squared on the window means). At ff_hot the line sinks with a time constant of about a microsecond at 12 dBm, which 25 ns windows alone would not see.

| a | largest peak V (corner) | ss_cold lowest drain / margin / forward V | ff_hot lowest drain / margin / forward V | least margin V | result |
|---|---|---|---|---|---|
| 0.30 | 2.349 (sf_cold) | -0.351 / 0.484 / -0.048 | -0.496 / 0.143 / 0.125 | 0.143 | meets every limit |
| 0.35 | 2.535 (sf_cold) | -0.207 / 0.617 / -0.188 | -0.482 / 0.156 / 0.112 | 0.156 | meets every limit |
| 0.40 | 2.721 (sf_cold) | -0.062 / 0.618 / -0.329 | -0.468 / 0.170 / 0.099 | 0.170 | meets every limit |
| 0.45 | 2.907 (sf_cold) | 0.083 / 0.620 / -0.469 | -0.429 / 0.209 / 0.062 | 0.209 | meets every limit |
| 0.50 | 3.093 (sf_cold) | 0.227 / 0.621 / -0.609 | -0.337 / 0.300 / -0.026 | 0.207 | meets every limit |
| 0.55 | 3.278 (sf_cold) | 0.372 / 0.622 / -0.750 | -0.178 / 0.379 / -0.179 | 0.022 | meets every limit |
| 0.60 | 3.464 (sf_cold) | 0.517 / 0.623 / -0.891 | -0.009 / 0.381 / -0.342 | -0.164 | ff_cold: M1 vds 3.460 V above 3.3 V; sf_cold: M1 vds 3.464 V above 3.3 V |

Every ratio from 0.30 to 0.55 meets both limits, and 0.60 puts 3.46 V from drain to source on M1 at ff_cold and sf_cold. The least margin, taken over the rating at every corner and over conduction and forward bias at ss_cold and ff_hot, is largest at a = 0.45 (0.209 V, set by conduction at ff_hot), so we take rbias = 440 kohm and rdown = 360 kohm. At ff_hot the off devices' leakage and the rectified carrier pull the line down to 0.80 V at 12 dBm, against 1.33 V at 0 dBm, which is why the lower bound is met only with 0.21 V to spare there.

The divider draws vdd / 800 kohm from ctl_b at DC (4.12 uA at tt). At ff_hot its resistors are 42 % below nominal (bcs sheet resistance and -2300 ppm/K at 125 C), and with the line pulled down the current from ctl_b is 6.3 uA at 0 dBm and 8.2 uA at 12 dBm. The plan's 5 uA budget holds for the nominal 800 kohm at 3.63 V (4.5 uA) but not at ff_hot.

## Figures at every corner

Small-signal figures are worst over 5.15 to 5.85 GHz, insertion loss and return loss in the pass state and isolation in the block state.

| corner | IL dB (GHz) | isolation dB (GHz) | S11 dB (GHz) | S22 dB (GHz) |
|---|---|---|---|---|
| tt | 0.68 (5.85) | 42.74 (5.15) | -26.01 (5.15) | -26.01 (5.15) |
| ss_hot | 0.70 (5.85) | 35.54 (5.15) | -26.75 (5.15) | -26.75 (5.15) |
| ss_cold | 0.69 (5.85) | 45.55 (5.15) | -27.23 (5.15) | -27.23 (5.15) |
| ff_hot | 0.68 (5.85) | 37.42 (5.15) | -23.63 (5.15) | -23.63 (5.15) |
| ff_cold | 0.65 (5.85) | 48.25 (5.15) | -24.82 (5.15) | -24.82 (5.15) |
| sf_cold | 0.66 (5.85) | 46.93 (5.15) | -26.56 (5.15) | -26.56 (5.15) |
| fs_hot | 0.69 (5.85) | 36.91 (5.15) | -25.36 (5.15) | -25.36 (5.15) |

At tt and 5.5 GHz the insertion loss is 0.643 dB with the line at its bias and 0.800 dB with ctl_b held at 0 V, so the line bias gain is +0.157 dB. The bias helps, as the paper's section II.B reports for its drain bias.

### Peak device voltages at 12 dBm

| corner | state | Vgd V | Vds V | Vgs V | largest V | line V | lowest drain V | conduction margin V | forward bias V | 3.3 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | pass | 2.644 | 2.755 | 0.123 | 2.755 (M1 vds) | 1.486 | 0.232 | 0.517 | -0.599 |  |
| tt | block | 3.442 | 0.131 | 3.379 | 3.442 (M1 vgd) | 0.000 |  |  |  | over |
| ss_hot | pass | 2.466 | 2.568 | 0.114 | 2.568 (M1 vds) | 1.301 | 0.049 | 0.538 | -0.424 |  |
| ss_hot | block | 3.171 | 0.192 | 3.057 | 3.171 (M1 vgd) | 0.001 |  |  |  |  |
| ss_cold | pass | 2.505 | 2.607 | 0.114 | 2.607 (M1 vds) | 1.338 | 0.083 | 0.620 | -0.469 |  |
| ss_cold | block | 3.102 | 0.118 | 3.049 | 3.102 (M1 vgd) | 0.000 |  |  |  |  |
| ff_hot | pass | 1.914 | 2.041 | 0.142 | 2.041 (M1 vds) | 0.798 | -0.429 | 0.209 | 0.062 |  |
| ff_hot | block | 3.142 | 0.170 | 3.052 | 3.142 (M1 vgd) | 0.000 |  |  |  |  |
| ff_cold | pass | 2.783 | 2.902 | 0.132 | 2.902 (M1 vds) | 1.635 | 0.381 | 0.465 | -0.737 |  |
| ff_cold | block | 3.736 | 0.097 | 3.702 | 3.736 (M1 vgd) | 0.000 |  |  |  | over |
| sf_cold | pass | 2.798 | 2.907 | 0.121 | 2.907 (M1 vds) | 1.635 | 0.377 | 0.579 | -0.748 |  |
| sf_cold | block | 3.748 | 0.107 | 3.705 | 3.748 (M1 vgd) | 0.000 |  |  |  | over |
| fs_hot | pass | 2.147 | 2.262 | 0.128 | 2.262 (M1 vds) | 1.007 | -0.233 | 0.423 | -0.137 |  |
| fs_hot | block | 3.153 | 0.175 | 3.054 | 3.153 (M1 vgd) | 0.000 |  |  |  |  |

In the pass state every peak stays at or below 3.3 V at every corner, the largest being 2.91 V from drain to source on M1 at sf_cold. The off devices never reach their threshold (the least margin is 0.21 V at ff_hot), and no drain junction is forward biased by more than 0.06 V. M1 carries the largest swing, as the plan expects.

The block state does not meet the rating. The on devices hold vdd on their gates, so Vgs is vdd itself, 3.63 V at ff_cold and sf_cold, and the RF left on M1's drain adds to it. Peak Vgd is 3.44 V at tt, 3.74 V at ff_cold and 3.75 V at sf_cold. No divider ratio changes this, because the line sits at 0 V in the block state. Meeting 3.3 V needs a gate drive below vdd in the block state, which is a change to the driver and to the architecture, so the case is listed (pending row gintar:sizing:block_stress) and is not settled here.

### Compression

Input P1dB at 5.8 GHz is 24.65 dBm at tt and 23.89 dBm at ff_hot, with each power point run from the operating point and taken once the line has settled (windows of 25 ns, restarts as above).

| corner | Pin dBm | compression dB | line V | ctl_b uA |
|---|---|---|---|---|
| tt | 0 | 0.000 | 1.485 | 4.13 |
| tt | 12 | 0.003 | 1.486 | 4.12 |
| tt | 16 | 0.007 | 1.434 | 4.24 |
| tt | 19 | 0.002 | 1.794 | 3.42 |
| tt | 21 | 0.030 | 2.198 | 2.50 |
| tt | 23 | 0.377 | 2.458 | 1.91 |
| tt | 25 | 1.131 | 2.649 | 1.48 |
| tt | 27 | 2.218 | 2.780 | 1.18 |
| ff_hot | 0 | 0.000 | 1.328 | 6.26 |
| ff_hot | 12 | 0.050 | 0.816 | 8.21 |
| ff_hot | 16 | 0.053 | 1.153 | 6.93 |
| ff_hot | 19 | 0.101 | 1.608 | 5.19 |
| ff_hot | 21 | 0.265 | 1.933 | 3.95 |
| ff_hot | 23 | 0.689 | 2.221 | 2.85 |
| ff_hot | 25 | 1.387 | 2.461 | 1.94 |
| ff_hot | 27 | 2.423 | 2.604 | 1.39 |

Above about 16 dBm the carrier pumps the line up, which drives the off devices deeper into cut-off, so compression sets in only near 23 dBm. At ff_hot and 12 dBm the line first sinks to 0.82 V, as the divider scan showed.

The same corner was run with 25 ns and 1 us windows at 0, 12, 21, 25 and 27 dBm. The compressions agree within 0.001 dB and both give 23.62 dBm, the limit being 0.2 dB. With only these five points the interpolation gives 23.62 dBm rather than the 23.89 dBm of the full run. The line at 12 dBm reads 0.816 V with the short windows and 0.802 V with the long ones.

| Pin dBm | compression, 25 ns dB | line, 25 ns V | compression, 1000 ns dB | line, 1000 ns V |
|---|---|---|---|---|
| 0 | 0.000 | 1.328 | 0.000 | 1.316 |
| 12 | 0.050 | 0.816 | 0.051 | 0.801 |
| 21 | 0.265 | 1.933 | 0.264 | 1.933 |
| 25 | 1.387 | 2.461 | 1.386 | 2.461 |
| 27 | 2.423 | 2.604 | 2.422 | 2.604 |

### Switching time

At ss_cold with ideal control edges (ctl and ctl_b together, 10 ps), a 5.5 GHz carrier at -10 dBm and the final envelope from a steady run of each state, the envelope at port 2 reaches 90 % of its pass level 8.15 ns after the edge from block to pass, and makes 90 % of its change 2.42 ns after the edge from pass to block. The gate feed of 2 kohm and the 1 pF bypass set both times. The line bias has made only 0.1 % of its own change at the 90 % point of the block to pass edge and 3.3 % after 150 ns, so the envelope settles long before the bias does. The pass to block edge discharges the line through the on devices and puts a step of -0.33 V on both ports.

### Planted faults on the schematic

| corner | intact dB | shared width halved dB | middle device disconnected dB |
|---|---|---|---|
| tt | 42.74 | 33.00 | 35.87 |
| ss_hot | 35.54 | 26.26 | 30.24 |
| ss_cold | 45.55 | 35.50 | 37.99 |
| ff_hot | 37.42 | 28.12 | 31.74 |
| ff_cold | 48.25 | 38.64 | 40.03 |
| sf_cold | 46.93 | 37.08 | 39.03 |
| fs_hot | 36.91 | 27.61 | 31.33 |

Halving the width that the three devices share takes isolation below the 30 dB row at ss_hot (26.26 dB), ff_hot (28.12 dB) and fs_hot (27.61 dB). Disconnecting the middle device costs 5.3 to 8.2 dB, more than the 1.5 to 2.3 dB that the plan gives, but the design keeps enough margin that isolation stays at 30.24 dB or more at every corner. On this schematic the isolation half of the centre-tap fault would therefore not be caught, and the case is listed as the plan says (pending row gintar:fault:centre_tap_open). The figures on the drawn and extracted switch will decide.

## Spiral

sizing/spiral_geometry.py searches turns of 2 to 4, widths of 8 to 10 um and spacings of 2 to 3 um on TopMetal2 for the smallest outer diameter whose whole inductance, by the current sheet expression for octagonal spirals, is 2 x 0.45 x (1 + 0.3) = 1.17 nH within 1 %. With the inner diameter held to at least 40 % of the outer, it gives 3 turns, 122 um across, 8 um wide, 2 um spacing and a 66 um inner diameter (1.170 nH). The width is kept at 8 um or more for Q. TopMetal2 allows 2 um width and space (SG13G2 Layout Rules, section 5.25, TM2.a and TM2.b), while TM2.bR asks for 5 um beside lines wider than 5 um over a parallel run of more than 50 um. Section 6.12 leaves TM2.bR unchecked inside the IND layer, so 2 um spacing stands only while the spiral keeps its inductor marker. The current sheet expression gives no k, so the Greenhouse check of the spiral issue must confirm both L and k for this geometry.

## Open points

- The block state exceeds the 3.3 V rating at tt, ff_cold and sf_cold (3.44 to 3.75 V peak Vgd), listed as gintar:sizing:block_stress.
- The rating of section 2.6 is stated for gate lengths of 0.6 um and more, while the devices use 0.45 um.
- The divider draws up to 8.2 uA from ctl_b at ff_hot and 12 dBm, over the plan's 5 uA.
- On this schematic the opened centre tap would not fail the isolation row (30.24 dB at ss_hot).
- All figures here are on the schematic. The layout, the extracted netlist with the junctions (make pex), the spiral model and the driver are not built, so the rows of the specification stay open in signoff/pending.
