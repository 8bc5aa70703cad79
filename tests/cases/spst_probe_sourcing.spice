* Through that drives 20 uA into ctl_b, four times the divider row's limit.
.subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss
Vthrough rf_in rf_out 0
Iout vss ctl_b 20u
.ends gintar_spst
