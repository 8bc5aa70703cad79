powerup bench on ideal waveforms: a rail with bumps above its plateau, ctl behind an RC

* The test puts the .param values under the title line. The rail follows vdd
* up to its plateau and then rises by bump x exp(1 - x), with x the time since
* bump_start in units of bump_tau, and by bump_late from bump_late_start on.
* ctl follows vdd through 100 kohm and 1 pF.
.csparam ramp={ramp}
.csparam stop={stop}
.csparam level={level}
.csparam tstep={tstep}
.csparam rest_rail={rest_rail}
.csparam rest_ctl={rest_ctl}

Vdd vdd 0 pwl(0 0 {ramp} 3.63)
Brail rail 0 V = min(v(vdd), {plateau})
+ + ((time > {bump_start}) ? {bump}*(time - {bump_start})/{bump_tau}*exp(1 - (time - {bump_start})/{bump_tau}) : 0)
+ + ((time > {bump_late_start}) ? {bump_late}*(time - {bump_late_start})/{bump_tau}*exp(1 - (time - {bump_late_start})/{bump_tau}) : 0)
Rctl vdd ctl 100k
Cctl ctl 0 1p

.control
set wr_singlescale
set wr_vecnames
echo "powerup_raw level_v $&level"
echo "powerup_raw ramp_s $&ramp"
echo "powerup_raw rest_v $&rest_rail $&rest_ctl"
tran $&tstep $&stop 0 $&tstep
linearize
wrdata powerup.txt v(vdd) v(rail) v(ctl)
.endc
.end
