* Ideal stand-ins for the rbias bench, each a known distance from the value the deck asks for

* 9.0909 % below 440 kohm
.subckt rbias_line a b
R1 a b 400k
.ends rbias_line

* 10 % above 14 kohm
.subckt rb a b
R1 a b 15.4k
.ends rb

* 5 % below 2 kohm
.subckt rbias_gate a b
R1 a b 1.9k
.ends rbias_gate

* 7.5 % above 10 kohm
.subckt rbias_well a b
R1 a b 10.75k
.ends rbias_well

* 20 % above 84.6 ohm
.subckt rbias_min a b
R1 a b 101.52
.ends rbias_min

* 25 % below 2000 kohm
.subckt rbias_max a b
R1 a b 1500k
.ends rbias_max

* 13.4576 % above 1939.05 ohm
.subckt rbias_narrow a b
R1 a b 2200
.ends rbias_narrow
