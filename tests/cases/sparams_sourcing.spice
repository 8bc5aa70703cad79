* Through whose ctl_b pin drives 2 uA into its source in the pass state.
.subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss
Vthrough rf_in rf_out 0
Iout vss ctl_b 2u
.ends gintar_spst
