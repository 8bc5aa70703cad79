* The L network of the match_in case turned round: S22 = -9.99 dB and
* S11 = -15.777 dB.
.subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss
Rshunt rf_in vss 200
Rseries rf_in rf_out 56.325485
.ends gintar_spst
