isolation well junctions of the kit alone, p-well fed through 10 kohm
* The kit's dpwdnw and isolbox settle at a p-well near -6.2 V without a
* nodeset, with a breakdown diode current that overflows. With a nodeset the
* p-well sits at the expected fraction of a microvolt. Run with:
*   mkdir -p build/review && cd build/review
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
*   PDK=ihp-sg13g2 ngspice -b ../../tests/cases/isolbox_op.sp
* The areas are shunt300's drawn p-well (394.6 um2, 84.92 um) and the
* box inside its n-well ring.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt

Vwell well 0 3.3
Rbulk bulk 0 10k
Xjunction bulk well dpwdnw aw=394.6p pw=84.92u aws=394.6 pws=84.92
Rbox box 0 10k
Xbox box well 0 isolbox l=30.8u w=15.8u

* the same junction with a nodeset on its p-well
Rset bulkset 0 10k
Xset bulkset well dpwdnw aw=394.6p pw=84.92u aws=394.6 pws=84.92
.nodeset v(bulkset)=0

.control
op
print v(bulk) v(box) v(bulkset)
.endc
.end
