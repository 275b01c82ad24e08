[kit]
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
section = "tt"
netlists = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
reltol = 1e-4

[[corner]]
age = "1e8 s"
workload = "mid"
temperature_k = 348
vdd = 1.98

[[corner]]
age = "100000000 s"
workload = "mid"
temperature_k = 348
vdd = 1.98
