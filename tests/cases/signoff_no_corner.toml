kind = "models"
kit = "sky130hd"

[library]
cells = ["cell_a"]
