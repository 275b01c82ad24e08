* Model library that includes itself
.lib tt
.include "loop_inner.spice"
.endl tt
