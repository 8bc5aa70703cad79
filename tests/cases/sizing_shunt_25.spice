* 25 ohm from the line to ground: S21 = 2/(2 + 50/25) = 0.5, S11 = S22 = -0.5
Rlink p1 p2 1m
Rshunt p2 0 25
