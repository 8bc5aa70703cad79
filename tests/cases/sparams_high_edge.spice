* Series 1 nH in both states, so the loss and the reflection are largest at
* 5.85 GHz. With ctl at vdd a 10 pF shunt loads the output, which isolates
* least at 5.15 GHz. In the pass state m follows the line.
.subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss
Lseries rf_in rf_out 1n
Cshunt rf_out m 10p
Bgate m vss V = V(rf_out,vss) * (1 - V(ctl,vss) / V(vdd,vss))
.ends gintar_spst
