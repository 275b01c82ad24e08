[[path]]
name = "salatch_nand2"
from = "SAE"
to = "Y"
inputs = ["SAE", "BL", "BLB", "B"]
high = ["BLB", "B"]
low = ["BL"]
slew_ns = 0.2
load_pf = 0.005

[[path.instance]]
name = "latch"
cell = "justa_sc__salatch_1"
pins = { BL = "BL", BLB = "BLB", SAE = "SAE", OUT = "sensed" }
open = ["OUTB"]

[[path.instance]]
name = "gate"
cell = "sky130_fd_sc_hd__nand2_1"
pins = { A = "sensed", B = "B", Y = "Y" }
