* Matched port 1 with a through of unit gain to port 2. A half-wave
* rectified current of 1 mS times v(p1) charges 10 kohm and 2 pF at c
* (20 ns), so the mean of v(c) settles at 10 V times the amplitude / pi.
Rin p1 0 50
Ethrough through 0 p1 0 2
Rthrough through p2 50
Bpump 0 c I=1m*(v(p1)+abs(v(p1)))/2
Rcharge c 0 10k
Ccharge c 0 2p
