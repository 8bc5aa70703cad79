switching bench: switching times, port steps and conducting drain voltages of the switch driven through the driver

* A 50 ohm source with an open-circuit amplitude of 2 sqrt(2 R P) delivers
* 12 dBm into a matched port. Four transients: the pass and block states held
* from their own operating points, then one edge each way. The drain currents
* are device probes, which exist only on the schematic.
.param carrier=5.5e9
.param power_dbm=12
.param amplitude={2*sqrt(2*50*1e-3*pow(10, power_dbm/10))}
.param edge=5n
.param rise=20p
.csparam carrier={carrier}
.csparam vddl={vddl}
.csparam edge={edge}
.csparam rise={rise}
.csparam tstep={1/(40*carrier)}
.csparam tmax={1/(80*carrier)}
.csparam steady_stop=20n
.csparam edge_stop={edge + 60n}

* DRIVER AND SWITCH
Xdrv in ctl ctlb vddl vdd 0 gintar_lshift
Xsw p1 p2 ctl ctlb vdd 0 gintar_spst
Vvdd vdd 0 dc {vdd}
Vvddl vddl 0 dc {vddl}
Vin in 0 pulse(0 0 {edge} {rise} {rise} 1 2)

* PORTS
Vsource source 0 dc 0 sin(0 {amplitude} {carrier})
Rsource source p1 50
Rload p2 0 50

.control
set wr_singlescale
set wr_vecnames
echo "switching_raw carrier_hz $&carrier"
echo "switching_raw vddl $&vddl"
echo "switching_raw edge_s $&edge"
save all @n.xsw.xm1.nsg13_hv_nmos[ids] @n.xsw.xm2.nsg13_hv_nmos[ids] @n.xsw.xm3.nsg13_hv_nmos[ids]

* A netlist with one device per finger, as make pex writes it, has no such
* probe; the run stops here instead of after four transients.
op
let probed = 0
if length(@n.xsw.xm1.nsg13_hv_nmos[ids]) > 0
  let probed = 1
end
if probed = 0
  echo "Error: no drain-current probe @n.xsw.xm1.nsg13_hv_nmos[ids] on this netlist"
  quit
end

* STEADY STATES AND EDGES
set names = ( switching_pass switching_block switching_to_pass switching_to_block )
set starts = ( 0 $&vddl $&vddl 0 )
set ends = ( 0 $&vddl 0 $&vddl )
set stops = ( $&steady_stop $&steady_stop $&edge_stop $&edge_stop )
foreach run 1 2 3 4
  alter @vin[pulse] = [ $starts[$run] $ends[$run] $&edge $&rise $&rise 1 2 ]
  tran $&tstep $stops[$run] 0 $&tmax
  linearize
  let id1 = @n.xsw.xm1.nsg13_hv_nmos[ids]
  let id2 = @n.xsw.xm2.nsg13_hv_nmos[ids]
  let id3 = @n.xsw.xm3.nsg13_hv_nmos[ids]
  let vds1 = v(xsw.a)
  let vds2 = v(xsw.c)
  let vds3 = v(xsw.b)
  wrdata $names[$run].txt v(in) v(p1) v(p2) id1 id2 id3 vds1 vds2 vds3
  destroy all
end
.endc
.end
