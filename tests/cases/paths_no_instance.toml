[[path]]
name = "nand2_inv"
from = "A"
to = "Y"
inputs = ["A", "B"]
high = ["B"]
slew_ns = 0.2
load_pf = 0.005

