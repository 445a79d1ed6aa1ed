* model library of a small stand-in kit with round mim coefficients

.lib tt
.param mc_mm_switch=0
.include "corners/tt.spice"
.endl tt

.lib hh
.param mc_mm_switch=0
.include "corners/hh.spice"
.endl hh
