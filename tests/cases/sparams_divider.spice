* Through with 658.6826 kohm from ctl_b to vss, which draws 3.3 V / 658.6826
* kohm = 5.01 uA in the pass state. The 1 Mohm to vdd carries nothing there
* and 3.3 uA out of ctl_b in the block state.
.subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss
Vthrough rf_in rf_out 0
Rdown ctl_b vss 658.6826k
Rup ctl_b vdd 1Meg
.ends gintar_spst
