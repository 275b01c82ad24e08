* Model library whose subcircuit has no end
.lib tt
.subckt kit_fet_n d g s b
Mkit_fet_n d g s b n_model
.endl tt
