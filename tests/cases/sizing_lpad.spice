* asymmetric L pad, 25 ohm in series at p1 and 50 ohm shunt at p2
* port 1 sees 25 + 50 || 50 = 50 ohm: S11 = 0, S21 = 0.5
* port 2 sees 50 || 75 = 30 ohm: S22 = (30 - 50)/(30 + 50) = -0.25, S12 = 0.5
Rseries p1 p2 25
Rshunt p2 0 50
