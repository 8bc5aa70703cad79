Design review
=============

Five reviews of the plan for the 5 GHz SPST shunt switch and its driver are recorded here. The tables below list the findings of each review and what covers each of them. The first review worked concrete cases through the plan, mostly with ngspice runs on variants of the first-sizing deck (ideal inductors, kit device models). Its fixes are now part of the architecture. The second review was made from a reading of the plan and the specification, without simulation. The third was made on the plan as changed after the second, the fourth on the driver's gate level and the spiral's coupling after the sizing study, and the fifth on the driver form that the driver study chose.

A finding is covered by the test or run that must show the fault gone. Until that exists, the finding keeps its row in the pending list, and the row is named in the last column.

First review
------------

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In the pass state the gates were fed through 10 kohm and left floating. Each gate follows about half of the line swing, so the off devices conduct on the positive peaks and the 14 kohm bias feed cannot resupply the line. At steady state and 12 dBm the line falls from vdd to 0.03 to 0.1 V (tt), and P1dB is 14 to 15 dBm at tt, ff_hot and ff_cold. The earlier figure of 0.39 dB at 18 dBm came from a 3 to 6 ns window, which is 1/20 of the bias time constant.
     - major
     - Every gate is held at RF ground by a MIM to vss (1 to 4 pF) and fed through about 2 kohm. With 1 pF at tt the line holds 3.2 V and compression at 21 dBm is 0.04 dB. With 4 pF at ff_hot it holds 2.63 V and compression at 18 dBm is 0.01 dB. Small-signal loss rises by 0.06 to 0.1 dB. The p1db bench starts from the operating point, takes a point only once the line mean is steady, and prints the line DC, the ctl_b current and the peak Vds and Vgd (the architecture, sections Switch and Benches).
     - p1db bench at ff_hot with a short and a 1 us window agreeing within 0.2 dB, and the self-biasing RC known-answer case in the bench tests. On the schematic of the sizing study (make sizing) the 1 pF bypass holds the line, P1dB is 24.66 dBm at tt and 23.90 dBm at ff_hot, and 25 ns and 1 us windows agree within 0.002 dB. The rectifier case is test_rectified_line_is_waited_for. The bench of the switch is not built, gintar:review:1.
   * - 2
     - Planted fault "line bias resistor shorted" with a normal driver. The centre tap then sees only the output resistance of the ctl_b buffer. A 2 um pmos adds 0.06 dB and a 10 um one adds 0.35 dB, against about 1.4 dB of margin to the 2.5 dB insertion loss row, so the fault is not caught. Sizing the driver up only to catch the fault was ruled out.
     - major
     - A MIM inside the switch holds the ctl_b node at RF ground beside the bias resistor, which keeps the impedance and noise of the driver off the line. With the resistor shorted the MIM lands on the centre tap and the loss rises to about 6 dB. With the resistor intact the loss is unchanged.
     - Planted fault on spec:insertion_loss, run on the driver and the switch together. The faults rbias_short (layout alone, caught by lvs) and rbias_short_both (layout and schematic writer) of signoff/spst.toml are caught, the second at every corner with 29.01 to 29.76 dB of loss, with ctl and ctl_b from sources. Through the driver it is not built, gintar:review:2.
   * - 3
     - Centre tap opened inside the spiral cell. Magic extracts an inductor only as a whole device cell and ignores the inductor marker of the kit when it reads GDS. An open drawn inside the spiral cell is then invisible to LVS and to make pex, and the nets a, m and c merge when read from GDS. The capacitance of the spiral is not extracted either.
     - major
     - The spiral cell ends at the winding midpoint. The centre tap lead to M2 and the bias resistor is drawn in the assembly, where the fault opens it. Blocks are extracted from the .mag views with the spiral as a device subcell. The R and C of the spiral come from a Magic extraction of its metal alone and enter the lumped model as parameters (the architecture, section Spiral model).
     - make pex shows inductor3 on three distinct nets with capacitance on each, and the planted fault on lvs. make pex now writes each spiral as inductor3 from a Magic probe of the cell as a device cell, fails when it comes out on fewer than three nets, and puts Magic's capacitance of the winding on a, ct and b (README, Spirals). The lead is drawn by gintar::spst, and make pex of the switch puts the spiral back as inductor3 on the nets a, c and b of the top cell (README, The switch). The fault centre_tap_open (a 4 um opening in the lead, layout only) is caught by lvs in the faults check of signoff/spst.toml.
   * - 4
     - Isolation at ss_hot. Ron of a 300 um device rises from 4.66 ohm (tt) to 7.26 ohm (2.97 V, 125 C), and isolation falls from 38.5 to 32.0 dB before extraction. Strap resistance of 0.5 and 1 ohm per device brings it to 31.0 and 30.2 dB against the 30 dB row.
     - major
     - Devices are sized for isolation at ss_hot with an extraction allowance of 1 ohm per device, aiming at 35 dB there.
     - sparams at ss_hot on the extracted netlist. The drawn switch gives 38.41 dB at ss_hot on make pex's netlist, with the 0.15 nH lead that the sizing study now chooses (38.53 dB on the schematic). With the lead at 34.3 pH the same netlist gives 35.88 dB (doc/spst_layout.md).
   * - 5
     - CI time. A settled 400 ns transient at 5.8 GHz takes 14 to 25 s with merged devices and 203 s with 90 separate fingers. Six power points at 7 corners then take 14 to 142 minutes before anything else runs, against a 60 minute limit on a machine that may have only 2 cores.
     - major
     - The fix of finding 1 keeps the line steady, so each power point needs only a short window after the operating point. The project's extracted netlist merges parallel fingers. The p1db bench takes a few points near compression, and the switching bench takes its final envelope from a short steady-state run. .ci/run prints the time of each stage against a 40 minute budget on 8 cores (the architecture, section CI time budget).
     - Stage times printed by .ci/run. The wall time of each stage has been printed from the first commit, but the benches whose time it bounds are not built yet, gintar:review:5.
   * - 6
     - Stale builds. make signoff did not depend on make gds and make pex, and the layout faults named no build step. A patch to the drawing code would have been judged on the clean GDS and netlist that signoff copied, and would have passed.
     - minor
     - make signoff runs make gds and make pex first. Every layout fault has ``build = "make gds pex"``.
     - Each layout fault reported as caught. make signoff runs make gds and make pex first (Makefile). The two guard ring faults of signoff/primitives.toml patch the drawing code with ``build = "make gds pex"`` and are caught by the faults check of ``signoff run signoff/primitives.toml``. They would pass on the clean GDS that signoff copies, so each catch shows the build was redone.
   * - 7
     - Return loss with the example spiral. Three turns, 160 um across and 8 um wide, give 1.73 to 1.91 nH by the current sheet expression, where the first sizing assumed about 1.1 to 1.4 nH. S11 is then -9.1 to -10.0 dB at tt and ff_cold with a Q of 10.
     - minor
     - The spiral is sized from the inductance that the sizing study requires. L, k and area are treated as one budget.
     - sparams at ff_cold with the spiral model as drawn. The sizing study chooses among drawable spirals with the model: 2 turns, 250 um, 12 um, 20 um space (1.263 nH whole), with return loss of -25.4 dB or better at every corner on the schematic (make sizing). On make pex's netlist of the drawn switch the worst return loss is -12.43 dB (S11 and S22) at ff_cold, against the -10 dB rows. The extra capacitance of the line nodes to the substrate accounts for most of the difference (doc/spst_layout.md).
   * - 8
     - Driver static current. In the pass state the off devices leak up to 89 nA (ff_hot) into ctl_b through rbias, and this would be counted in the supply current of the driver.
     - minor
     - The quiescent bench measures the driver alone with its outputs unloaded. The leakage of the switch is reported apart, and the text of the row says so.
     - Quiescent bench at ff_hot. benches/quiescent.sp measures the driver alone with its outputs unloaded, 60.93 nA at ff_hot on the schematic, and prints the switch's ctl_b current apart, 3.93 uA there (``signoff sim signoff/spst.toml quiescent --schematic``). A second simulation of each device alone at the same bias sums to the same 60.93 nA (tests/test_driver_hand.py). On the drawn driver not built, gintar:review:8.
   * - 9
     - Halved-width fault. Halving only the middle device gives 31.1 dB at ss_hot, which passes.
     - minor
     - The fault halves the width shared by all three devices (22.7 dB with the first sizing). The corner at which each fault is caught is recorded below.
     - Planted fault on spec:isolation. On the schematic of the sizing study the shared width halved falls below 30 dB at ss_hot (26.74 dB), ff_hot (28.14 dB) and fs_hot (27.86 dB) (make sizing). The fault halved_width of signoff/spst.toml (device_fingers 44 to 22 in designs/spst.sizes) is caught on make pex's netlist at ss_hot (26.63 dB), ff_hot (28.03 dB) and fs_hot (27.75 dB).
   * - 10
     - Line bias gain. With floating gates, biasing the line cost loss (0.314 dB against 0.270 dB with the line at 0 V), so the reported gain can be negative.
     - minor
     - The figure is reported as measured, sign included. The row is a stretch row and gates nothing.
     - linebias bench. Not built, gintar:review:10.

The first review also found these points sound:

- every junction is reverse biased at the DC operating points
- either power-up order gives a valid state
- the block to pass loss while the bias settles stays within 0.04 dB
- with ideal edges, switching takes 2.7 ns to block and 11 ns to pass at tt, and 6.7 and 19.2 ns at ss_cold with the gate bypass
- the level shifter needs a pull-down width ratio of about 8:1 to 9:1 at sf_cold
- the area is near 0.1 mm2

Second review
-------------

The second review's figures are hand estimates from the plan and the SG13G2 process specification. Case 1 was also run on one device, since the switch is not drawn yet. The deck tests/cases/offstress_12dbm.sp places the shunt300 schematic in the off state on a 50 ohm through line biased at vdd, with 4 pF blocks, at ff_cold (3.63 V, -40 C). After 500 ns it gives a peak Vds and Vgd of 4.80 V at 12 dBm and 6.01 V at 18 dBm, and the p-well, fed through 10 kohm, swings from -0.25 to 0.32 V at 12 dBm and from -0.51 to 0.62 V at 18 dBm.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 28 8 26 18 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - 1
     - Line bias at vdd. In the pass state at ff_cold (vdd 3.63 V) and 12 dBm, each off device sees about 4.9 V from drain to source and from drain to gate, and 6.1 V at 18 dBm. The SG13G2 process specification gives a minimum drain-source breakdown of 5.2 V for the isolated 3.3 V nmos (BVDSSNIHV045, W x L = 10 x 0.45 um). The input_p1db row judges only compression, so no check fails. The architecture (section Switch, Hazards) compares the peaks with the rating only in the datasheet.
     - blocker (a device above breakdown)
     - Bias the line near vdd/2 in the pass state, for example with a rhigh divider from ctl_b. Make the peak Vds and Vgd at 12 dBm, compared with the rating of the kit, a failing project check.
     - The switch is not built. The case holds for the plan: the one-device run above gives 4.80 V at 12 dBm, above the 3.63 V supply, and 6.01 V at 18 dBm, above the 5.2 V breakdown.
     - The divider of the sizing study (a = 0.50, 520 and 520 kohm) keeps every pass-state peak at or below 3.09 V (make sizing). The block state exceeds 3.3 V, gintar:sizing:block_stress. The off_stress row is not built, gintar:review2:1.
   * - 2
     - Isolation is signed off without the resistance and inductance of the straps and ground. A shared coplanar ground of 30 pH between M1 and M3 (about 1.1 ohm at 5.85 GHz) alone limits isolation to about 29 dB, below the 30 dB row.
     - major
     - Put the strap and ground resistance and the partial inductances of the drawn ground, the straps and the centre tap lead into the netlist that the spec rows simulate. Give M1 and M3 separate ground returns.
     - The switch is not built. The shunt primitive is already signed off with wire resistance extracted (parasitics "rc"). This covers the straps of the device itself but not the ground of the switch.
     - The sizing study carries 1 ohm and 49.7 pH in a separate return per device (make sizing). gintar::spst splits the coplanar ground between M2 and M3 down to a bridge at the bottom edge, so M1 and M2 return to the ground of rf_in and M3 to that of rf_out, and the switch is signed off on make pex's netlist with the extracted ground resistance (38.41 dB at ss_hot). The partial inductance of the drawn ground is not in that netlist, which signoff's rule on inductors forbids (finding 11).
   * - 3
     - The junctions of the isolation well (p-well to buried layer and buried layer to substrate) are in no simulated netlist, so the p-well floats only in simulation. A well of about 1,500 um2 at a few tenths of fF/um2 gives hundreds of fF, which is about 100 ohm at 5.5 GHz against the 10 kohm feed.
     - major
     - Add both well junctions, with drawn areas and perimeters, and a substrate resistance to the simulated netlist of the shunt.
     - Fixed. The kit's diode library models both junctions (dpwdnw, ddnwpsub and their sum isolbox), but its diodes need a nodeset on every well node: without one ngspice settles at a p-well near -6.2 V (tests/cases/isolbox_op.sp). make pex therefore adds both junctions as capacitors at their reverse bias, from the wells measured on the GDS, and a substrate resistance, and the shunt cells are signed off on that netlist. On the issue 8 layout this moved Ron times Coff at ss_hot from 993.3 to 1027.9 fs. The shunt layout was then reworked to 894.1 fs (doc/shunt_layout.md).
     - signoff run of signoff/primitives.toml (shunt_ron_coff on build/pex), and tests/test_pex.py, which compares the capacitors with an ngspice AC run of the kit's diodes.
   * - 4
     - LVS of the switch reads the .mag view, while a KLayout step later adds EXTBlock and nSD for rhigh to the GDS. A missed nSD in one subcell turns rhigh into rppd (about 260 instead of 1,360 ohm per square). DRC still passes, and LVS on the .mag passes too.
     - major
     - A project check on the final GDS of the switch that every rhigh body in the .mag has its full layer set, and that their count equals the count in the netlist. A planted missing-nSD fault.
     - checks/resistor_layers.py reads every drawn cell's .mag view, schematic and final GDS. It fails when nSD, pSD or EXTBlock encloses a body by less than 0.18 um or SalBlock or the RES marker leaves part of it bare, when a body lies under nBuLay or another layer for which the kit's LVS deck drops poly resistors, when the body count differs from the schematic's rhigh count, and when the extracted netlist of the bench's cell holds another number of rhigh devices. It runs inside `signoff run` as the layers bench, whose figure the project row resistor_layers holds at zero.
     - signoff run of signoff/primitives.toml: row resistor_layers at 0 on all 17 cells, and the fault rhigh_nsd_missing (nSD left off the body of rb) caught. tests/test_resistor_layers.py and tests/test_resistor_layers_probe.py. On the switch's GDS it runs inside signoff run signoff/spst.toml (row resistor_layers, 0 faults on 11 bodies).
   * - 5
     - The series resistance in the spiral model has no temperature coefficient and no worst-case metal corner (wcs). Aluminium gains about 0.39 %/K, so a Q of 13 at 27 C becomes about 9.5 to 11 at ss_hot. The bench would still print 13 and spiral_q (min 12, stretch) would pass. Insertion loss at the hot corners would come out 0.1 to 0.3 dB too good.
     - major
     - Put the temperature coefficient and the worst sheet resistance into the model. Test Q at 27 C and 125 C against a hand calculation.
     - Fixed. Every series resistor of models/spiral.lib carries TC1RSTM2 (3800 ppm/K from 27 C), and the whole series resistance follows the kit's resistor corner to 14.5 and 7.5 mohm/sq at res_wcs and res_bcs. The bench runs the whole winding again at 27 and 125 C. spiral_sw gives Q 16.29 at tt and 27 C, 12.94 at 125 C, and 10.52 at ss_hot, where the stretch row misses 12 (gintar:primitives:spiral_q).
     - tests/test_spiral_model.py holds Q at 27 and 125 C from the bench to a hand calculation from the same R and L within 5 % (5.47 against 5.49, 4.35 against 4.30), with Q at 125 C lower, and the corner resistance to 14.5/11 and 7.5/11. The TopMetal1 and TopVia2 shares follow the TopMetal2 corner, a listed miss (test_resistance_at_the_metal_corners).

Review of the changed plan
--------------------------

After the second review the plan changed: the line follows ctl_b through a divider near vdd/2, make pex adds the isolation-well junctions, M1 and M3 get their own ground returns, the spiral resistance follows temperature and the metal corners, and a project check holds the rhigh layers of the GDS to the .mag view. The changed plan was given, with the requirements, to one reviewer who had no part in it, who worked small ngspice runs and a Magic GDS test. Its findings continue the numbering of the first review.

.. list-table:: Findings on the changed plan
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - make pex was to add the partial inductances of the ground straps and the centre tap lead as inductors. signoff accepts only kit devices, resistors and capacitors in a project's own extracted netlist, so every row of the switch would have ended as an error from the first build with the spiral.
     - blocker
     - make pex adds no inductor. The lead inductance becomes an instance parameter of the spiral model. The strap inductance stays in the sizing study, where 50 pH per shunt raised isolation (30.8 to 32.4 dB at 5.15 GHz in an ideal network), so leaving it out of the signed-off netlist errs on the safe side for isolation. The study checks return loss with it in place.
     - The sizing study (doc/sizing.md, make sizing) carries 1 ohm and 49.7 pH in each device's own ground return, and return loss stays at -25.5 dB or better at every corner with them. The lead enters the study as the lead parameter of the spiral model, and the study now chooses it (0.15 nH). gintar::spst draws the lead to that value, make pex measures it from the drawn Metal4 and Metal5 (150.00 pH), and the switch is signed off on make pex's netlist, which holds no inductor element.
   * - 12
     - Planted fault "rbias shorted" with ``build = "make gds pex"``. The re-extracted netlist joins ctl_b to the centre tap, signoff's comparison with the schematic fails, and the insertion loss row ends as an error, which the faults check does not count as a catch. The opened centre tap and a layout-only halved width fail the same way.
     - major
     - Two ``[[fault]]`` entries for each such fault: a patch that damages the layout alone and must fail lvs, and a patch that makes the same change in the layout and in the schematic writer, so that the netlists match and the spec row must fail. The halved width patches designs/spst.sizes.
     - The faults check of signoff/spst.toml: centre_tap_open and rbias_short (layout alone) are caught by lvs, rbias_short_both by spec:insertion_loss and halved_width by spec:isolation. centre_tap_open_both is not caught by spec:isolation (32.47 dB at ss_hot) and is listed as spst:faults:centre_tap_open_both (below).
   * - 13
     - Line bias at a return loss of 10 dB. A line peak of 1.66 V at 12 dBm needs a ratio of at least 0.559 to keep the line above 0 V at 2.97 V, which gives 3.69 V across the device at 3.63 V. The drains swing more than the ports (1.18 times the incident wave at M1). In the block state the on devices hold 3.63 V on the gate while M1's drain carries 0.155 V of RF, so Vgd reaches about 3.79 V, which a pass-state row never sees.
     - major
     - The ratio is chosen from the peaks at the device nodes. Its lower bound is physical: the off device must not conduct and its drain junction must not be forward biased by more than 0.3 V, at ss_cold and ff_hot. off_stress covers both states at 12 dBm.
     - Settled on the schematic by the divider scan of the sizing study (doc/sizing.md, make sizing). Ratios from 0.30 to 0.55 meet the 3.3 V rating and the lower bound, and with the divider of 1040 kohm that holds divider_current, a = 0.50 has the largest least margin (0.200 V, conduction at ff_hot). The block state exceeds 3.3 V at tt, ff_cold and sf_cold (up to 3.75 V Vgd), which no ratio changes, gintar:sizing:block_stress. On make pex's netlist through the driver, with 12 dBm held at ff_hot, the drain junctions are forward biased beyond 0.3 V, failing the lower bound, and the off_stress row is not built, gintar:review:13.
   * - 14
     - gintar_spst holds inductor3, so signoff runs the kit's KLayout LVS deck on its GDS. A GDS written by Magic from the .mag has no nSD or EXTBlock on rhigh, so rbias and rdown extract as plain poly and join ctl_b, the centre tap and vss. The deck also drops a poly resistor that lies over nBuLay.
     - minor
     - The spst configuration names the GDS after the KLayout layer step, the resistor layer check reads the same file, and every rhigh body stays off nBuLay.
     - spst lvs and checks/resistor_layers.py on the spst GDS. signoff's lvs of gintar_spst runs the kit's deck on the GDS after the layer step and matches 21 devices and 6 ports, and the bench layers of signoff/spst.toml runs the check on the same GDS with make pex's netlist (0 faults). The divider resistors lie in the spiral's hole, off every buried layer and the marker.
   * - 15
     - Only the spiral metal followed temperature. A 1 ohm strap from Magic is 1.38 ohm at 125 C, and isolation at ss_hot read about 0.65 dB high in an ideal network (30.8 against 30.2 dB).
     - minor
     - make pex gives every extracted metal resistor the metal's temperature coefficient.
     - make pex gives every extracted resistor the largest coefficient of the metals in the cell (3500 ppm/K in the shunt cells). tests/test_pex.py holds a 1 ohm Metal2 strap at 1.343 ohm at 125 C in ngspice against the hand value. In the sizing study the 1 ohm strap allowance carries the TopMetal1 coefficient of 3700 ppm/K (SG13G2 Process Specification Rev. 1.2, section 2.13), 1.36 ohm at 125 C. make pex of the switch gives every wiring resistor 3800 ppm/K (TopMetal2, the largest of its metals), and sparams at ss_hot on that netlist give 38.41 dB.

Review of the gate level and the spiral's coupling
--------------------------------------------------

The sizing study found the block state over the 3.3 V rating with ctl at vdd and a divider current over 5 uA at ff_hot. The plan then gave ctl a high level below vdd, a project row on the divider current and a -k option for gintar::spst. That change was given, with the requirements and the sizing results, to one reviewer, who worked on the project's switch schematic in ngspice and summed the partial inductances of the sizes' spiral. Its findings continue the numbering.

.. list-table:: Findings on the gate level and the spiral
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The sizes' spiral (3 turns, 122 um, 8 um wide, 2 um space) gives halves of about 0.35 nH with k near 0.57, not 0.45 nH with 0.3, because the two halves of a symmetric spiral interleave. Tight spirals of 2 to 4 turns give 0.56 to 0.66, so the user's ``gintar::spst top -stages 3 -k 0.3`` would be refused, and the current sheet expression has no k to pick with. With the drawn values isolation at ss_hot falls to 32.7 dB with ctl at vdd.
     - blocker
     - L and k come from a Greenhouse sum of the drawn segments, which make pex computes and gives to the model. The current sheet expression checks only the whole inductance. The geometries reach spaces of 40 um, and the sizing study chooses among drawable geometries and reports the range of k that can be drawn.
     - sizing/greenhouse.py reads the segments back from the drawn GDS and sums them, and make pex writes lh and k from that sum (tests/test_greenhouse.py holds the sum to closed forms within 2 % and to the current sheet expression within 10 %, and flow/spiral_pex.py refuses a drawing that differs from gintar::spiral's or a sum more than 10 % off). The sizes' spiral of 3 turns and 122 um gives 0.348 nH halves with k 0.556, which confirms the finding. The study (make sizing) chose among the 3706 geometries of gintar/spiral_table.tsv: 44 fingers and 2 turns, 250 um, 12 um wide, 20 um space, with 0.4645 nH halves and k 0.360, 35.72 dB at ss_hot and 0.60 to 0.89 dB of loss over the corners on the schematic (doc/sizing.md). A space of 24 um was added to the table, whose 3857 geometries now reach k 0.302 within 3 % of that inductance (2 turns, 210 um, 4 um wide), and the least drawable k there is 0.263. ``gintar::spst top -stages 3 -k 0.3`` draws that spiral, and tests/test_spst_package.py holds its model k within 0.02 of 0.3. The drawn switch gives 38.41 dB at ss_hot on make pex's netlist. The user's -k 0.3 switch, run through the same signoff in a copy with the sizes' 0.15 nH lead, passes drc and lvs and gives 40.25 dB of isolation at ss_hot and -11.95 dB of return loss at worst, but 2.69 dB of loss at ss_hot (2.41 dB at fs_hot) against the 2.5 dB row, because its 4 um trace has 2.2 ohm per half. The package draws what the user asks, and only the sizes' switch is signed off.
   * - 17
     - A gate level one threshold below vdd: an hv nmos diode drops about 0.9 V at ss_hot (ctl 2.07 V), and isolation falls to 31.1 dB with the sizes and 29.0 dB with the drawn spiral.
     - major
     - The diode form is an hv pmos diode of 10 to 50 um, which drops about 0.4 V. The driver study records isolation at ss_hot with the real level and the drawn spiral.
     - sparams at ss_hot and fs_hot through the driver, at or above 30 dB. The driver study (make driver-study, doc/driver.md) gives, for the chosen drop form on the schematic, ctl 2.67 V and 37.29 dB at ss_hot and 2.64 V and 38.57 dB at fs_hot, with the sizes' spiral. Through the drawn driver and the extracted switch not built, gintar:review:17.
   * - 18
     - The driver's pmos pair, its ctl_b buffer and ctl's output stage see 3.63 V from gate to source at ff_cold and sf_cold whatever their gate length, so every device held to 3.3 V was false with the driver on vdd.
     - major
     - off_stress covers every MOS device of both blocks. One of the driver forms puts its whole 3.3 V side on an internal rail, and each form records the driver's own peaks.
     - switching, quiescent and p1db benches printing the peaks of every driver device at ff_cold and sf_cold in both logic states. The driver study prints the largest |Vgs|, |Vgd| and |Vds| of every device of both blocks at 12 dBm in both states and through both edges. With the drop form every device stays at or below 3.25 V at the locked corners (driver 3.25 V, switch 3.22 V, sf_cold), and the diode form reaches 3.91 V (doc/driver.md). At 3.63 V above -40 C the drop form's rail rests at 3.15 to 3.40 V (review of the driver, case 1), gintar:review:18.
   * - 19
     - A regulated rail with a pmos pass device can only source current. If it rises to vdd while its loop and reference start, only the load discharges it, about 2 ms with 130 pF and 30 nA, and the block state then carries 3.63 V on the gates.
     - major
     - A sink or clamp on the rail, or ctl held low until the rail regulates.
     - The power-up bench (vdd ramped to 3.63 V in 1 us in the block state, printing the rail's peak and its time above 3.2 V). benches/powerup.sp ramps vdd to 3.63 V at every corner's process and temperature and also prints where the rail comes to rest. The rail form of the driver study rests at 3.63 V for 1.7 to 15.8 us, which confirms the finding. The chosen drop form's rail is a diode below vdd and never reaches vdd, but it rests at 3.30 to 3.40 V at ss_hot, ff_hot and fs_hot's process and temperature, gintar:review:19.
   * - 20
     - The switch devices cross saturation at the pass to block edge with up to about 3.1 V from drain to source (line bias plus RF at ff_cold and 12 dBm), so the claim that hot carriers do not apply was false.
     - minor
     - The claim is dropped. The switching bench prints each switch device's peak Vds while its drain current exceeds 1 % of its largest value, and off_stress holds it to 3.3 V.
     - The switching bench at ff_cold and 12 dBm. benches/switching.sp prints each device's peak Vds while it conducts, 2.65 to 2.66 V at ff_cold and 2.29 to 2.66 V over the corners on the schematic (``signoff sim signoff/spst.toml switching --schematic``). On the extracted switch and the drawn driver not built, gintar:review:20.

Review of the driver
--------------------

The driver study (doc/driver.md) chose a form of our own for the driver's 3.3 V side: a rail one hv pmos diode below vdd, held by a 100 pF reservoir and a bleeder, with a skewed input stage so that each pull-down turns on before the other lets go. That plan, with the requirements and the figures of the study, was given to one reviewer who had no part in it. The reviewer built the driver from the plan's description in ngspice with the kit's models, reproduced the plan's ctl levels within 5 mV at all seven corners, and worked the cases below. The figures in the second column are the reviewer's, except where a test is named. Each case has a test or a pending row.

.. list-table:: Cases of the review of the driver
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - vdd at 3.63 V above -40 C, inside the specification's independent supply and temperature ranges. The diode drop falls to 0.23 to 0.33 V at 125 C, so ctl rests at 3.33 to 3.40 V at 125 C and at 3.17 V at tt and 27 C, M1's gate to drain exceeds 3.3 V in the block state, and every driver device on vr sees the rail. In a 3.63 V power-up at ff and 125 C ctl is above 3.2 V from 11.7 us on.
     - blocker
     - None yet. A level referenced to vdd through any device whose threshold falls with temperature has the same limit, and all four forms of the study have it. The way forward is a limit on vr against a temperature-stable reference, for example a shunt limiter that engages above about 3.1 V.
     - tests/test_driver_review.py, test_ctl_stays_below_the_rating_at_the_top_supply (listed miss: 3.15 V at tt and 27 C, rail 3.38 V at ff and 125 C), and the powerup bench's rest values (3.30, 3.40 and 3.30 V at ss_hot, ff_hot and fs_hot). gintar:driver:top_supply_hot.
   * - 2
     - A burst of edges at 5 MHz, 100 ns in each state. Each cycle takes about 15 pC from the reservoir, and the diode at tens of nA does not refill it. At ss_hot after 20 us ctl_b is at 1.81 V, the line at 0.92 V, and the drain low point at 12 dBm is -0.34 V, past the 0.3 V forward bias limit. At 1 MHz it holds.
     - major
     - None in the circuit yet. The specification gives no toggle rate. A rate or a least dwell time must be stated, and the reservoir and the diode sized for it.
     - tests/test_driver_review.py, test_reservoir_holds_a_burst_of_edges (listed miss, ctl_b 1.81 V at ss_hot after 20 us). gintar:driver:toggle_rate.
   * - 3
     - After the block to pass edge the line regains its bias through the 1040 kohm divider in 230 to 640 ns without RF. With 12 dBm present and 10 pF DC blocks in the reviewer's one-node line, rectification held the line at 0.47 V at ss_cold, with the drain low point at -0.59 V 50 ns after the edge and -0.51 V after 1 us (-0.49 and -0.34 V at ff_hot).
     - major (to be confirmed on the switch)
     - None yet. A short precharge of the line at the pass edge, or less capacitance for the divider to charge.
     - Not run on the project's switch, whose DC blocks are 4 pF and whose line is distributed. gintar:driver:line_recharge.
   * - 4
     - The first block edge after a long pass state starts with vr 0.2 to 0.25 V low from the divider current and loses 0.12 V more to the edge charge. At ss_hot ctl is 2.24 V 50 ns after the edge and 2.61 V after 200 us, against 2.67 V settled, which the reviewer puts at about 1.2 dB of isolation per shunt stage below the settled figure.
     - minor
     - Isolation is quoted at the settled gate level. A stiffer rail, which cases 1 and 2 need too, fixes it.
     - Not run on the project's switch. gintar:driver:first_block_edge.
   * - 5
     - The input at mid level (undefined at power-up, or a slow edge). At tt with the input at 0.6 V the driver draws 45 uA from vdd and 15 uA from vddl, the rail falls to 2.27 V, and ctl and ctl_b are both low.
     - minor
     - A Schmitt input, and a pull-down so that an undefined input means block.
     - tests/test_driver_review.py, test_input_at_mid_level_draws_no_supply_current (listed miss, 42 uA from vdd at tt). gintar:driver:input_states.
   * - 6
     - vdd up before vddl. With both pull-downs off the pmos pair cannot hold a low node, the outputs are undefined (both at 2.88 V at tt in the reviewer's run) and the 3.3 V side draws 3.7 to 10 uA. The rail stays at or below 3.03 V.
     - minor
     - A power-on hold to block, or a keeper on x1 in the vdd domain.
     - tests/test_driver_review.py, test_block_state_without_vddl (listed miss, both outputs at 3.22 V at tt). gintar:driver:input_states.

The reviewer also found these points sound:

- the static current with the outputs unloaded, at 3.63 V from -40 to 125 C, vddl at 1.08 and 1.32 V and all five processes, is at most 88 nA
- with no edges, the pass-state ctl_b sag under up to 7.4 uA leaves the drain low point at -0.22 V at ss_cold and -0.10 V at ff_hot
- the level shifter flips at every corner and at ss and 3.63 V at -40 C and ff and 3.63 V at 125 C, the gates reach 90 % in 18 to 27 ns to block and fall below 0.5 V in 9 to 13 ns to pass, and the skewed input gives a short overlap with both pull-downs on and never one with both off
- the power-up with vddl present approaches its level from below with no overshoot
- with vddl late at -40 C the rail stays at or below 3.06 V

The reviewer did not run mismatch of the level shifter, latch-up or power-down (a fast fall of vdd forward biases the rail diode's drain into its well through the 100 pF), glitches of the input, a device by device peak audit with RF, or isolation on the distributed switch.

Guard ring check
----------------

Extraction cannot see a missing guard ring or buried layer, so the project's own check (checks/guard_ring.py, rules in the README) fails a shunt device without its closed p+ ring, its closed n+ ring on the isolation well, a closed NWell-nBuLay ring, or nBuLay under the device, both rings and the whole isolated p-well with the nmosi.b enclosure. It reads geometry only. The wiring of the rings is left to LVS, and the spacing rules around them to the kit's DRC.

The first form of the check was probed with 30 constructed GDS cases, written to break it. The cases below failed it, and each fix has a test in tests/test_guard_ring.py. The remaining cases (hierarchy with rotated and mirrored arrays, rings from overlapping pieces, rings with 45 degree edges, keyhole boundaries, odd database units, OASIS and gzipped input, butted taps, path rings) gave the right answer before the fixes and again after them.

.. list-table:: Probe of the guard ring check
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - nBuLay drawn as an island under the device and a frame under the NWell ring, with p-well on substrate between them. Passed.
     - major
     - The whole p-well inside the NWell-nBuLay ring must lie on nBuLay (nbl.cover).
     - test_nbl_in_two_parts_leaves_pwell_on_substrate
   * - 2
     - A 1.6 um hole in nBuLay inside the isolated p-well, clear of the device and rings. Passed, and so did a p+ tap 0.5 um from such a hole.
     - major
     - As case 1. nmosi.b is now measured on every Activ in the isolated p-well, not only on the device and its p+ ring.
     - test_nbl_hole_in_pwell_fails
   * - 3
     - nBuLay:block across the isolated p-well, clear of the device and rings. Passed.
     - major
     - As case 1.
     - test_nbl_block_across_pwell_fails
   * - 4
     - The only n+ ring lies on a second NWell ring with its own nBuLay, across p-substrate from the isolation ring, so the isolation well floats. Passed.
     - major
     - The n+ ring must lie on NWell joined to the NWell-nBuLay ring through NWell or nBuLay (nring.nwell).
     - test_nring_on_unconnected_nwell_fails
   * - 5
     - An NWell island under one gate finger, and a second device lying wholly on an NWell island inside the rings. Both passed, and the second device was not counted.
     - major
     - Gates are found over any n-type Activ in ThickGateOx, NWell included, and a device whose Activ lies on NWell fails (device.pwell).
     - test_nwell_under_a_finger_fails, test_device_on_nwell_island_is_found
   * - 6
     - GatPoly drawn across both tap rings, which leaves Activ without source/drain implant under it. Passed.
     - minor
     - GatPoly is taken out of the ring Activ, so the rings are open there.
     - test_gatpoly_across_rings_opens_them
   * - 7
     - Cont overlapping the p+ ring by 5 nm and hanging over field counted as ring contacts. Passed.
     - minor
     - Only a Cont lying wholly on the ring counts.
     - test_cont_off_the_ring_does_not_count
   * - 8
     - n+ ring on nBuLay that the process generates under NWell wider than 3 um. Failed nbl.cover.
     - minor
     - nBuLay is derived as the kit's DRC deck derives it. A ring of exactly 3.0 um still fails, because the deck generates nothing there while the layout rules (section 4.2) do. No fix, the check follows the deck.
     - test_nbl_generated_under_wide_nwell_counts
   * - 9
     - A cell within 0.5 um of the 32-bit coordinate limit crashed with a traceback, and one slightly farther in gave wrong widths without an error.
     - minor
     - A cell that reaches within 200 um of the limit is refused with exit 2.
     - test_coordinates_past_range_fail_cleanly
   * - 10
     - Widths and enclosures were searched over the whole extent of a layer, which gave false fails across millimetres.
     - minor
     - The search stops at 100 um, and a larger figure is printed as "over 100".
     - test_devices_far_apart_pass
   * - 11
     - An empty cell was marked at (-2147483.648, -2147483.648) um.
     - minor
     - The finding says the cell is empty.
     - test_empty_cell_fails
   * - 12
     - Run time grew with the square of the device count (256 devices in 16 s).
     - minor
     - Rings are searched only among polygons whose bounding box holds the device. In the probe's rerun after the fix, 144 devices took under 4 s.
     - probe run only, the switch holds three devices
   * - 13
     - A p+ ring joined only at a kissing corner fails pring.width, but the place printed is on another edge of the ring.
     - minor
     - None. The rule and the verdict are right.
     - listed here

Sizing study probe
------------------

The measurement and comparison code of the sizing study (sizing/) was probed with constructed inputs written to break it: unequal values in both orders, values just past each limit, NaN and inf, unsorted and repeated times, rounded band edges, and malformed size files read by both the Tcl and the Python reader. The cases below failed. The probe's tests are in tests/test_sizing_probe.py, and each case is held there. Rounded band edges, CRLF files, unsorted time, compression curves that cross 1 dB twice, and 20,000-line size files gave the right answer before the fixes.

.. list-table:: Probe of the sizing study
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - settled_run with three first windows and restarts, on a line whose window means run 1.0, 0.8, 0.7, 0.65, 0.655, 0.7. Window 4 was taken as settled, though window 5 of the same run lies 45 mV higher.
     - major
     - A window is taken only when every later window of the run agrees with it within 10 mV.
     - test_settled_run_refuses_turning_point, test_line_that_turns_back_is_not_taken
   * - 2
     - Agreement of -20.0 against -20.1000004 dB passed, because the difference was rounded to 1e-6 dB before the 0.1 dB limit.
     - minor
     - The limit is applied with a relative margin of 1e-12, enough for the binary form of 0.1 only.
     - test_agreement_just_past_limit_by_half_a_microdecibel
   * - 3
     - A point such as ("5.5 GHz", -20) in the agreement raised a bare ValueError naming neither side nor place.
     - minor
     - An unreadable point raises the comparison's own error with its place.
     - test_agreement_unreadable_point_raises_its_own_error
   * - 4
     - figures() given a block-state sweep filed under pass returned 40 dB of insertion loss.
     - minor
     - A sweep filed under the other state is refused.
     - test_figures_refuse_sweep_filed_under_other_state
   * - 5
     - worst() with an unknown pick returned the first point in the band.
     - minor
     - An unknown pick is refused.
     - test_worst_refuses_unknown_pick
   * - 6
     - pick() chose a row whose isolation at ss_hot was NaN.
     - minor
     - A row with a figure that is not a number stops the choice.
     - test_pick_skips_row_without_isolation_figure
   * - 7
     - crossing() returned a time before its start time when the crossing sample lay after it.
     - minor
     - The interpolated crossing time is held to the start time.
     - test_crossing_not_before_after
   * - 8
     - input_p1db() with a NaN compression returned no P1dB.
     - minor
     - A power or compression that is not a number raises.
     - test_p1db_with_unreadable_point_is_not_none
   * - 9
     - Peaks read on 40 samples a period were up to 0.31 % of the swing low, in the passing sense against the 3.3 V rating.
     - minor
     - Peaks and troughs are refined by a parabola through the extreme sample and its neighbours.
     - test_stress_peak_between_samples
   * - 10
     - Size files: list quoting, braces, form feeds and no-break spaces, a byte order mark, 1e400, 010 and 0x10 were read differently by the Tcl and Python readers, or read at all.
     - minor
     - Both readers match one line pattern. A value is a decimal number without a leading zero or a word that starts with a letter, and anything else is refused by both.
     - test_sizes_tcl_list_quoting, test_sizes_unbalanced_brace, test_sizes_unicode_line_breaks_and_spaces, test_sizes_byte_order_mark, test_sizes_infinite_value_refused, test_sizes_radix_prefix_read_alike
   * - 11
     - sizes.write() wrote a value with a space or a newline, which read back as something else.
     - minor
     - write() refuses a value that would not read back.
     - test_sizes_written_value_reads_back
   * - 12
     - The device table reader of sizing/device.py took a negative Ron, a zero Coff and a negative Roff.
     - minor
     - Every figure and size must be positive.
     - test_device_readers_refuse_non_positive_figures
   * - 13
     - A descending frequency list passed to the ideal decks gave an unclear error from the parser.
     - minor
     - The grid is refused as not ascending.
     - test_sweep_points_refuse_descending_grid
   * - 14
     - The ideal-network table reader accepts a width 1e-3 off its finger count and two rows 1e-7 um apart, where the device reader refuses both.
     - minor
     - The ideal-network study reads the table through the device reader, so there is one reader.
     - test_device_readers_agree_on_width

make pex probe
--------------

flow/pex.py was probed with constructed GDS cells and netlists written to break it: wells inside and beside wells, labels on other layers and in subcells, substrate nodes of other names, odd netlist forms, odd corner values and encodings. The cases below failed it or were judged. Two pockets, touching wells, a ring partly off nBuLay, a PMOS well apart from the isolated one, labels on the tap edge, the same nets on two wells, upper-case cards, continuation lines, values such as 1.5k and 3f, two top cells, a 5 nm database unit and a 2 mm well gave the right answer. The probe also ran pex on the real shunt300 files and found the output right. Each case below is held in tests/test_pex_probe.py.

.. list-table:: Probe of make pex
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An NWell island inside the isolated p-well was counted as p-well (119 instead of 95 um2), and a second ring nested in the pocket was counted as one p-well of 999 um2.
     - major
     - A pocket that holds NWell is refused.
     - test_nwell_inside_pocket_refused, test_nested_well_refused
   * - 2
     - A Metal3 label of the line over an unlabelled p+ tap made the line the p-well net (Cpex_pwell1 line well). A note text on layer 63/63 over a labelled tap refused the cell as two nets.
     - major
     - Only Metal1 labels of the top cell name a tap.
     - test_label_of_other_layer_not_taken, test_note_text_ignored
   * - 3
     - With the substrate named VSUBS, the junctions went to a new node while Magic's substrate kept its tie to node 0, and the file only said so in a comment.
     - major
     - A cell with wells and no substrate node untied_substrate is refused.
     - test_substrate_of_other_name_refused
   * - 4
     - A tie of the substrate to the ground port was kept and shorted the substrate resistance.
     - minor
     - Ties to node 0 and to the ground port are removed. A resistor from the substrate to any other net is refused.
     - test_tie_to_ground_port_removed, test_substrate_resistor_to_other_net_refused
   * - 5
     - vdd = true was read as 1 V, vdd = nan wrote a capacitor of nan, vdd = inf wrote 0 F, and corner = 5 crashed with a TypeError.
     - minor
     - A corner must be a table with a name and a positive finite number for vdd.
     - test_corner_values_refused
   * - 6
     - A Latin-1 byte in the netlist or the limits file crashed with UnicodeDecodeError.
     - minor
     - Both are refused with pex's own error.
     - test_netlist_not_utf8_refused, test_corner_values_refused
   * - 7
     - ``.end`` after ``.ends`` was refused.
     - minor
     - Accepted.
     - test_netlist_forms
   * - 8
     - Labels inside a subcell are not read, so a well drawn and labelled in a subcell is refused as unlabelled.
     - minor
     - None in this issue. Magic names such nets by instance, and the switch will label its wells in the top cell. The message says that a Metal1 label in the top cell is missing, and the README says so.
     - test_labels_in_subcell_refused
   * - 9
     - An NWell without nBuLay joined to the ring adds its area to the buried-layer junction (500 instead of 200 um2).
     - none
     - None. It is one n-region with the isolation well, and its junction to the substrate is of the same kind. The README says so.
     - test_joined_nwell_counts_in_buried_junction
   * - 10
     - R cards with parameters and M or D cards are refused.
     - none
     - None. Magic writes neither for this kit, and pex would otherwise have to merge a second tc1. The README states the card forms it reads.
     - test_netlist_forms

Resistor layer check probe
--------------------------

checks/resistor_layers.py was probed with 54 constructed cases written to break it: implants with holes, notches and several pieces, layers on other datatypes, corner-touching and overlapping bodies, subcells at every orientation, nested and used twice, magscale that differs between parent and child, GDS of other database units, and schematics with comments, continuation lines, includes, library sections and R cards. The cases below failed it. Holes and notches in nSD, pieces that together cover the body, implants in a GDS subcell, 7/21 and 32/21 standing in for nSD and nBuLay, bodies abutting nBuLay, a 4 mm body, every orientation and database unit tried, and nested subcircuits used twice gave the right answer before the fixes. The cases are held in tests/test_resistor_layers_probe.py and tests/test_resistor_layers.py.

.. list-table:: Probe of the resistor layer check
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A schematic rhigh with M=2 in upper case was counted once, and an RHIGH model not at all, so two drawn bodies failed the count.
     - minor
     - Parameter and model names are read without regard to case.
     - test_schematic_with_upper_case_m_counts_twice, test_extracted_upper_case
   * - 2
     - Two bodies that meet only at a corner were counted as one body, while Magic extracts two resistors.
     - minor
     - Bodies are merged with corner-touching pieces kept apart.
     - test_bodies_touching_at_a_corner_are_two
   * - 3
     - A body drawn with a slanted edge (a tri line) was read without that part, so a part outside the implants passed.
     - major
     - A slanted body is refused as unreadable (exit 2).
     - test_triangle_of_body_outside_implants_fails
   * - 4
     - A body under nSD:block or ThickGateOx passed, while the kit's KLayout LVS deck drops every poly resistor under these and under Activ, PWell:block, TRANS, EmWind, EmWiHV, the recognition layers, IND and Substrate.
     - major
     - Every layer of the deck's exclusion fails the body, as nBuLay did. SalBlock and the RES marker must also cover it, since the deck needs both.
     - test_nsd_block_over_covered_body_fails, test_thick_oxide_over_body_fails, test_body_one_step_under_inductor_marker_fails, test_body_without_salblock_fails, test_body_without_resistor_marker_fails
   * - 5
     - A $ or // comment after an instance was read as part of it, so a comment naming rhigh counted an rppd as rhigh, and a comment after rhigh hid it.
     - major
     - Both comment forms are cut, as ngspice cuts them.
     - test_dollar_comment_naming_rhigh_is_not_the_model, test_end_of_line_comments_after_rhigh
   * - 6
     - Spaces around = (m = 2) made the model word 2, so rhigh was counted 0.
     - minor
     - Spaces around = are removed before the card is split.
     - test_spaces_around_equals
   * - 7
     - .inc was not read as .include, and .lib FILE SECTION was not followed.
     - minor
     - Both are read, and a .lib call reads only its section.
     - test_short_include_card, test_lib_section
   * - 8
     - A file that includes itself through ./ ended in a Python traceback.
     - minor
     - Include loops are found on the real path and refused (exit 2).
     - test_file_including_itself_through_dot_folder_is_refused
   * - 9
     - R cards of rhigh, as the kit's KLayout LVS deck writes its extracted resistors, were not counted in --extracted netlists.
     - minor
     - R cards that name rhigh count in extracted netlists. In a schematic they do not, because ngspice refuses them.
     - test_extracted_r_cards_of_kit_deck, test_r_card_is_not_the_kit_rhigh

Primitive layout probe
----------------------

gintar::rbias and gintar::cblock were drawn at 61 option values at the edges and corners of their ranges (widths from 0.5 to 10 um with 0 to 40 bends, segments from 0.5 to 200 um, values at each end of each width's range and where the folding changes, plates from 1.14 um to 75 um in both orders) and run through signoff's DRC and LVS, the resistor layer check, and ngspice on the schematics. LVS passed every cell, the extracted w, l and b of every resistor agreed with its schematic within 0.011 %, and every schematic came within 0.11 % of the value its title gives. The cases below failed. After the fixes all 61 cells pass DRC and LVS (the same signoff run in a scratch copy).

.. list-table:: Layout probe of the bias resistor and the capacitor
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Plates with a side of 1.165, 1.205, 1.335, 1.375, 1.415, 1.455, 1.545, 1.585 or 1.625 um got TopMetal1 1.635 um wide and failed TM1.a. The widening of half a grid step was rounded inward on both sides.
     - major
     - The widening is rounded up to whole grid steps on each side.
     - test_cblock_top_metal (every side listed)
   * - 2
     - With -kohm and automatic folding at -w 9 and above, values such as 5.51 to 6.28 kohm at -w 10 were refused for segments under 1 um, although no -bends was given.
     - minor
     - Automatic folding stops short of a fold whose segments would be under 1 um, and the body stays straight past 40 um.
     - test_rbias_wide_fold
   * - 3
     - A plate of 74.995 um was written as 75u in the schematic, because sizes were printed with four digits.
     - minor
     - Sizes are printed with six significant digits.
     - test_cblock_schematic (case five_digits)
   * - 4
     - The cblock bench read Im(Y) / omega, which falls short of the series capacitance by 1 / (1 + (omega R C)^2) when the plates have series resistance (2,600 fF behind 2 ohm read 2,518.7 fF).
     - minor
     - The capacitance is taken from the impedance.
     - test_cblock_bench.test_series_resistor

Corners at which faults are caught
----------------------------------

The faults of the architecture (section Planted faults) are listed below. The two guard ring faults and the missing nSD are caught by layout checks, which have no corner, and so are the layout-only entries that must fail lvs. The figures of the spec entries are those of make pex's netlist of the faulty switch.

.. list-table:: Planted faults
   :header-rows: 1
   :widths: 40 30 30

   * - Fault
     - Must fail
     - Caught at
   * - Width shared by all three shunt devices halved (tests/faults/halved_width.patch, device_fingers 44 to 22)
     - spec:isolation
     - caught at ss_hot (26.63 dB), ff_hot (28.03 dB) and fs_hot (27.75 dB)
   * - Centre tap lead opened in the assembly, layout only (tests/faults/centre_tap_open.patch, a 4 um opening halfway down the lead)
     - lvs
     - caught, no corner
   * - The same opening, and M2's drain left off the centre tap in the schematic writer (tests/faults/centre_tap_open_both.patch)
     - spec:isolation
     - not caught at any corner. It comes closest at ss_hot with 32.47 dB (33.67 dB at fs_hot, 34.06 dB at ff_hot), listed as spst:faults:centre_tap_open_both
   * - Line bias resistor shorted in the layout (tests/faults/rbias_short.patch, a Metal1 link across both heads of rbias)
     - lvs
     - caught, no corner
   * - The same link, and rbias a wire in the schematic writer (tests/faults/rbias_short_both.patch)
     - spec:insertion_loss
     - caught at every corner, 29.01 to 29.76 dB against 2.5 dB
   * - p+ ring of a shunt opened (tests/faults/pring_open.patch, a 0.3 um slot in the top side)
     - guard ring check
     - caught on every shunt cell, rule pring.closed (faults check of signoff/primitives.toml)
   * - Buried layer of a shunt removed (tests/faults/buried_layer_removed.patch)
     - guard ring check
     - caught on every shunt cell, rule nbl.cover (faults check of signoff/primitives.toml)
   * - nSD left off one rhigh body in the final GDS (tests/faults/rhigh_nsd_missing.patch, the layer step skips the body of rb)
     - checks/resistor_layers.py
     - caught by the project row resistor_layers ("body has no nSD" on rb), faults check of signoff/primitives.toml

Probe of the spiral
-------------------

The spiral work (gintar::spiral, the layer step, the LEF writer, make pex for spirals, the Greenhouse code and its table, the model and the bench) was probed by one reviewer who had no part in it, with the requirements, the plan and the code, on copies of the repository. The reviewer ran every case below, drew 59 variants through signoff DRC and LVS in a copy, and compared the Greenhouse sum with its own Neumann integral over the drawn centre lines (halves within 0.1 to 1.7 %, the whole within 0.9 %). The last two rows were found while the tests were written. Every case has a test, and a case not yet fixed is a listed miss in tests/misses.

.. list-table:: Probe of the spiral
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A TopMetal1 strap under lc's left side from turn 1 to turn 3, joined by a TopVia2 cut at each end. DRC, LVS and signoff's pex check passed, and make pex wrote the clean L with a doubled rdc.
     - blocker
     - make pex compares the GDS metal and the marker with the winding that gintar::spiral draws for the schematic's w, s, d and nr_r, the Greenhouse sums with those of the generated segments, and the TopVia2 cuts of each half.
     - test_strap_under_the_turns_is_refused (tests/test_spiral_probe.py) and the edited copies of tests/test_spiral_flow.py
   * - 2
     - 44 rows of the table, for example 2 turns, 140 um, 4 um, 6 um, put every vertex on the 10 nm grid, and Magic then writes no magscale line. The LEF writer and make pex stopped.
     - major
     - A view without magscale counts in lambda.
     - test_lambda_row_ports_in_five_nanometre_units, test_lambda_view_end_to_end
   * - 3
     - -width 2 failed TM2.a on every diagonal (1.993 um), because the octagon sides round to the grid.
     - major
     - -width starts at 2.01 um.
     - test_width_two_is_refused
   * - 4
     - -od from 400.01 to 500 um failed GFil.i, because the GatPoly nofill that Magic writes over the marker is then over 400 um wide.
     - major
     - -od ends at 400 um.
     - test_od_over_400_is_refused
   * - 5
     - One turn drew, but its halves face each other across the hole with a negative mutual, so make pex refused every one, and at 2 um the layer step found the marker too narrow for the device name.
     - major
     - -turns starts at 2.
     - test_one_turn_is_refused
   * - 6
     - 3 turns of 8 um at 2 um space from 110 to 122.24 um draw clean in DRC and LVS but are refused, because the side rule counts the whole jumper, the via and 0.1 um.
     - major
     - None yet. The rule errs on the side of a clean drawing, and the table and the sizing study only see what it allows.
     - test_short_sides_that_draw_clean, a listed miss
   * - 7
     - The current sheet check ran nowhere, and 59 drawable geometries lie more than 10 % from it (2 turns, 70 um, 4 um, 2 um at -13.7 %).
     - major
     - make pex fails beyond 10 %, and the table leaves such geometries out.
     - test_table_within_the_current_sheet, test_pex_current_sheet_limit
   * - 8
     - An inductor3 instance without k simulated with k = 0 (0.782 instead of 1.228 nH), and without cs, cp or lead as zero.
     - major
     - These default to -1 and the model refuses a negative value.
     - test_instance_without_a_parameter_is_refused, test_bad_instance_fails
   * - 9
     - At res_wcs the model scales the whole rdc by the TopMetal2 factor, while TopVia2 and TopMetal1 spread differently, so lc reads 9.5 % low at res_wcs and 6.4 % high at res_bcs.
     - minor
     - None yet. The model would need the shares of each layer.
     - test_resistance_at_the_metal_corners, a listed miss
   * - 10
     - The ct label moved onto the outer ring gave 1.549 and 0.081 nH halves and k 0.208 without a complaint from make pex (LVS does refuse it).
     - minor
     - make pex compares the sums with the generated winding.
     - test_tap_on_the_outer_ring_is_refused
   * - 11
     - An unlabelled small copy of the winding in the hole was left out of the segments.
     - minor
     - The drawing comparison, and Magic's two nets, refuse it.
     - test_copy_in_the_hole_is_refused
   * - 12
     - The bench's post script reads the spirals by line prefix, so a deck with the two instances exchanged would print lc's figures as the row's, and it accepts Q at 125 C not below Q at 27 C.
     - minor
     - None. The deck's structure test holds which cell each instance is, and Q falling with temperature is a property of the model that tests/test_spiral_model.py holds.
     - test_swapped_spirals_are_told_apart, test_hot_q_not_below_cool_is_refused, listed misses
   * - 13
     - The schematic's capacitance estimate for lc was 62.6 fF against Magic's 101.4 fF.
     - minor
     - The estimate counts fringe on every metal edge (124 fF for lc), which errs high on tight windings and is close on wide ones.
     - test_schematic_cs_not_below_magic
   * - 14
     - For 4 turns of 20 um at 2 um space the Greenhouse k is 0.668, against 0.688 from eight filaments across each trace.
     - minor, uncertain
     - None. The whole inductance agrees within 0.5 %, and the switch's spiral has 12 um traces 20 um apart.
     - test_greenhouse_coupling_of_a_wide_winding, a listed miss
   * - 15
     - A geometry that no -od draws is refused without an allowed -width or -space.
     - minor
     - None yet.
     - test_refusal_without_an_od_gives_width_or_space, a listed miss
   * - 16
     - make pex took TopMetal2 and TopMetal1 without TopVia2 for the winding's capacitance, so Magic saw several nets; it refused Magic's FLOATING marker on a one-net winding; and it added up substrate capacitors of two nets without noticing.
     - major
     - The winding takes TopVia2 as well, the marker is read, and the winding must be one net.
     - test_pex_end_to_end, test_capacitance_floating_winding, test_capacitance_refusals
   * - 17
     - At a need equal to the side in floating point (2 turns, 160.46 um, 2.01 um, 21 um), the side rule refused with both printed as 45.74 um.
     - minor
     - The comparison allows 1e-9 um.
     - test_side_equal_to_its_need

Probe of the switch
-------------------

The assembled switch (gintar::spst, make pex of the switch, the sparams bench, signoff/spst.toml and its faults) was probed by one reviewer who had no part in it, with the requirements, the plan and the code, on copies of the repository. Each case was worked through make gds, make pex and ``signoff sim`` or ``signoff run`` in a copy. The figures in the second column are the reviewer's. Every case has a test in tests/test_spst_probe.py, and a case not yet fixed is a listed miss in tests/misses.

.. list-table:: Probe of the switch
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every source stack from Metal3 to TopMetal2 cut down to one TopVia2 left make pex's netlist unchanged (0.31 ohm from each device's source to vss). Counting the cuts gives 2.78 ohm per stack, and isolation at ss_hot would fall to 31.2 dB, or 28.6 dB with the 33 pH lead of the time, below the 30 dB row. Magic's hierarchical resistance extraction leaves out the vias that the top cell stacks on a subcell's metal.
     - blocker
     - make pex extracts a flattened copy of the switch, which keeps only the top cell's labels.
     - test_thin_source_stacks_reach_the_netlist. The flat extraction raised the loss at ss_hot from 1.43 to 1.58 dB.
   * - 2
     - 88 of the 132 fingers, all of M2 and M3, had no drain and source areas in make pex's netlist, so the kit's model took its default junctions.
     - major
     - The flat extraction gives every finger its areas.
     - test_every_finger_keeps_its_junction_areas. The worst return loss went from -11.27 to -12.43 dB.
   * - 3
     - A switch whose divider is open, or that drives current into ctl_b, passed the row divider_current (at most 5 uA), while an open divider leaves the line at vdd.
     - major
     - The project row has a floor of 1 uA. The least good value is 1.92 uA at ss_cold.
     - test_open_divider_fails_the_divider_row, test_sourcing_switch_fails_the_divider_row
   * - 4
     - The lead was the bounding box of one Metal5 piece. A dead-end stub of Metal5 past the pad raised it from 33.3 to 55.8 pH and isolation at ss_hot by 0.8 dB, a neck to 2 um left it unchanged, and a lead on Metal4 alone for part of its run was counted short.
     - major
     - The lead is the piece of Metal4 and Metal5 through the centre tap's label, from its lowest point up as far as it stays as wide as at the label, at its narrowest section.
     - test_dead_end_stub_leaves_the_lead_unchanged, test_necked_lead_is_not_taken_at_its_widest, test_lead_on_metal4_alone_is_counted_whole, test_plain_lead_is_the_bar_formula
   * - 5
     - The lead's return runs in the ground beside its window, and the bar formula ignores it. By estimate the loop is 70 to 111 pH against 150 pH, which would give 35.9 to 37.3 dB at ss_hot against 38.4 dB.
     - major
     - None yet. No field solver is installed, and the return's share of the current is not known without one. The isolation rows hold with the loop at its estimated least.
     - test_lead_in_a_ground_window_counts_its_return, a listed miss
   * - 6
     - rhigh with bends comes out of Magic with its whole length and no b, 2.46 % above the kit's value for the drawn body (divider_ua 4.713 against 4.828 uA at ff_hot).
     - minor
     - None yet. Both lie inside the 5 uA row.
     - test_divider_resistance_matches_the_folded_body, a listed miss
   * - 7
     - The switch has no substrate tie. make pex returns the substrate through 4409 ohm of spreading resistance. On the netlist before the flat extraction, a tie of 10 ohm cost 0.24 dB of loss and brought the return loss at ff_cold to -10.34 dB.
     - major
     - None yet. A tie ring needs its own layout and extraction study, and it would move the return loss close to the row.
     - test_substrate_is_tied_beside_every_well, a listed miss
   * - 8
     - The hole of the spiral was open to metal fill on every metal, while the winding is closed to it.
     - minor
     - gintar::spiral paints the kit's fill block (160/0) over the hole.
     - test_fill_is_kept_out_of_the_spiral_hole
   * - 9
     - The schematic puts inductor3's substrate pin and the rhigh bulks on node 0, while make pex puts them on the substrate and vss. This matters only where vss is not node 0.
     - minor
     - None. The kit's LVS deck finds the untied substrate as a net of its own, and a schematic on vss fails its match.
     - test_schematic_returns_to_its_own_ground, a listed miss
   * - 10
     - The centre tap open is the mildest credible open. On the schematic an open drain of M1 gives 25.45 dB at ss_hot, and an open gate feed of M1 25.03 dB.
     - minor
     - None. The architecture plants the centre tap open, and it stays listed.
     - spst:faults:centre_tap_open_both
   * - 11
     - The spiral extracted with its real winding and as the ports-only abstract couples 79.86 and 79.34 fF to vss, and its winding has 149.5 fF to the substrate against the schematic's 146.1 fF. Sound.
     - none
     - 
     - test_winding_couples_little_to_the_assembly
