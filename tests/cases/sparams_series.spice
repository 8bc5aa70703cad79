* Series resistor in both states. S21 = 2 Z0 / (2 Z0 + R) gives 2.51 dB with
* R = 100 (10^(2.51/20) - 1), and S11 = S22 = R / (2 Z0 + R) = -12.008 dB.
.subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss
Rseries rf_in rf_out 33.505759
.ends gintar_spst
