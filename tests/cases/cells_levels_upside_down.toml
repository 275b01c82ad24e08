[[cell]]
name = "test_latch_1"
netlist = "tests/cases/salatch_small.spice"
definition = "tests/cases/latch_definition.lib"
grid_from = "sky130_fd_sc_hd__buf_1"
levels = { BL = ["vdd", "vdd - 0.1"] }
