[[path]]
name = "spare_only"
from = "IN"
to = "OUT"
inputs = ["IN"]
high = []
slew_ns = 0.1
load_pf = 0.005

[[path.instance]]
name = "spare"
cell = "sky130_fd_sc_hd__clkinv_8"
pins = { A = "IN" }
open = ["Y"]
