* 3 dB pi pad for 50 ohm, K = 10^(3/20): shunt 50 (K+1)/(K-1), series 50 (K^2-1)/(2K)
Rshunt1 p1 0 292.4022
Rseries p1 p2 17.61479
Rshunt2 p2 0 292.4022
