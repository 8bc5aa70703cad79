* matched through: 1 mohm from p1 to p2, S21 = 0 dB, S11 = 1e-5 (-100 dB)
Rthrough p1 p2 1m
