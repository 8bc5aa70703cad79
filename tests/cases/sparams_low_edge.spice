* Series 1 pF in both states, so the loss and the reflection are largest at
* 5.15 GHz. With ctl at vdd a 0.1 nH shunt loads the output, which isolates
* least at 5.85 GHz. In the pass state m follows the line.
.subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss
Cseries rf_in rf_out 1p
Lshunt rf_out m 0.1n
Bgate m vss V = V(rf_out,vss) * (1 - V(ctl,vss) / V(vdd,vss))
.ends gintar_spst
