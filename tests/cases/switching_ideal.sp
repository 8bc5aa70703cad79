switching bench on ideal waveforms: AM carrier at p2, port steps, device currents and voltages

* The test puts the .param values under the title line. run selects the
* transient: 1 steady pass, 2 steady block, 3 block to pass, 4 pass to block.
* In an edge run the logic input crosses vddl/2 at edge + in_pass (or in_block),
* and the envelope leaves its old level at edge + delay_pass (or delay_block)
* with its own time constant. Device currents and voltages follow the input.

* RUN SELECTION
.param run=1
.param in_start={(run == 2 || run == 3) ? vddl : 0}
.param in_end={(run == 2 || run == 4) ? vddl : 0}
.param t_in={run == 3 ? edge + in_pass : edge + in_block}
.param t_env={run == 3 ? edge + delay_pass : edge + delay_block}
.param a_start={(run == 1 || run == 4) ? a_pass : a_block}
.param a_end={(run == 1 || run == 3) ? a_pass : a_block}
.param tau={run == 3 ? tau_pass : tau_block}
.param step_in={run == 3 ? step_in_pass : run == 4 ? step_in_block : 0}
.param step_out={run == 3 ? step_out_pass : run == 4 ? step_out_block : 0}
.param omega={2*3.141592653589793*carrier}
.csparam carrier={carrier}
.csparam vddl={vddl}
.csparam edge={edge}
.csparam tstep={1/(points*carrier)}
.csparam tmax={1/(160*carrier)}
.csparam steady_stop={steady_stop}
.csparam edge_stop={edge_stop}

* LOGIC INPUT AND PORTS
* The port step rises with step_rise and decays in 10 ns. With a rise of 1 ns it
* peaks at 0.71514 of its height 2.3979 ns after the envelope starts to move.
Bin in 0 V = {in_start} + ({in_end} - {in_start})*min(max((time - {t_in})/{rise} + 0.5, 0), 1)
Bp1 p1 0 V = {bias} + {a_in}*sin({omega}*time)
+ + ((time > {t_env}) ? {step_in}*(1 - exp(-(time - {t_env})/{step_rise}))*exp(-(time - {t_env})/10n) : 0)
Bp2 p2 0 V = {bias} + ((time < {t_env}) ? {a_start} : {a_end} + ({a_start} - {a_end})*exp(-(time - {t_env})/{tau}))
+ * sin({omega}*time + 0.3)
+ + ((time > {t_env}) ? {step_out}*(1 - exp(-(time - {t_env})/{step_rise}))*exp(-(time - {t_env})/10n) : 0)

* DEVICES
* Shapes of current and drain-source voltage in units of each device's peak
* current and in volts. Off, a device leaks the fraction leak of its peak with
* voff across it, and on it carries the fraction 0.2 at von.
.subckt device i d s peak=1 conduct_block=1 conduct_pass=1
.param off_current={leak} on_current=0.2
.param steady_current={run == 1 ? off_current : run == 2 ? on_current : 0}
.param steady_vds={run == 1 ? voff : run == 2 ? von : 0}
.param to_pass={run == 3 ? 1 : 0} to_block={run == 4 ? 1 : 0}
Vsense i 0 0
Bcurrent 0 i I = {peak}*({steady_current}
+ + {to_pass}*pwl(time - {t_in}, -1, {on_current}, 1n, {on_current}, 1.5n, 0.5, 3n, 0.5, 4n, {off_current}, 1, {off_current})
+ + {to_block}*pwl(time - {t_in}, -1, {off_current}, 1n, {off_current}, 2n, 1, 4n, 1, 5n, {on_current}, 1, {on_current}))
Bdrain d 0 V = {steady_vds}
+ + {to_pass}*pwl(time - {t_in}, -1, {von}, 1n, {von}, 1.5n, {conduct_pass}, 4.1n, {conduct_pass}, 4.6n, {voff}, 1, {voff})
+ + {to_block}*pwl(time - {t_in}, -1, {voff}, 0.5n, {voff}, 0.9n, {conduct_block}, 4n, {conduct_block}, 5n, {von}, 1, {von})
Vsource s 0 0
.ends device
X1 i1 d1 s1 device peak={i1} conduct_block={v1} conduct_pass={w1}
X2 i2 d2 s2 device peak={i2} conduct_block={v2} conduct_pass={w2}
X3 i3 d3 s3 device peak={i3} conduct_block={v3} conduct_pass={w3}

.control
set wr_singlescale
set wr_vecnames
echo "switching_raw carrier_hz $&carrier"
echo "switching_raw vddl $&vddl"
echo "switching_raw edge_s $&edge"

* STEADY STATES AND EDGES
set names = ( switching_pass switching_block switching_to_pass switching_to_block )
foreach run 1 2 3 4
  alterparam run=$run
  reset
  if $run < 3
    tran $&tstep $&steady_stop 0 $&tmax
  else
    tran $&tstep $&edge_stop 0 $&tmax
  end
  linearize
  let id1 = i(v.x1.vsense)
  let id2 = i(v.x2.vsense)
  let id3 = i(v.x3.vsense)
  let vds1 = v(d1) - v(s1)
  let vds2 = v(d2) - v(s2)
  let vds3 = v(d3) - v(s3)
  wrdata $names[$run].txt v(in) v(p1) v(p2) id1 id2 id3 vds1 vds2 vds3
end
.endc
.end
