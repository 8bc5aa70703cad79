* Through in the pass state. With ctl at vdd the node m falls to vss and the
* shunt resistor loads the line, S21 = 2 R / (2 R + Z0), so R = 25 s / (1 - s)
* with s = 10^(-29.99/20) gives 29.99 dB of isolation. In the pass state m
* follows the line and the resistor carries nothing.
.subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss
Vthrough rf_in rf_out 0
Rshunt rf_out m 0.81735699
Bgate m vss V = V(rf_out,vss) * (1 - V(ctl,vss) / V(vdd,vss))
.ends gintar_spst
