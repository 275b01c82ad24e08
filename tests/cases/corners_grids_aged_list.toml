[kit]
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
section = "tt"
netlists = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
reltol = 1e-4

[[corner]]
age = "0 s"
temperature_k = 298
vdd = 1.80

[[corner]]
age = "1e8 s"
workload = "worst"
temperature_k = 398
vdd = 1.62

[grids]
fresh = "age0_298K_1v80"
aged = ["age1e8_worst_398K_1v62", "age0_298K_1v80"]
