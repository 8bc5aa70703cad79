* L network: series 56.325485 ohm from rf_in, 200 ohm from rf_out to vss.
* The input sees 56.325485 + 200 || 50 = 96.325485 ohm, S11 = -9.99 dB, and
* the output 200 || 106.325485 ohm, S22 = -15.777 dB.
.subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss
Rseries rf_in rf_out 56.325485
Rshunt rf_out vss 200
.ends gintar_spst
