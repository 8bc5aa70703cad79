* Port 1 matched by 50 ohm, y = a1 x - a3 x^3 of the port 1 voltage
* driven into the port 2 load through 50 ohm, so v(p2) = y / 2.
.param a1=2 a3=0.29
Rin p1 0 50
Bcubic y 0 V={a1}*v(p1)-{a3}*v(p1)*v(p1)*v(p1)
Rout y p2 50
Vline c 0 1
