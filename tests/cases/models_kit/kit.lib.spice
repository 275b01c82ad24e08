* Model library for the model subset tests, in the layout of sky130.lib.spice

.lib tt
.param corner_factor=1
.include "parts/fets.spice"
.lib "rescap.spice" typical
.endl tt

.lib ss
.param corner_factor=2
.include "parts/fets.spice"
.endl ss
