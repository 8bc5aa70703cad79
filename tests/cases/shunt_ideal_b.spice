* 12.5 ohm in parallel with 40 fF: Ron 12.5 ohm, Coff 40 fF, 500 fs
.subckt shunt300 line gate gnd bulk well
R1 line gnd 12.5
C1 line gnd 40f
.ends shunt300
