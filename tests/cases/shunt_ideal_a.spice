* 5 ohm in parallel with 200 fF: Ron 5 ohm, Coff 200 fF, 1000 fs
.subckt shunt300 line gate gnd bulk well
R1 line gnd 5
C1 line gnd 200f
.ends shunt300
