* Series tank of 20 ohm, 0.2 nH and 4.186826 pF, resonant at 5.5 GHz, where
* it loses most (20 log 1.2 = 1.584 dB) and reflects most (20 log (20/120)).
* With ctl at vdd a shunt tank of 10 ohm, 10 pH and 83.73652 pF at the output,
* also resonant at 5.5 GHz, loads the line least there, so the isolation is
* least at 5.5 GHz as well.
.subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss
Rseries rf_in rf_out 20
Lseries rf_in rf_out 0.2n
Cseries rf_in rf_out 4.186826p
Rshunt rf_out m 10
Lshunt rf_out m 10p
Cshunt rf_out m 83.73652p
Bgate m vss V = V(rf_out,vss) * (1 - V(ctl,vss) / V(vdd,vss))
.ends gintar_spst
