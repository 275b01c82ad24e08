[[path]]
name = "salatch_clkinv8_nand2"
from = "SAE"
to = "OUT"
edges = ["rise"]
inputs = ["SAE", "BL", "BLB", "EN"]
high = ["EN"]
low = ["BL", "BLB"]
slew_ns = 0.15
load_pf = 0.03

[[path.instance]]
name = "latch"
cell = "justa_sc__salatch_1"
pins = { BL = "BL", BLB = "BLB", SAE = "SAE", OUT = "sensed" }
open = ["OUTB"]

[[path.instance]]
name = "first"
cell = "sky130_fd_sc_hd__clkinv_8"
pins = { A = "sensed", Y = "inverted" }

[[path.instance]]
name = "gate"
cell = "sky130_fd_sc_hd__nand2_1"
pins = { A = "inverted", B = "EN", Y = "OUT" }
