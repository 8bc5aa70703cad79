quiescent bench on resistor stand-ins of the driver and the switch

* The test puts the .param values under the title line. The driver stand-in
* draws vdd/rdd from vdd with its input low and (vdd - vddl)/rdd with it high,
* and vddl/rddl from vddl in both states. The switch loads ctl_b, which the
* stand-in pulls to vdd through 1 kohm, with rdivider.
.subckt gintar_lshift in ctl ctl_b vddl vdd vss
Rinput vdd in {rdd}
Rlow vddl vss {rddl}
Rctl vdd ctl 1k
Rctlb vdd ctl_b 1k
.ends gintar_lshift
.subckt gintar_spst rf_in rf_out ctl ctl_b vdd vss
Vthrough rf_in rf_out 0
Rdivider ctl_b vss {rdivider}
.ends gintar_spst
.csparam vddl={vddl}

* DRIVER ALONE
Xdriver in ctl ctl_b vddl vdd 0 gintar_lshift
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vin in 0 0

* DRIVER AND SWITCH IN THE PASS STATE
Xpassdriver passin passctl passctlb passvddl passvdd 0 gintar_lshift
Xpass passrfin passrfout passctl switchctlb passvdd 0 gintar_spst
Vpassvdd passvdd 0 {vdd}
Vpassvddl passvddl 0 {vddl}
Vpassin passin 0 0
Vctlb passctlb switchctlb 0
Rpassin passrfin 0 50
Rpassout passrfout 0 50

.control
op
let vdd_amps = -i(vdd)
let vddl_amps = -i(vddl)
let ctlb_amps = i(vctlb)
echo "quiescent_raw idd_low $&vdd_amps $&vddl_amps"
echo "quiescent_raw ctlb $&ctlb_amps"
alter vin dc = $&vddl
op
let vdd_amps = -i(vdd)
let vddl_amps = -i(vddl)
echo "quiescent_raw idd_high $&vdd_amps $&vddl_amps"
.endc
.end
