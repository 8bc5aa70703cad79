* Ideal stand-ins for the cblock bench, each a known distance from its plate

* 3800 fF, 5.0130 % below the 4000.55 fF of a 51.59 um square plate
.subckt cblock_dc top bottom
C1 top bottom 3800f
.ends cblock_dc

* 2600 fF, 8.0452 % above the 2406.4 fF of a 40 um square plate
.subckt cin top bottom
C1 top bottom 2600f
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
