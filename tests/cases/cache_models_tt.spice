* Typical corner parameters
.param vth_shift_n=0 vth_shift_p=0
.include "cache_corners/cache_models_fet.spice"
