* Resistors and capacitors for the model subset tests
.lib typical
.param res_factor=1
.subckt kit_res a b
R1 a b 1k
.ends kit_res
.endl typical
