* Matched through in both states: IL and isolation 0 dB, no reflection.
* ctl_b draws 3.3 V / 800 kohm = 4.125 uA in the pass state.
.subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss
Vthrough rf_in rf_out 0
Rdivider ctl_b vss 800k
.ends gintar_spst
