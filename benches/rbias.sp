rbias bench: DC resistance of every bias resistor variant against the value asked for

* The divider sees about vdd across its resistors, so each variant is
* measured with vdd across it. The values asked for are those of
* designs/primitives.tcl; the -w and -l variants ask for the kit's formula.
Xline line 0 rbias_line
Vline line 0 dc {vdd}
Xrb rb 0 rb
Vrb rb 0 dc {vdd}
Xgate gate 0 rbias_gate
Vgate gate 0 dc {vdd}
Xwell well 0 rbias_well
Vwell well 0 dc {vdd}
Xmin min 0 rbias_min
Vmin min 0 dc {vdd}
Xmax max 0 rbias_max
Vmax max 0 dc {vdd}
Xnarrow narrow 0 rbias_narrow
Vnarrow narrow 0 dc {vdd}

.control
op
echo "rbias_raw rbias_line $&v(line) $&i(vline) 440e3"
echo "rbias_raw rb $&v(rb) $&i(vrb) 14e3"
echo "rbias_raw rbias_gate $&v(gate) $&i(vgate) 2e3"
echo "rbias_raw rbias_well $&v(well) $&i(vwell) 10e3"
echo "rbias_raw rbias_min $&v(min) $&i(vmin) 84.6"
echo "rbias_raw rbias_max $&v(max) $&i(vmax) 2000e3"
echo "rbias_raw rbias_narrow $&v(narrow) $&i(vnarrow) 1939.05"
.endc
.end
