* The distances of rbias_ideal.spice, each on the other side of the asked value

* 9.0909 % above 440 kohm
.subckt rbias_line a b
R1 a b 480k
.ends rbias_line

* 10 % below 14 kohm
.subckt rb a b
R1 a b 12.6k
.ends rb

* 5 % above 2 kohm
.subckt rbias_gate a b
R1 a b 2.1k
.ends rbias_gate

* 7.5 % below 10 kohm
.subckt rbias_well a b
R1 a b 9.25k
.ends rbias_well

* 20 % below 84.6 ohm
.subckt rbias_min a b
R1 a b 67.68
.ends rbias_min

* 25 % above 2000 kohm
.subckt rbias_max a b
R1 a b 2500k
.ends rbias_max

* 13.4576 % below 1939.05 ohm
.subckt rbias_narrow a b
R1 a b 1678.1
.ends rbias_narrow
