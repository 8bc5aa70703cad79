# Bias resistors and capacitors

The switch feeds its gates, its wells and its line bias divider through rhigh resistors (gintar::rbias), and it uses cap_cmim capacitors (gintar::cblock) for the DC blocks and the gate and ctl_b bypasses. This note gives the figures of the variants that designs/primitives.tcl draws. Every figure below comes from `signoff run signoff/primitives.toml` (benches rbias and cblock, on signoff's extraction of the final GDS with wire resistance) unless a test is named.

## Bias resistor

The proc chooses the body from the kit's formula for rhigh at res_typ and 27 C (README, gintar::rbias). The schematic gives w, the mean segment length l and the number of bends b, as the kit's devices do. Magic measures a bent body along its centre line, and signoff turns that length back into the kit's form with a segment spacing of 0.18 um. The package draws its segments 0.18 um apart, so the extracted l equals the schematic's exactly and the simulation sees the kit's corner squares. The body is 1 um wide unless -w is given. That keeps the width uncertainty of the process (DWRHIGH from -80 to 0 nm) near 4 % of the value, and a 440 kohm body still fits in 376.6 um2.

The bench puts vdd across each variant and reads its DC resistance.

| cell | asked, kohm | tt, kohm | error | ss_hot, kohm | error | ff_cold, kohm | error | area, um2 |
|---|---|---|---|---|---|---|---|---|
| rbias_line | 440 | 439.98 | 0.00 % | 437.07 | 0.66 % | 383.99 | 12.73 % | 376.6 |
| rb | 14 | 13.999 | 0.00 % | 13.878 | 0.87 % | 12.262 | 12.41 % | 14.81 |
| rbias_gate | 2 | 2.0053 | 0.26 % | 1.9619 | 1.91 % | 1.7954 | 10.23 % | 3.451 |
| rbias_well | 10 | 10.001 | 0.01 % | 9.9055 | 0.95 % | 8.773 | 12.27 % | 11.03 |
| rbias_min | 0.0846 | 0.08543 | 0.98 % | 0.08185 | 3.25 % | 0.07913 | 6.46 % | 17.89 |
| rbias_max | 2000 | 2000.0 | 0.00 % | 1986.9 | 0.65 % | 1745.4 | 12.73 % | 1713.2 |
| rbias_narrow | 1.939 (formula) | 1.9593 | 1.05 % | 1.8861 | 2.73 % | 1.8018 | 7.08 % | 1.548 |

The stretch row rbias_error (at most 25 %) judges rbias_line and is met, with 12.73 % at ff_cold as its worst. At ss_hot the wcs sheet resistance (1,700 ohm per square) and the temperature coefficient of rhigh (-2,300 ppm/K) nearly cancel. At ff_cold the bcs sheet (1,020 ohm per square) and the rise of 15 % at -40 C leave the value 12.7 % low. The contacts and heads add about 10 ohm to every variant, which is what moves the two smallest ones at tt.

The line bias divider is sized for at most 5 uA from ctl_b at every corner of the switch. Its worst corner is ff_hot, where bcs and 125 C together put rhigh some 40 % low, and the primitives' corners do not include it. The switch's divider_current row covers it.

The resistance of rb is held to a hand calculation in tests/test_primitive_hand.py. From the process specification (section 2.9), R = RSRHIGH L / (W + DWRHIGH) + 2 RCRHIGH / W = 1,360 x 9.36 / 0.96 + 2 x 80 / 1 = 13,420 ohm, while the kit's model gives 13,999 ohm on the extracted netlist, 4.3 % more. The model narrows the body by 0.08 um where the specification gives 0.04 um, so a 0.5 um body would differ by 9.5 %.

## Capacitor

The bench drives each top plate with 1 V AC at 5.5 GHz over vdd of bias and reads the current that leaves the bottom plate. The series capacitance is taken from the impedance, 1 / (2 pi f Im(-1 / Y)), so the plates' series resistance does not lower it. The value asked for is 1.5 fF/um2 x w x l + 0.04 fF/um x 2 (w + l).

| cell | plate, um | asked, fF | tt, fF | error | ss_hot, fF | error | ff_cold, fF | error | area, um2 |
|---|---|---|---|---|---|---|---|---|---|
| cblock_dc | 51.59 x 51.59 | 4000.6 | 4004.7 | 0.10 % | 4405.5 | 10.12 % | 3604.6 | 9.90 % | 2786.8 |
| cin | 40 x 40 | 2406.4 | 2409.6 | 0.13 % | 2650.6 | 10.15 % | 2169.1 | 9.86 % | 1697.4 |
| cblock_bypass | 25.77 x 25.77 | 1000.3 | 1002.3 | 0.20 % | 1102.3 | 10.20 % | 902.49 | 9.78 % | 727.4 |
| cblock_min | 1.14 x 1.145 | 2.141 | 2.280 | 6.52 % | 2.477 | 15.70 % | 2.084 | 2.65 % | 5.487 |
| cblock_max | 75 x 75 | 8449.5 | 8455.5 | 0.07 % | 9302.7 | 10.10 % | 7609.9 | 9.94 % | 5806.4 |

The stretch row cblock_error (at most 15 %) judges cblock_dc and is met, with 10.12 % at ss_hot. The kit scales the area capacitance by 1.1 at wcs and 0.9 at bcs, and the temperature coefficient (3.6 ppm/K) adds little. The extracted wiring between the plates adds about 3 fF to cin but 0.14 fF to the smallest plate, which is 6.5 % of its value, so cblock_min is outside 15 % at ss_hot. Plates below about 10 um should not be used where the value matters.

tests/test_primitive_hand.py holds cin to the hand value of 2,406.4 fF from the process specification (section 2.12) within 5 %.

## Limits

- Both benches run at the three corners of the primitives' specification (tt, ss_hot, ff_cold) and without mismatch.
- The rhigh model's body terminal is the substrate. The schematic ties it to node 0, as the extraction does. A floating body in a schematic simulation moved rbias_line by 17 %.
- The capacitor bench reads the series capacitance only. The bottom plate's capacitance to the substrate (16.6 fF for cin) loads the node that the bottom plate is wired to.
