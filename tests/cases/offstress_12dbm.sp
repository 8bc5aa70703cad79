off shunt device on a 50 ohm line, 12 dBm at 5.8 GHz, ff_cold
* One shunt300 schematic in the off state on a through line biased at vdd,
* as the architecture biases the switch's line in the pass state. Run with:
*   mkdir -p build/review && cd build/review
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
*   PDK=ihp-sg13g2 ngspice -b ../../tests/cases/offstress_12dbm.sp
* The source amplitude 2.518 V gives 12 dBm available into 50 ohm; 5.024 V
* gives 18 dBm.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.include ../netlist/shunt300.spice
.temp -40
.param vdd=3.63

Vsrc src 0 dc 0 sin(0 2.518 5.8e9)
Rsrc src a 50
Cin a line 4p
Cout line b 4p
Rload b 0 50
Rbias line vdd 14k
Vdd vdd 0 {vdd}

Xdut line gate 0 bulk well shunt300
Vgate gate 0 0
Rbulk bulk 0 10k
Vwell well 0 {vdd}

.control
tran 2p 600n 500n
meas tran vds_peak max v(line)
meas tran vds_low min v(line)
meas tran vbulk_peak max v(bulk)
meas tran vbulk_low min v(bulk)
.endc
.end
