powerup bench: the driver's rail and ctl as vdd ramps up in the block state

* Every node starts at 0 V. vdd ramps to 3.63 V, the top of its range, at
* every corner's process and temperature, not only where the corner's own
* supply is 3.63 V. The rest values come from the operating point there.
.param level=3.2
.param ramp=1u
.param top={max(vdd, 3.63)}
.csparam level={level}
.csparam ramp={ramp}
.csparam top={top}

* DRIVER AND SWITCH
Xdrv in ctl ctlb vddl vdd 0 gintar_lshift
Xsw p1 p2 ctl ctlb vdd 0 gintar_spst
Vvdd vdd 0 pwl(0 0 {ramp} {top})
Vvddl vddl 0 dc {vddl}
Vin in 0 dc {vddl}
Rin p1 0 50
Rout p2 0 50

.control
set wr_singlescale
set wr_vecnames
echo "powerup_raw level_v $&level"
echo "powerup_raw ramp_s $&ramp"
tran 1n 20u 0 2n uic
let rail = v(xdrv.vr)
wrdata powerup.txt v(vdd) v(rail) v(ctl)

* REST
alter @vvdd[pwl] = [ 0 $&top 1 $&top ]
op
echo "powerup_raw rest_v $&v(xdrv.vr) $&v(ctl)"
.endc
.end
