[[path]]
name = "nand2_inv"
from = "A"
to = "Y"
inputs = ["A", "B"]
high = ["B"]
slew_ns = 0.2
load_pf = 0.005
loads = { inner = 0.05 }

[[path.instance]]
name = "gate"
cell = "sky130_fd_sc_hd__nand2_1"
pins = { A = "A", B = "B", Y = "inner" }

[[path.instance]]
name = "out"
cell = "sky130_fd_sc_hd__inv_1"
pins = { A = "inner", Y = "Y" }

[[path]]
name = "inv"
from = "IN"
to = "OUT"
inputs = ["IN"]
high = []
slew_ns = 1.5
load_pf = 0.1

[[path.instance]]
name = "only"
cell = "sky130_fd_sc_hd__inv_2"
pins = { A = "IN", Y = "OUT" }
