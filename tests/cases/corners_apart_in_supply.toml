[kit]
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
section = "tt"
netlists = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
reltol = 1e-4

[[corner]]
age = "10 y"
workload = "worst"
temperature_k = 398
vdd = 1.62

[[corner]]
age = "87600 h"
workload = "worst"
temperature_k = 398
vdd = 1.80
