[[path]]
name = "buf1_fanout"
from = "IN"
to = "OUT"
inputs = ["IN"]
high = []
slew_ns = 0.1
load_pf = 0.005
loads = { fanned = 0.005 }

[[path.instance]]
name = "driver"
cell = "sky130_fd_sc_hd__buf_1"
pins = { A = "IN", X = "fanned" }

[[path.instance]]
name = "spare"
cell = "sky130_fd_sc_hd__clkinv_8"
pins = { A = "fanned" }
open = ["Y"]

[[path.instance]]
name = "first"
cell = "sky130_fd_sc_hd__clkinv_8"
pins = { A = "fanned", Y = "OUT" }
