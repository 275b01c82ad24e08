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
