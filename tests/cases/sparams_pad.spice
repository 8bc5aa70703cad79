* Half-power pi pad for 50 ohm in both states, K = sqrt(2): shunt
* 50 (K+1)/(K-1), series 50 (K^2-1)/(2K). |S21|^2 = 1/2, so IL and isolation
* are 10 log 2 = 3.0103 dB, and the pad is matched at both ports.
.subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss
Rshunt1 rf_in vss 291.42136
Rseries rf_in rf_out 17.677670
Rshunt2 rf_out vss 291.42136
.ends gintar_spst
