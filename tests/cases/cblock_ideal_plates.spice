* The cblock stand-ins with capacitance from the plates to ground and a series resistor

* 3800 fF between the plates, with 500 fF from the top plate and 700 fF from the bottom plate to ground
.subckt cblock_dc top bottom
C1 top bottom 3800f
Ctop top 0 500f
Cbottom bottom 0 700f
.ends cblock_dc

* 2600 fF behind 2 ohm (omega R C = 0.18), where Im Y / omega would read 3.13 % low
.subckt cin top bottom
R1 top inner 2
C1 inner bottom 2600f
.ends cin

* 900 fF, 10.0238 % below the 1000.26 fF of a 25.77 um square plate
.subckt cblock_bypass top bottom
C1 top bottom 900f
.ends cblock_bypass

* 2.6 fF, 21.4528 % above the 2.14075 fF of a 1.14 by 1.145 um plate
.subckt cblock_min top bottom
C1 top bottom 2.6f
.ends cblock_min

* 8000 fF, 5.3198 % below the 8449.5 fF of a 75 um square plate
.subckt cblock_max top bottom
C1 top bottom 8000f
.ends cblock_max
