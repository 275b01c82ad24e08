kind = "models"
kit = "sky130hd"

[[corner]]
name = "corner_a"
lib = ["build/lib/corner_a/justa_corner_a.lib"]
