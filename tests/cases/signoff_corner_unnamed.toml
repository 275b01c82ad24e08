kind = "models"
kit = "sky130hd"

[[corner]]
vdd = 1.8
