quiescent bench: static current of the driver alone and the switch's current in ctl_b

* One driver per input level with its outputs open, each on its own supply
* sources. A third driver sets the switch in the pass state, and a 0 V source
* in its ctl_b wire reads the current that the line bias divider and the
* switch's leakage draw.

* INPUT LOW
Xlow lowin lowctl lowctlb lowvddl lowvdd 0 gintar_lshift
Vlowin lowin 0 dc 0
Vlowvddl lowvddl 0 dc {vddl}
Vlowvdd lowvdd 0 dc {vdd}

* INPUT HIGH
Xhigh highin highctl highctlb highvddl highvdd 0 gintar_lshift
Vhighin highin 0 dc {vddl}
Vhighvddl highvddl 0 dc {vddl}
Vhighvdd highvdd 0 dc {vdd}

* PASS STATE THROUGH THE DRIVER
Xpassdriver passin passctl passdriverctlb passvddl passvdd 0 gintar_lshift
Xpassswitch passrfin passrfout passctl passctlb passvdd 0 gintar_spst
Vpassctlb passdriverctlb passctlb dc 0
Vpassin passin 0 dc 0
Vpassvddl passvddl 0 dc {vddl}
Vpassvdd passvdd 0 dc {vdd}
Rpassin passrfin 0 50
Rpassout passrfout 0 50

.control
op
let low_vdd = -i(vlowvdd)
let low_vddl = -i(vlowvddl)
echo "quiescent_raw idd_low $&low_vdd $&low_vddl"
let high_vdd = -i(vhighvdd)
let high_vddl = -i(vhighvddl)
echo "quiescent_raw idd_high $&high_vdd $&high_vddl"
let ctlb = i(vpassctlb)
echo "quiescent_raw ctlb $&ctlb"
.endc
.end
