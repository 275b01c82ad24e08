# A buffer, an inverter and two gates, because the synth flow refuses a library without a buffer and ABC one of two cell classes
[[cell]]
name = "sky130_fd_sc_hd__inv_1"

[[cell]]
name = "sky130_fd_sc_hd__buf_1"

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"

[[cell]]
name = "sky130_fd_sc_hd__nor2_1"
