* Model library for the result cache tests, in the layout of sky130.lib.spice

.lib tt
.param mc_mm_switch=0
.include "cache_models_tt.spice"
.endl tt

.lib ff
.param mc_mm_switch=0
.include cache_models_ff.spice
.endl ff
