* Diode corners of a made-up kit: dio_tt leaves the isolation junctions alone,
* dio_ss scales a grading coefficient that dpwdnw and ddnwpsub use.
.LIB dio_tt
  .param schottky_nbl1_is = 1.28
  .include "diodes.lib"
.ENDL dio_tt

.LIB dio_ss
  .param mj = 0.35
  .include "diodes.lib"
.ENDL dio_ss

.LIB dio_ff
  .param schottky_nbl1_is = 1.92
.ENDL dio_ff
