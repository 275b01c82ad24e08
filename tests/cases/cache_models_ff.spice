* Fast corner parameters
.param vth_shift_n=-0.02 vth_shift_p=0.02
.include "cache_corners/cache_models_fet.spice"
