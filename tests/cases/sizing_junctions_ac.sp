isolation well junctions of the kit at one reverse bias, AC current of ideal sources
* The kit's diode corner line, .temp and .param bias go after the title line.
* Each node of both junctions is held by a source, because the kit's dpwdnw
* settles at a spurious operating point when its p-well floats.

* p-well to buried layer, the p-well of the shunt cell as drawn
Xpw pwell nwella dpwdnw aw=394.6128p pw=84.92u
Vpwell pwell 0 0
Vnwella nwella 0 dc {bias} ac 1

* buried layer and n-well to substrate, the outer extent of the same cell
Xsub nwellb sub ddnwpsub ab=554.484p pb=98.84u
Vsub sub 0 0
Vnwellb nwellb 0 dc {bias} ac 1

.control
ac lin 1 1e6 1e6
let c_pwell = imag(-i(vnwella)) / (2 * pi * real(frequency))
let c_sub = imag(-i(vnwellb)) / (2 * pi * real(frequency))
echo "junction_ac $&c_pwell $&c_sub"
.endc
.end
