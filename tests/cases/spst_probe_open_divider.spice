* Through whose line bias divider is open, so ctl_b carries no current in
* either state.
.subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss
Vthrough rf_in rf_out 0
Rline rf_in vss 1Meg
.ends gintar_spst
