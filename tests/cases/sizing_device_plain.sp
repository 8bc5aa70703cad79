sg13_hv_nmos of 300 um at tt, Ron from the operating point and Coff from a 5.5 GHz transient
* The kit's model lines, .temp and vdd go after the title line.

* ON: 10 mV on the drain, 3.3 V on the gate, p-well through 10 kohm
Xon dr gt 0 bk sg13_hv_nmos w=300u l=0.45u ng=30
Vdr dr 0 0.01
Vgt gt 0 3.3
Rbk bk 0 10k

* OFF: 10 mV at 5.5 GHz on a 1.65 V drain, gate at 0 V
Xoff dx gx 0 bx sg13_hv_nmos w=300u l=0.45u ng=30
Vdx dx 0 sin(1.65 0.01 5.5g)
Vgx gx 0 0
Rbx bx 0 10k

.control
op
print v(dr) i(vdr)
tran 0.5p 8n
linearize
wrdata plain_tran.txt v(dx) i(vdx)
.endc
.end
