[[path]]
name = "nor2_inv"
corners = ["age0_298K_1v80"]
from = "A"
to = "Y"
inputs = ["A", "B", "C"]
high = ["C"]
low = ["B", "C"]
slew_ns = 0.2
load_pf = 0.005

[[path.instance]]
name = "gate"
cell = "sky130_fd_sc_hd__nor2_1"
pins = { A = "A", B = "B", Y = "inner" }

[[path.instance]]
name = "out"
cell = "sky130_fd_sc_hd__nand2_1"
pins = { A = "inner", B = "C", Y = "Y" }
